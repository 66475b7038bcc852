supply rejection after a 0.1 to 10 mA step that keeps pg high, 1 MHz 20 mVpp ripple
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

vsupply vsrc 0 dc {vdd} sin({vdd} 10m 1meg)
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
vload vout load_node dc 0
iload load_node 0 pwl(0 0.1m 1u 0.1m 2u 10m)

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) i(vload) v(pg)
tran 2n 10.5u
wrdata step_burst.dat v(vin) v(vout) i(vload) v(pg)
.endc
.end
