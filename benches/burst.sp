burst rejection, 1 MHz 20 mVpp supply ripple from en, 10 mA, ripple delay param
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.param delay=0

vsupply vsrc 0 dc {vdd} sin({vdd} 10m 1meg {delay})
xfixture vsrc vin vref ibias macro_fixture
xen en enable_driver delay=0.2u
xdut vin 0 vout vref ibias en pg moire_rail
rload vout 0 150

.control
set wr_singlescale
set wr_vecnames
save v(en) v(vin) v(vout) v(xdut.xcore.xffrc.r)
tran 2n 8.5u
wrdata burst.dat v(en) v(vin) v(vout) v(xdut.xcore.xffrc.r)
.endc
.end
