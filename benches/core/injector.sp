injector alone: current into vout against K times the ac current into sn at 1 MHz, 10 mA

.param iload=10m

* supply with its ripple source off, so that only the test current moves
vsupply vsrc 0 dc {vdd}
rsupply vsrc vin 20m

* bias cell from a 10 uA source as at the macro pin, for the follower's pbias
ibias 0 nbias dc 10u
rbias nbias 0 1meg
cbias nbias 0 0.2p
xbias vin 0 nbias pbias ncas pcas bias

* cascode gates at the operating point of the macro at 10 mA, corner by corner (filter_leakage
* bench, extracted core, commit cd24743), where vbc is vb filtered
bvb vb 0 v='vdd < 1.8 ? (temper < 50 ? 0.970 : 0.941) : (vdd > 1.9 ? (temper < 50 ? 0.914 : 0.883) : 0.927)'
vvbc vbc vb 0

* the sense current of the slice at iload, with a unit ac test current, and the replica's
* current at half the sense device's width into the Mr units
isense vin snin dc {iload / 16} ac 1
ireplica vin ro dc {iload / 32}

* the Mr units' cascodes, as the cascode bias cell draws them
xmr1 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr2 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr3 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr4 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr5 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr6 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr7 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr8 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr9 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr10 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr11 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr12 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr13 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr14 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr15 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr16 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmr17 ro vbc rc 0 sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
vload vout 0 dc 1.5

* input and output currents read on vin_ac and vout_ac
vin_ac snin sn 0
vout_ac vout voutcell 0
xinjector vin 0 voutcell sn z ro rc vb vbc pbias injector

.control
set wr_singlescale
set wr_vecnames
save v(sn) v(z) v(ro) v(vb) i(vin_ac) i(vout_ac)
op
let input = 1e6 * i(vin_ac)
let output = 1e6 * i(vout_ac)
echo "input_ua = $&input"
echo "injected_ua = $&output"
let bias = v(vb)
let mirror = v(ro)
echo "vb_v = $&bias"
echo "ro_v = $&mirror"

ac lin 1 1meg 1meg
let injected = i(vout_ac)
let input = i(vin_ac)
wrdata injector.dat injected input
.endc
.end
