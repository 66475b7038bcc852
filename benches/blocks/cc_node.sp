supply ripple at the compensation node of the error amplifier, 10 mA
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd} ac 1
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
iload vout 0 10m

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
save v(vin) v(xdut.xcore.xamp.x)
ac dec 20 100k 10meg
let share = 100 * vm(xdut.xcore.xamp.x) / vm(vin)
meas ac cc_node_ripple_pct find share at=1meg
.endc
.end
