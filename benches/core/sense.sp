sense slice alone: sense current against its own pass slice at 1 MHz, 10 mA

.param iload=10m

* supply with its ripple source
vsupply vsrc 0 dc {vdd} ac 1
rsupply vsrc vin 20m

* bias cell from a 10 uA source as at the macro pin
ibias 0 nbias dc 10u
rbias nbias 0 1meg
cbias nbias 0 0.2p
xbias vin 0 nbias pbias ncas pcas bias

* pass gate one vsg below vin through the driver diode's impedance, vsg set at dc so that
* the slice carries its sixteenth of iload; the 1 F integrator is still at every test frequency
* vsg is clamped to 0.2 to 1.8 V, as in the sense_drain bench, whose unclamped operating point found vsg near 30 V
egate gdrive 0 vol='v(vin) - min(max(v(vsg), 0.2), 1.8)'
rgate gdrive g 2k
gsg 0 vsg cur='iload / 16 - i(vslice)'
csg vsg 0 1
rsg vsg 0 1g

* output held at 1.5 V, the slice's pass current read on vslice
vload vout 0 dc 1.5
vslice voutcell vout 0

* filter released: trk low, trk_b on vin
vtrk trk 0 0
etrk trk_b 0 vin 0 1

* next stages: the ffrc block's servo, gate filter and second cascode, then the injector
xsense vin g gf voutcell sx cg socell sense_slice
vsense socell so 0
xffrc vin 0 vout g gf sx cg so nbias pbias trk trk_b sn z f vb vbc ffrc
xinjector vin 0 vout sn z f vb vbc pbias injector

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(sx) i(vslice) i(vsense)
op
let pass = 1e6 * i(vslice)
let sense = 1e6 * i(vsense)
let offset = 1000 * (v(sx) - v(vout))
echo "pass_slice_ua = $&pass"
echo "sense_ua = $&sense"
echo "sense_drain_dc_mv = $&offset"

ac lin 1 1meg 1meg
let sense = i(vsense)
let slice = i(vslice)
wrdata sense.dat sense slice
.endc
.end
