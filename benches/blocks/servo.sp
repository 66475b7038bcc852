return ratio of the sense drain servo at 10 mA, Middlebrook double injection at the servo input
.include $ROOT/spice/moire_rail.spice

.param iload=10m

* supply, quiet
vsupply vsrc 0 dc {vdd}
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

* gate one vsg below vin, with vsg set at dc so that vout sinks iload
* vsg is clamped to 0.2 to 1.8 V: unclamped, the operating point at ff_hot lost vsg with the drawn sense slice
* 1 Mohm to ground, as in the sense_drain bench, lets gmin stepping settle vsg; with 1 Gohm the
* operating point fell back to the pseudo-transient and left vsg on its clamp at 38 mA
egate g 0 vol='v(vin) - min(max(v(vsg), 0.2), 1.8)'
gsg 0 vsg cur='iload - i(vload)'
csg vsg 0 1
rsg vsg 0 1meg
* after the first operating point vsg is pinned at its value there, so that the operating
* point of each ac analysis has no integrator to settle
vpin pin 0 dc 0
rpin vsg pin 1e12
vload vout 0 dc 1.5

vtrk trk 0 0
etrk trk_b 0 vin 0 1

* the loop is opened between the sense drain and the servo input, where vprobe carries the
* voltage injection and iprobe the current injection, and neither moves the operating point
xsense vin g gf vout sx cg so rx cr ro sense_slice
xffrc vin 0 vout g gf sxservo cg so rxservo cr ro rc nbias pbias trk trk_b sn z vb vbc ffrc
xinjector vin 0 vout sn z ro rc vb vbc pbias injector
vprobe sxservo sx dc 0 ac 1
iprobe 0 sx dc 0 ac 0

* the replica's servo is opened the same way between rx and its input
vprober rxservo rx dc 0 ac 0
iprober 0 rx dc 0 ac 0

.control
save v(sx) v(sxservo) i(vprobe) v(rx) v(rxservo) i(vprober) v(vsg)
* 1 pF for the first operating point, since the pseudo-transient cannot move 1 F
alter csg = 1e-12
op
let vsg_dc = v(vsg)
alter vpin dc = $&vsg_dc
alter rpin = 1e-3
alter csg = 1
ac dec 40 1k 1g
let tv = -v(sx) / v(sxservo)

alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1k 1g
* the servo input takes -i(vprobe) of the injected 1 A and the sense node the rest
let ti = (1 + i(vprobe)) / (-i(vprobe))
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
wrdata servo_loop.dat t

let tmag = db(t)
meas ac servo_dc_gain_db find tmag at=1k
meas ac servo_gain_1mhz_db find tmag at=1meg
meas ac servo_crossover_hz when tmag=0 fall=1

* replica servo
alter @iprobe[acmag] = 0
alter @vprober[acmag] = 1
ac dec 40 1k 1g
let tv = -v(rx) / v(rxservo)

alter @vprober[acmag] = 0
alter @iprober[acmag] = 1
ac dec 40 1k 1g
let ti = (1 + i(vprober)) / (-i(vprober))
let t = (ac3.tv * ti - 1) / (ac3.tv + ti + 2)
wrdata replica_loop.dat t
.endc
.end
