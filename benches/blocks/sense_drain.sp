sense drain and cancellation ratio of the ffrc block at 1 MHz, 10 mA
.include $ROOT/spice/moire_rail.spice

.param iload=10m

* supply with its ripple source
vsupply vsrc 0 dc {vdd} ac 1
rsupply vsrc vin 20m

* bias diodes as the bias cell draws them
ibiasn vin nbias 10u
xbiasn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasp pbias 0 10u
xbiasp pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the other fifteen slices, their current read on vslices
vslices vin vinslices 0
xslice1 vinslices g vout pass_slice
xslice2 vinslices g vout pass_slice
xslice3 vinslices g vout pass_slice
xslice4 vinslices g vout pass_slice
xslice5 vinslices g vout pass_slice
xslice6 vinslices g vout pass_slice
xslice7 vinslices g vout pass_slice
xslice8 vinslices g vout pass_slice
xslice9 vinslices g vout pass_slice
xslice10 vinslices g vout pass_slice
xslice11 vinslices g vout pass_slice
xslice12 vinslices g vout pass_slice
xslice13 vinslices g vout pass_slice
xslice14 vinslices g vout pass_slice
xslice15 vinslices g vout pass_slice

* gate held one vsg below vin, with vsg set at dc by an integrator so that vout sinks iload
* the 1 F integrator capacitor holds vsg still at every frequency of interest, and gtest
* carries the gate filter test signal
* vsg is clamped to 0.2 to 1.8 V: unclamped, the operating point at ff_cold found vsg near 30 V with the drawn sense slice
* 1 Mohm, not 1 Gohm, to ground lets gmin stepping settle vsg; the pseudo-transient cannot move 1 F and
* left vsg at 6.7 V at ss_cold_lowrc, with 40 mA in vload
egate g 0 vol='v(vin) - min(max(v(vsg), 0.2), 1.8) - v(gtest)'
vgtest gtest 0 dc 0 ac 0
gsg 0 vsg cur='iload - i(vload)'
csg vsg 0 1
rsg vsg 0 1meg
* after the first operating point vsg is pinned at its value there, so that the operating
* point of each ac analysis has no integrator to settle
vpin pin 0 dc 0
rpin vsg pin 1e12

* output held by the bench, injector current read on vinjector
vload vout 0 dc 1.5
vinjector vout voutcell 0

* released after wake-up: trk low, trk_b on vin
vtrk trk 0 0
etrk trk_b 0 vin 0 1

xsense vin g gf vout sx cg sosense rx cr rosense sense_slice
vsense sosense so 0
vreplica rosense ro 0
xffrc vin 0 voutcell g gf sx cg so rx cr ro rc nbias pbias trk trk_b sn z vb vbc ffrc
xinjector vin 0 voutcell sn z ro rc vb vbc pbias injector

.control
save v(vin) v(vout) v(sx) v(rx) v(xffrc.r) v(g) v(gf) v(vsg) i(vslices) i(vinjector) i(vsense) i(vreplica) i(vload)
* 1 pF for the first operating point: where Newton fails, the pseudo-transient cannot move
* 1 F, and left vsg at 909 V at tt, with 55 mA in vload, once vb was lifted
alter csg = 1e-12
op
let offset = 1000 * (v(sx) - v(vout))
let bias = 1e6 * i(vinjector)
let sense = 1e6 * i(vsense)
let replica_offset = 1000 * (v(rx) - v(xffrc.r))
let replica_share = 2 * i(vreplica) / i(vsense)
echo "sense_drain_dc_mv = $&offset"
echo "replica_drain_dc_mv = $&replica_offset"
echo "replica_share = $&replica_share"
echo "injector_bias_ua = $&bias"
echo "sense_current_ua = $&sense"

let vsg_dc = v(vsg)
alter vpin dc = $&vsg_dc
alter rpin = 1e-3
alter csg = 1

ac lin 1 1meg 1meg
let drain = 100 * mag((v(sx) - v(vout)) / v(vin))
let replica_vsd = 100 * mag((v(vin) - v(rx)) / v(vin))
let replica_ripple = 100 * mag(2 * i(vreplica) / i(vsense))
echo "replica_vsd_ripple_pct = $&replica_vsd"
echo "replica_ripple_pct = $&replica_ripple"
let passac = 16 / 15 * i(vslices)
let error = 100 * mag((i(vinjector) - passac) / passac)
let ratio = i(vinjector) / passac
let gain = mag(ratio)
let angle = 180 / pi * cph(ratio)
echo "sense_drain_ripple_pct = $&drain"
echo "cancel_error_pct = $&error"
echo "cancel_gain = $&gain"
echo "cancel_phase_deg = $&angle"

* coupling corner, where the injected share falls to 0.707 of the pass ripple
ac dec 20 100 1meg
let share = mag(i(vinjector) / (16 / 15 * i(vslices)))
meas ac coupling_hz when share=0.7071 rise=1
let coupling = coupling_hz / 1000
echo "coupling_corner_khz = $&coupling"

* gate filter corner, with the test signal on g alone
alter @vsupply[acmag] = 0
alter @vgtest[acmag] = 1
ac dec 20 10 100k
let follow = mag(v(gf) / v(g))
meas ac filter_hz when follow=0.7071 fall=1
let filter = filter_hz / 1000
echo "gate_filter_corner_khz = $&filter"
.endc
.end
