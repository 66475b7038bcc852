injector alone: current into vout against K times the ac current into sn at 1 MHz, 10 mA

.param iload=10m

* supply with its ripple source off, so that only the test current moves
vsupply vsrc 0 dc {vdd}
rsupply vsrc vin 20m

* bias cell from a 10 uA source as at the macro pin
ibias 0 nbias dc 10u
rbias nbias 0 1meg
cbias nbias 0 0.2p
xbias vin 0 nbias pbias ncas pcas bias

* the sense current of the slice at iload, with a unit ac test current, reaches the injector
* through the ffrc block's second cascode; the servo and gate filter idle at fixed voltages
isense vin so dc {iload / 16} ac 1
vgate g 0 dc {vdd - 0.8}
vtrk trk 0 0
etrk trk_b 0 vin 0 1
vload vout 0 dc 1.5
xffrc vin 0 vout g gf vout cg so nbias pbias trk trk_b snffrc z f vb vbc ffrc

* input and output currents read on vin_ac and vout_ac
vin_ac snffrc sn 0
vout_ac vout voutcell 0
xinjector vin 0 voutcell sn z f vb vbc pbias injector

.control
set wr_singlescale
set wr_vecnames
save v(sn) v(z) v(f) i(vin_ac) i(vout_ac)
op
let input = 1e6 * i(vin_ac)
let output = 1e6 * i(vout_ac)
echo "input_ua = $&input"
echo "injected_ua = $&output"

ac lin 1 1meg 1meg
let injected = i(vout_ac)
let input = i(vin_ac)
wrdata injector.dat injected input
.endc
.end
