sense slice alone: sense current against its own pass slice at 1 MHz, replica dc current against half the sense current, 10 mA

.param iload=10m

* supply with its ripple source
vsupply vsrc 0 dc {vdd} ac 1
rsupply vsrc vin 20m

* pass gate one vsg below vin through the driver diode's impedance, vsg set at dc so that
* the slice carries its sixteenth of iload; the 1 F integrator is still at every test frequency
* vsg is clamped to 0.2 to 1.8 V, as in the sense_drain bench, whose unclamped operating point found vsg near 30 V
egate gdrive 0 vol='v(vin) - min(max(v(vsg), 0.2), 1.8)'
rgate gdrive g 2k
gsg 0 vsg cur='iload / 16 - i(vslice)'
csg vsg 0 1
rsg vsg 0 1g

* filtered gate on g at dc and on vin at 1 MHz, as the gate filter leaves it
egf gf 0 vol='v(vin) - min(max(v(vsg), 0.2), 1.8)'

* output held at 1.5 V, the slice's pass current read on vslice
vload vout 0 dc 1.5
vslice voutcell vout 0

* bench servos stand in for the macro's, each cascode gate moving by 1000 times its drain's
* error against vout, so that sx and rx sit within a fraction of a millivolt of vout
ecg cg 0 vol='0.65 + 1000 * (v(vout) - v(sx))'
ecr cr 0 vol='0.65 + 1000 * (v(vout) - v(rx))'

* cascode drains at their voltages in the macro at 10 mA, corner by corner (filter_leakage
* bench, extracted core, commit cd24743), the sense and replica currents read on vsense and
* vreplica
bso so 0 v='vdd < 1.8 ? (temper < 50 ? 1.078 : 0.791) : (vdd > 1.9 ? (temper < 50 ? 0.958 : 0.671) : 0.902)'
bro ro 0 v='vdd < 1.8 ? (temper < 50 ? 0.614 : 0.537) : (vdd > 1.9 ? (temper < 50 ? 0.571 : 0.492) : 0.558)'
vsense socell so 0
vreplica rocell ro 0
xsense vin g gf voutcell sx cg socell rx cr rocell sense_slice

.control
set wr_singlescale
set wr_vecnames
save v(vin) v(vout) v(sx) v(rx) i(vslice) i(vsense) i(vreplica)
op
let pass = 1e6 * i(vslice)
let sense = 1e6 * i(vsense)
let replica = 1e6 * i(vreplica)
let offset = 1000 * (v(sx) - v(vout))
let replica_offset = 1000 * (v(rx) - v(vout))
echo "pass_slice_ua = $&pass"
echo "sense_ua = $&sense"
echo "replica_ua = $&replica"
echo "sense_drain_dc_mv = $&offset"
echo "replica_drain_dc_mv = $&replica_offset"
let sense = i(vsense)
let replica = i(vreplica)
wrdata replica.dat replica sense

ac lin 1 1meg 1meg
let sense = i(vsense)
let slice = i(vslice)
wrdata sense.dat sense slice
.endc
.end
