coupling window trip against the ripple of z above f, 20 mA, 20 mVpp at 1 MHz on vin

.param iload=20m

* supply with its 20 mVpp ripple, used by the transient only
vsupply vsrc 0 dc {vdd} sin({vdd} 10m 1meg 0 0 0)
rsupply vsrc vin 20m

* bias diodes as the bias cell draws them
ibiasn vin nbias 10u
xbiasn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasp pbias 0 10u
xbiasp pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* the other fifteen slices
xslice1 vin g vout pass_slice
xslice2 vin g vout pass_slice
xslice3 vin g vout pass_slice
xslice4 vin g vout pass_slice
xslice5 vin g vout pass_slice
xslice6 vin g vout pass_slice
xslice7 vin g vout pass_slice
xslice8 vin g vout pass_slice
xslice9 vin g vout pass_slice
xslice10 vin g vout pass_slice
xslice11 vin g vout pass_slice
xslice12 vin g vout pass_slice
xslice13 vin g vout pass_slice
xslice14 vin g vout pass_slice
xslice15 vin g vout pass_slice

* gate one vsg below vin, vsg set at dc by an integrator so that vout sinks iload, as in the sense_drain bench,
* whose note gives the reason for 1 Mohm across it
egate g 0 vol='v(vin) - min(max(v(vsg), 0.2), 1.8)'
gsg 0 vsg cur='iload - i(vload)'
csg vsg 0 1
rsg vsg 0 1meg

vload vout 0 dc 1.5

* released after wake-up: trk low, trk_b on vin
vtrk trk 0 0
etrk trk_b 0 vin 0 1

* test current that draws f below z for the trip, zero in the transient
iprobe f 0 dc 0

xsense vin g gf vout sx cg so sense_slice
xffrc vin 0 vout g gf sx cg so nbias pbias trk trk_b sn z f vb vbc ffrc
xinjector vin 0 vout sn z f vb vbc pbias injector

.control
save v(z) v(f) v(xffrc.join) v(xffrc.join_b)

* ripple of z over five whole periods after the first four, read above its own mean, since f
* settles to the mean of z over the coupling filter's 660 us and the run starts from the operating point
tran 2n 9u
let above = v(z) - v(f)
meas tran above_max max above from=4u to=9u
meas tran above_min min above from=4u to=9u
meas tran above_mean avg above from=4u to=9u
let ripple = 500 * (above_max - above_min)
let peak = 1000 * (above_max - above_mean)
echo "z_ripple_mv = $&ripple"
echo "ripple_peak_mv = $&peak"
set ripple_peak = "$&peak"

* trip with f drawn down from z, to 0.05 nA of test current (about 1 mV)
* each point of a dc sweep needs gmin stepping in this deck, so the current is bisected in eight operating points instead
set low = 0
set high = 12e-9
repeat 8
  let halfway = ($low + $high) / 2
  set middle = "$&halfway"
  alter @iprobe[dc] = $middle
  op
  if v(xffrc.join) > v(xffrc.join_b)
    set high = "$middle"
    let apart = v(z) - v(f)
    set tripped = "$&apart"
  else
    set low = "$middle"
  end
end
let window = 1000 * $tripped
let margin = window - $ripple_peak
echo "window_trip_mv = $&window"
echo "window_margin_mv = $&margin"
.endc
.end
