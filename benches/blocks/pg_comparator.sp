pg_comparator block bench, trip points, hysteresis, delay and supply current

.param steplow=0.73 stephigh=0.77

* supply, with the cell's own current read on vmeter
vsupply vin 0 {vdd}
vmeter vin vcell 0

* 10 uA bias into a kit diode, as the bias cell draws it
ibias vin nbias 10u
rbias vin nbias 1meg
cbias nbias 0 0.2p
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference through its source impedance
vref refsource 0 0.75
rref refsource inn 10k
cref inn 0 1p

* input: triangle of 0.1 mV/us about the reference, then 20 mV overdrive steps
vramp rampsource 0 pwl(0 0.72 20u 0.72 620u 0.78 700u 0.78 1300u 0.72 1320u 0.72)
vstep stepsource 0 pwl(0 {steplow} 20u {steplow} 20.01u {stephigh} 40u {stephigh} 40.01u {steplow} 60u {steplow})
rramp rampsource inp 70k
rstep stepsource inp 1e12

xdut vcell 0 inp inn nbias out 0 pg_comparator

* load: one kit logic gate input on vin
xloadn load out 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.19 as=0.19 pd=1.88 ps=1.88
xloadp load out vin vin sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save v(vin) v(rampsource) v(refsource) v(out) v(stepsource) i(vmeter)

* slow triangle
tran 10n 1320u 0 50n
let half = v(vin)[0] / 2
* the output edge kicks inp by about 2 mV through the pair's Cgd and 70 kohm, so the
* trip is read at the sources, whose resistors carry no DC current
let overdrive = v(rampsource) - v(refsource)
meas tran trip_rise find overdrive when v(out)=$&half rise=1
meas tran trip_fall find overdrive when v(out)=$&half fall=1
meas tran iq_low avg i(vmeter) from=10u to=20u
meas tran iq_high avg i(vmeter) from=680u to=700u
let iq = 1e6 * iq_low
if 1e6 * iq_high > iq
  let iq = 1e6 * iq_high
end
let rise = 1000 * trip_rise
let fall = 1000 * trip_fall
set trip_rise_mv = $&rise
set trip_fall_mv = $&fall
let hysteresis = 1000 * (trip_rise - trip_fall)
set hysteresis_mv = $&hysteresis
set iq_ua = $&iq
set half = $&half

* 20 mV beyond each trip point, from rest
let reference = v(refsource)[0]
let low = reference + trip_fall - 0.02
let high = reference + trip_rise + 0.02
let middle = (low + high) / 2
set middle = $&middle
alterparam steplow = $&low
alterparam stephigh = $&high
reset

* step source takes over inp
alter rramp 1e12
alter rstep 70k
tran 0.1n 60u 0 1n
meas tran delay_rise trig v(stepsource) val=$middle rise=1 targ v(out) val=$half rise=1
meas tran delay_fall trig v(stepsource) val=$middle fall=1 targ v(out) val=$half fall=1
let delay = 1e9 * delay_rise
if delay_fall > delay_rise
  let delay = 1e9 * delay_fall
end

echo "trip_rise_mv = $trip_rise_mv"
echo "trip_fall_mv = $trip_fall_mv"
echo "hysteresis_mv = $hysteresis_mv"
echo "delay_ns = $&delay"
echo "iq_ua = $iq_ua"
.endc

.end
