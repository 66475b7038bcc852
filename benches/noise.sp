output noise 10 Hz to 100 kHz at 10 mA, an estimate from .noise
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
noise v(vout) vsupply dec 20 10 100k
setplot noise2
let noise = 1e6 * onoise_total
echo "noise_uvrms = $&noise"
.endc
.end
