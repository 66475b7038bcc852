model output capacitor alone
.include header.spice
.include cells.spice
.include $ROOT/spice/moire_rail.spice

vcap top 0 dc 1.5 ac 1
xcout top 0 output_cap

.control
set wr_singlescale
set wr_vecnames
save all
ac dec 20 10 10meg
let y_cap = -i(vcap)
wrdata output_cap.dat y_cap
.endc
.end
