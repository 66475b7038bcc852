load step 0.1 to 20 mA and back with 1 us edges, pg probed on both edges
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
vload vout load_node dc 0
iload load_node 0 pwl(0 0.1m 4u 0.1m 5u 20m 14u 20m 15u 0.1m)

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
set wr_singlescale
set wr_vecnames
save v(vout) v(vin) v(pg) i(vload)
tran 2n 24u
wrdata load_step.dat v(vout) v(vin) v(pg) i(vload)
.endc
.end
