* regulation loop with the ripple filter, sense slice and injector at 10 mA
* vout is held at ac through cout_hold and the injector's output through cinj_hold, so that each
* excitation is read as a current; at dc both are free and the loop sets its own operating point

.param iload=10m

* supply, reference and bias as at the macro pins
vsupply vsrc 0 dc {vdd} ac 0
xfixture vsrc vin vref ibias macro_fixture

* tracking released, as after wake-up
vtrk trk 0 dc 0
etrk trk_b 0 vin 0 1

* regulation loop
xbias vin 0 ibias pbias ncas pcas bias
xamp vin 0 vref fb vout a ibias pbias ncas pcas trk trk_b error_amp
xdriver vin 0 a g ncas gate_driver
xdivider vout 0 uv fb_divider ov divider
xbleeder vout 0 ibias bleeder
xuv vin 0 uv vref ibias uv_ok 0 pg_comparator
xov vin 0 vref ov ibias ov_ok 0 pg_comparator

* feedback break, closed unless rbreak and cbreak are altered
rbreak fb_divider fb 1
cbreak fb 0 1e-18

* pass array, fifteen slices and the one in the sense slice
xpass1 vin g vout pass_slice
xpass2 vin g vout pass_slice
xpass3 vin g vout pass_slice
xpass4 vin g vout pass_slice
xpass5 vin g vout pass_slice
xpass6 vin g vout pass_slice
xpass7 vin g vout pass_slice
xpass8 vin g vout pass_slice
xpass9 vin g vout pass_slice
xpass10 vin g vout pass_slice
xpass11 vin g vout pass_slice
xpass12 vin g vout pass_slice
xpass13 vin g vout pass_slice
xpass14 vin g vout pass_slice
xpass15 vin g vout pass_slice

* ripple cancellation, sense current read on vsense
xsense vin g gf vout sx cg so_sense rx cr ro sense_slice
vsense so_sense so dc 0
xffrc vin 0 vout g gf sx cg so rx cr ro rc ibias pbias trk trk_b sn z vb vbc ffrc
xinjector vin 0 vinj sn z ro rc vb vbc pbias injector
xwires 0 g gf a fb_divider uv ov sx cg so rx cr ro rc ibias pbias ncas pcas trk trk_b uv_ok ov_ok 0 core_wires

* load, and the ac holds with their current probes
iload vout 0 {iload}
cout_hold vout vout_hold 1
vhold vout_hold 0 dc 0 ac 0
linj vinj vout 1meg
cinj_hold vinj vinj_hold 1
vinj_hold vinj_hold 0 dc 0

* output current and injector current as voltages for .noise
hout noise_out 0 vhold 1
hinj noise_inj 0 vinj_hold 1
