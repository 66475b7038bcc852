restart after en is dropped, 10 mA, off parameter
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.param off=1u
.csparam stop={6u + off}

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
ven en_src 0 pwl(0 0 0.2u 0 0.201u {vdig} 2.5u {vdig} 2.501u 0 {2.5u + off} 0 {2.501u + off} {vdig})
ren en_src en 50
xdut vin 0 vout vref ibias en pg moire_rail
rload vout 0 150

.control
set wr_singlescale
set wr_vecnames
save v(en) v(vin) v(vout) v(pg) v(xdut.xcore.uv_ok) v(xdut.xcore.ov_ok)
tran 2n $&stop 0 10n
wrdata en_restart.dat v(en) v(vin) v(vout) v(pg) v(xdut.xcore.uv_ok) v(xdut.xcore.ov_ok)
.endc
.end
