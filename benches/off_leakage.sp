output leakage with en low into 15 kohm
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc 0
xdut vin 0 vout vref ibias en pg moire_rail
rload vout 0 15k

.control
save v(vout)
tran 20n 20u
meas tran vout_off avg v(vout) from=15u to=20u
let vout_mv = 1e3 * vout_off
let current_na = 1e9 * vout_off / 15e3
echo "off_vout_mv = $&vout_mv"
echo "off_current_na = $&current_na"
.endc
.end
