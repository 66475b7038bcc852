moire-rail system bench, woken by the sequencer in d_cosim at 10 mA

* macro
.include $ROOT/spice/moire_rail.spice
xmacro vin 0 vout vref ibias en pg moire_rail

* supply with bypass
vsupply supply 0 {vdd}
rsupply supply vin 0.1
cbypass vin bypass_esr 1u
rbypass_esr bypass_esr 0 10m

* reference and bias
vreference reference 0 0.75
rreference reference vref 10k
cvref vref 0 1p
ibias 0 ibias 10u
ribias ibias 0 1meg
cibias ibias 0 0.2p

* load
rload vout 0 150

* digital supply and stimulus
vdigital vdig 0 {vdig}
vclk clk_source 0 pulse(0 {vdig} 10n 0.2n 0.2n 9.8n 20n)
rclk clk_source clk 50
cclk clk 0 2f
vrst rst_source 0 pwl(0 0 40n 0 40.2n {vdig})
rrst rst_source rst_n 50
crst rst_n 0 2f
vtm tm_source 0 pwl(0 0 503n 0 503.2n {vdig})
rtm tm_source tm 50
ctm tm 0 2f

* sequencer
* Every bridge and the d_cosim output get their delays here, because
* XSPICE defaults them to 1 ns. The d_cosim delay stands for clock to Q.
ainputs [clk rst_n tm pg] [clk_d rst_n_d tm_d pg_d] sequencer_in
.model sequencer_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)
asequencer [clk_d rst_n_d tm_d pg_d] [en_d timeout_d scan_out_d] sequencer
.model sequencer d_cosim simulation="ivlng" delay=0.3n sim_args=["$ROOT/build/seq/sequencer.vvp"]
aoutputs [en_d timeout_d scan_out_d] [en_raw timeout scan_out] sequencer_out
.model sequencer_out dac_bridge(out_low=0 out_high={vdig} out_undef={vdig/2} input_load=1f t_rise=0.2n t_fall=0.2n)

* en buffer and pg load
* The sky130_fd_sc_hd cells are not included, because signoff supplies every
* kit cell that a deck instantiates and drops a deck's own copy.
xen_buffer en_raw 0 0 vdig vdig en sky130_fd_sc_hd__buf_2
xpg_load pg 0 0 vdig vdig pg_load_out sky130_fd_sc_hd__inv_1

.control
save v(vout) v(en) v(pg) v(scan_out) v(vdig)
tran 2n 8u
set wr_singlescale
set wr_vecnames
wrdata system.txt v(vout) v(en) v(pg) v(scan_out) v(vdig)
.endc

.end
