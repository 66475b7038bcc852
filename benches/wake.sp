wake-up from en at 10 mA
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
xen en enable_driver delay=0.2u
xdut vin 0 vout vref ibias en pg moire_rail
rload vout 0 150

.control
set wr_singlescale
set wr_vecnames
save v(en) v(vout) v(pg)
tran 2n 8u
wrdata wake.dat v(en) v(vout) v(pg)
.endc
.end
