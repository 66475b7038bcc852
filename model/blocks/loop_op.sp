model loop block, operating point with the ac holds opened
* The 1 F and 1 MH holds of the loop block are open at dc, but when Newton, gmin and source
* stepping fail the pseudo-transient that follows cannot move them in its 5 ms, and the block
* settles open loop (at ss_cold vout 1.12 V). Here the holds are made small, so the
* pseudo-transient can reach the loop's own operating point; the model bench writes it as the
* nodesets of the block's ac runs, whose Newton then starts beside it.
.include header.spice
.include cells.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/moire_rail.spice
.include $ROOT/model/blocks/loop.spice

.control
set filetype=ascii
alter cout_hold = 1e-12
alter cinj_hold = 1e-12
alter linj = 1e-9
op
write loop_op.raw all
.endc
.end
