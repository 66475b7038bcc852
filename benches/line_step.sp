supply rejection through a 50 mV line step down and up, 1 MHz 20 mVpp ripple, 10 mA
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice

* the steps stay inside 1.75 to 1.95 V and touch the corner's own supply
.param vhigh = {min(vdd + 0.05, 1.95)}
.param vlow = {vhigh - 0.05}

vstep level 0 pwl(0 {vhigh} 2u {vhigh} 3u {vlow} 60u {vlow} 61u {vhigh})
vripple vsrc level dc 0 sin(0 10m 1meg)
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg moire_rail
iload vout 0 dc 10m

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
set wr_singlescale
set wr_vecnames
save v(level) v(vin) v(vout)
tran 20n 117u
wrdata line_step.dat v(level) v(vin) v(vout)
.endc
.end
