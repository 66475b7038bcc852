model loop block: line and output admittances, sense and injector currents, output noise
.include header.spice
.include cells.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.include $ROOT/model/blocks/loop.spice
* the loop's operating point from loop_op.sp, as a start for Newton
.include nodeset.spice

.control
set wr_singlescale
set wr_vecnames
save all
op
let vout_dc = v(vout)
let fb_dc = v(fb)
let vref_dc = v(vref)
let vinj_dc = v(vinj)
let gm_slice = @m.xpass1.xm1.msky130_fd_pr__pfet_01v8[gm]
let gds_slice = @m.xpass1.xm1.msky130_fd_pr__pfet_01v8[gds]
wrdata loop_op.dat vout_dc fb_dc vref_dc vinj_dc gm_slice gds_slice

* line run: vin driven, vout held
alter vsupply acmag=1
ac dec 20 10 10meg
let y_sc = i(vhold)
let i_sense = i(vsense)
let i_inj = -i(vinj_hold)
let g_ripple = v(g) - v(vin)
let gf_ripple = v(gf) - v(vin)
wrdata loop_line.dat y_sc i_sense i_inj g_ripple gf_ripple
alter vsupply acmag=0

* output run: vout driven, loop closed
alter vhold acmag=1
ac dec 20 10 10meg
let y_out = -i(vhold)
let i_sense = i(vsense)
let i_inj = -i(vinj_hold)
wrdata loop_out.dat y_out i_sense i_inj

* output run with the feedback broken
alter rbreak = 1e9
alter cbreak = 1
ac dec 20 10 10meg
let y_open = -i(vhold)
wrdata loop_open.dat y_open
alter rbreak = 1
alter cbreak = 1e-18
alter vhold acmag=0

* output noise currents into the held vout and into the injector's held output
noise v(noise_out) vsupply dec 20 10 100k
setplot previous
wrdata loop_noise_out.dat onoise_spectrum
noise v(noise_inj) vsupply dec 20 10 100k
setplot previous
wrdata loop_noise_inj.dat onoise_spectrum
.endc
.end
