power-good window, both comparators on the divider, vout ramped up and down

* supply and 10 uA bias into a kit diode, as the bias cell draws it
vsupply vin 0 dc {vdd}
ibias vin nbias 10u
rbias vin nbias 1meg
cbias nbias 0 0.2p
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reference through its source impedance
vreference refsource 0 0.75
rreference refsource vref 10k

* output through 10 ohm, 1 mV/us across both edges and back, so that the trip lags the ramp by well
* under 1 mV; each end sits outside both hysteresis bands, so the start has one solution
vsweep outsource 0 pwl(0 1.40 10u 1.40 210u 1.60 220u 1.60 420u 1.40)
rsweep outsource vout 10

xdivider vout 0 uv fb ov divider
xuv vin 0 uv vref nbias uv_ok 0 pg_comparator
xov vin 0 vref ov nbias ov_ok 0 pg_comparator

.control
save v(vin) v(vout) v(uv_ok) v(ov_ok)
tran 20n 420u 0 50n
let half = v(vin)[0] / 2
meas tran low_rise find v(vout) when v(uv_ok)=$&half rise=1
meas tran high_fall find v(vout) when v(ov_ok)=$&half fall=1
meas tran low_fall find v(vout) when v(uv_ok)=$&half fall=1
meas tran high_rise find v(vout) when v(ov_ok)=$&half rise=1

* in % of the 1.5 V output, against the window edges 1.425 V and 1.575 V
let low_trip = 100 * (low_fall - 1.425) / 1.5
let high_trip = 100 * (high_fall - 1.575) / 1.5
let low_hysteresis = 100 * (low_rise - low_fall) / 1.5
let high_hysteresis = 100 * (high_fall - high_rise) / 1.5
echo "pg_low_trip_pct = $&low_trip"
echo "pg_high_trip_pct = $&high_trip"
echo "pg_low_hysteresis_pct = $&low_hysteresis"
echo "pg_high_hysteresis_pct = $&high_hysteresis"
.endc
.end
