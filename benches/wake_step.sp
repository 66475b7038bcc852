supply rejection after a 0.1 to 20 mA step inside the wake state, 1 MHz 20 mVpp ripple from en
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd} sin({vdd} 10m 1meg)
xfixture vsrc vin vref ibias macro_fixture
xen en enable_driver delay=0.2u
xdut vin 0 vout vref ibias en pg moire_rail

* 0.1 mA as a resistor, and the step as a source that starts 0.8 us after en, once vout is up
rload vout 0 15k
vload vout load_node dc 0
iload load_node 0 pwl(0 0 1u 0 2u 19.9m)

.control
set wr_singlescale
set wr_vecnames
save v(en) v(vin) v(vout) i(vload)
tran 2n 8.5u
wrdata wake_step.dat v(en) v(vin) v(vout) i(vload)
.endc
.end
