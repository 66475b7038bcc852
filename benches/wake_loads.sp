wake-up from en into a resistor load, rload parameter
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.param rload=15k

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
xen en enable_driver delay=0.2u
xdut vin 0 vout vref ibias en pg moire_rail
* a resistor, since an ideal sink drives vout below ground while en is low
rload vout 0 {rload}

.control
set wr_singlescale
set wr_vecnames
save v(en) v(vin) v(vout) v(pg)
tran 2n 6u 0 10n
wrdata wake_loads.dat v(en) v(vin) v(vout) v(pg)
.endc
.end
