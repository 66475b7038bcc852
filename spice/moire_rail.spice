* moire_rail top cell: 1.5 V 20 mA regulator with feedforward ripple cancellation

.subckt moire_rail vin vss vout vref ibias en pg
xcore vin vss vout vref ibias en pg fb fb a a moire_rail_core
.ends moire_rail

* the feedback and driver-input nets have two ports each so that a bench can break the loop there
.subckt moire_rail_core vin vss vout vref ibias en pg fb fb_divider a a_driver

* bias and enable
xbias vin vss ibias pbias ncas pcas bias
xenable vin vss en uv_ok ov_ok g a_driver ibias pbias pg trk trk_b en_b enable

* regulation loop
xamp vin vss vref fb vout a ibias pbias ncas pcas trk trk_b error_amp
xdriver vin vss a_driver g ncas gate_driver
xdivider vout vss uv fb_divider ov divider
xbleeder vout vss ibias bleeder

* pass array: fifteen slices here, the sixteenth inside the sense slice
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

* ripple cancellation
xsense vin g gf vout sx cg so rx cr ro sense_slice
xffrc vin vss vout g gf sx cg so rx cr ro rc ibias pbias trk trk_b sn z vb vbc ffrc
xinjector vin vss vout sn z ro rc vb vbc pbias injector

* power good window
xuv vin vss uv vref ibias uv_ok en_b pg_comparator
xov vin vss vref ov ibias ov_ok en_b pg_comparator

* output capacitor
xcout vout vss output_cap

* estimated wire loads of the nets routed between cells
xwires vss g gf a_driver fb_divider uv ov sx cg so rx cr ro rc ibias pbias ncas pcas trk trk_b uv_ok ov_ok en_b core_wires

.ends moire_rail_core

* 100 pF of MIM, also simulated alone by the model
.subckt output_cap vout vss
xc vout vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=55 m=55
.ends output_cap

* The pass gate runs the length of the array. The injector's nets (sn, z, ro, vb, vbc) lie in its
* drawn array, which extraction covers. The model's loop block loads its nets with this cell too.
.subckt core_wires vss g gf a fb uv ov sx cg so rx cr ro rc ibias pbias ncas pcas trk trk_b uv_ok ov_ok en_b
cw_g g vss 150f
cw_gf gf vss 40f
cw_a a vss 30f
cw_fb fb vss 10f
cw_uv uv vss 10f
cw_ov ov vss 10f
cw_sx sx vss 30f
cw_cg cg vss 30f
cw_so so vss 30f
cw_rx rx vss 30f
cw_cr cr vss 30f
cw_ro ro vss 30f
cw_rc rc vss 30f
cw_ibias ibias vss 40f
cw_pbias pbias vss 40f
cw_ncas ncas vss 30f
cw_pcas pcas vss 20f
cw_trk trk vss 20f
cw_trk_b trk_b vss 20f
cw_uv_ok uv_ok vss 5f
cw_ov_ok ov_ok vss 5f
cw_en_b en_b vss 10f
.ends core_wires

* ripple cancellation around the drawn sense slice and injector: gate filter, drain servos, the
* replica's drain reference and the cascode bias
.subckt ffrc vin vss vout g gf sx cg so rx cr ro rc nbias pbias trk trk_b sn z vb vbc

* gate filter, its bypass and window
xfilter vin vss g gf trk trk_b settle settle_b gate_filter
xhold vin vss nbias trk settle settle_b wake_hold
xwindow vin vss nbias g gf trk_b gate_window

* sense drain servo, and its copy on the replica with its capacitor on vin
xservo vin vss nbias pbias vout sx cg vss sense_servo
xreplica vin vss nbias pbias r rx cr vin sense_servo

* replica drain reference and its re-seat
xreference vin vss vout nbias z r trk settle_b trk_b cr dc_removal

* cascode bias, second sense cascode and the replica mirror's cascodes
xcascode vin vss pbias so sn vb vbc trk trk_b vbp vbd ro rc cascode_bias
xprecharge vin vss pbias vb vbp vbd vb_precharge

xwires vss settle settle_b r vbp vbd ffrc_wires
.ends ffrc

.subckt ffrc_wires vss settle settle_b r vbp vbd
cw_settle settle vss 10f
cw_settle_b settle_b vss 10f
cw_r r vss 10f
cw_vbp vbp vss 10f
cw_vbd vbd vss 10f
.ends ffrc_wires
