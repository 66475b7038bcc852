supply rejection through a 20 to 10 mA load release, 1 MHz 20 mVpp ripple, 1 us edge and 100 us ramp, ripple delay param
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

.param fall = 1u
.param delay = 0

vsupply vsrc 0 dc {vdd} sin({vdd} 10m 1meg {delay})
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
vload vout load_node dc 0
iload load_node 0 pwl(0 20m 2u 20m {2u + fall} 10m)

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) i(vload) v(pg)
tran 20n 58u
wrdata release_edge.dat v(vin) v(vout) i(vload) v(pg)

* the same release as a slow ramp, from a fresh operating point at 20 mA
alterparam fall = 100u
reset
tran 20n 158u
wrdata release_ramp.dat v(vin) v(vout) i(vload) v(pg)
.endc
.end
