offset of the filtered sense gate gf against the pass gate g from leakage, iload param
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

.param iload=0.1m

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
iload vout 0 dc {iload}

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
save v(xdut.xcore.g) v(xdut.xcore.gf) v(vout) v(xdut.xcore.xffrc.r) v(pg)
op
* with no current in the 13 Mohm filter at dc, any offset is leakage into gf
let gate = 1000 * abs(v(xdut.xcore.gf) - v(xdut.xcore.g))
let reference = 1000 * abs(v(xdut.xcore.xffrc.r) - v(vout))
let good = v(pg)
echo "gf_offset_mv = $&gate"
echo "reference_offset_mv = $&reference"
echo "pg_at_op = $&good"
.endc
.end
