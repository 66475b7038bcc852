pg on a falling vout, vin falling at 135 mV/us from 4 us, 10 mA
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.param tramp={(vdd - 1.3) / 0.135e6}
.csparam stop={4.3u + tramp}

vsupply vsrc 0 pwl(0 {vdd} 4u {vdd} {4u + tramp} 1.3)
xfixture vsrc vin vref ibias macro_fixture
xen en enable_driver delay=0.2u
xdut vin 0 vout vref ibias en pg moire_rail
rload vout 0 150

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(pg)
tran 1n $&stop 0 1n
wrdata pg_fall.dat v(vin) v(vout) v(pg)
.endc
.end
