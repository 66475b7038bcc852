trip windows of the gate filter tracking, dc

* bias diodes as the bias cell draws them
vsupply vin 0 dc {vdd}
ibiasn vin nbias 10u
xbiasn nbias nbias 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
ibiasp pbias 0 10u
xbiasp pbias pbias vin vin sky130_fd_pr__pfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* after wake-up: trk low, trk_b on vin
vtrk trk 0 0
etrk trk_b 0 vin 0 1

* gates held where they sit near 10 mA
vg g 0 dc 0.8
vgf gf 0 dc 0.8
xwindow vin 0 nbias g gf trk_b gate_window

.control
save v(g) v(xwindow.pull) v(xwindow.pull_b) v(xwindow.up) v(xwindow.up_b)

* each window is read where its output inverter pair crosses, so it needs no supply value
dc vg 0.5 1.1 1m
meas dc g_down when v(xwindow.pull)=v(xwindow.pull_b) cross=1
meas dc g_up when v(xwindow.up)=v(xwindow.up_b) cross=1
let down = 1000 * (0.8 - g_down)
let up = 1000 * (g_up - 0.8)
echo "window_down_mv = $&down"
echo "window_up_mv = $&up"
.endc
.end
