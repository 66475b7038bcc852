model loop block, one mismatch sample at 1 MHz
.include header.spice
.include cells.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.include $ROOT/model/blocks/loop.spice
* the nominal loop's operating point, as a start for Newton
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
let gds_slice = @m.xpass1.xm1.msky130_fd_pr__pfet_01v8[gds]
wrdata loop_op.dat vout_dc fb_dc vref_dc vinj_dc gds_slice

alter vsupply acmag=1
ac lin 1 1meg 1meg
let y_sc = i(vhold)
let i_sense = i(vsense)
let i_inj = -i(vinj_hold)
wrdata loop_line.dat y_sc i_sense i_inj
alter vsupply acmag=0

alter vhold acmag=1
ac lin 1 1meg 1meg
let y_out = -i(vhold)
let i_sense = i(vsense)
let i_inj = -i(vinj_hold)
wrdata loop_out.dat y_out i_sense i_inj
.endc
.end
