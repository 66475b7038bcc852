loop stability by double injection at the feedback input and at the driver input, iload param
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.param iload=10m

vsupply vsrc 0 dc {vdd}
xfixture vsrc vin vref ibias macro_fixture
ven en 0 dc {vdig}
xdut vin 0 vout vref ibias en pg fb_amp fb_divider a_amp a_driver moire_rail_core
iload vout 0 dc {iload} ac 0

* each probe is a 0 V source in series with a current source into the input side, so the loop stays
* closed at dc and the operating point needs no break element
vprobe fb_amp fb_divider dc 0 ac 0
iprobe 0 fb_amp dc 0 ac 0
vprobe_a a_driver a_amp dc 0 ac 0
iprobe_a 0 a_driver dc 0 ac 0

* a start for Newton beside the regulating state; without it each operating point falls to the
* pseudo-transient, which takes four times as long and ends a few uV from the dc solution
.nodeset v(vout)=1.5

.control
set wr_singlescale
save v(fb_amp) v(fb_divider) v(a_amp) v(a_driver) v(vout) i(vprobe) i(vprobe_a)

* feedback input
alter @vprobe[acmag] = 1
ac dec 40 10 1g
let input_v1 = v(fb_amp)
let source_v1 = v(fb_divider)
let probe_i1 = -i(vprobe)
set first = $curplot
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 10 1g
let input_v2 = v(fb_amp)
let source_v2 = v(fb_divider)
let probe_i2 = -i(vprobe)
alter @iprobe[acmag] = 0
wrdata stability_fb.dat {$first}.input_v1 {$first}.source_v1 {$first}.probe_i1 input_v2 source_v2 probe_i2

* driver input: the feedback path and the path through Cc both pass here
alter @vprobe_a[acmag] = 1
ac dec 40 10 1g
let input_v1 = v(a_driver)
let source_v1 = v(a_amp)
let probe_i1 = -i(vprobe_a)
set first = $curplot
alter @vprobe_a[acmag] = 0
alter @iprobe_a[acmag] = 1
ac dec 40 10 1g
let input_v2 = v(a_driver)
let source_v2 = v(a_amp)
let probe_i2 = -i(vprobe_a)
alter @iprobe_a[acmag] = 0
wrdata stability_driver.dat {$first}.input_v1 {$first}.source_v1 {$first}.probe_i1 input_v2 source_v2 probe_i2

* closed loop output impedance, a test current into vout
alter @iload[acmag] = 1
ac dec 40 10k 1meg
meas ac zout_160khz_ohm find vm(vout) at=160k
.endc
.end
