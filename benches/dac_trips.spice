* ----------------------------------------------------------------------
* dac_trips.spice   Data and error slicer driven for trip searches
* ----------------------------------------------------------------------
* Included by the model stage's trip deck after the corner header, the
* cells and the wire-load parameters. Its control block steps each
* slicer's code and its differential input once a clock, so every source
* here is a plain DC source that the control block alters.

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Clock and bias
* ----------------------------------------------------------------------
.param period = 125p
.param edge   = 15p
vclock clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clk_src clk {50*rscale}
cclock clk 0 {cw_clock*wire_all*cscale}

* The lane's own bias: vcm is the CTLE output's common mode, and vbn_dac
* is the shared DAC bias.
iref vdd iref 20u
xbias iref vbn_ctle vbn_dac vcm vdd vss rx_bias

* ----------------------------------------------------------------------
* Inputs, 50 ohm a side from vcm
* ----------------------------------------------------------------------
vthr_p thr_p_src vcm dc 0
vthr_n vcm thr_n_src dc 0
rthr_p thr_p_src thr_p {50*rscale}
rthr_n thr_n_src thr_n {50*rscale}
cthr_p thr_p 0 {cw_slicer_in*wire_all*cscale}
cthr_n thr_n 0 {cw_slicer_in*wire_all*cscale}

verr_p err_p_src vcm dc 0
verr_n vcm err_n_src dc 0
rerr_p err_p_src err_p {50*rscale}
rerr_n err_n_src err_n {50*rscale}
cerr_p err_p 0 {cw_slicer_in*wire_all*cscale}
cerr_n err_n 0 {cw_slicer_in*wire_all*cscale}

* ----------------------------------------------------------------------
* Code bits, all zero at the operating point
* ----------------------------------------------------------------------
vthr_s  thr_s  0 dc 0
vthr_m5 thr_m5 0 dc 0
vthr_m4 thr_m4 0 dc 0
vthr_m3 thr_m3 0 dc 0
vthr_m2 thr_m2 0 dc 0
vthr_m1 thr_m1 0 dc 0
vthr_m0 thr_m0 0 dc 0

verr_s  err_s  0 dc 0
verr_m6 err_m6 0 dc 0
verr_m5 err_m5 0 dc 0
verr_m4 err_m4 0 dc 0
verr_m3 err_m3 0 dc 0
verr_m2 err_m2 0 dc 0
verr_m1 err_m1 0 dc 0
verr_m0 err_m0 0 dc 0

* ----------------------------------------------------------------------
* Slicers and their loads
* ----------------------------------------------------------------------
xthr thr_p thr_n clk thr_s thr_m5 thr_m4 thr_m3 thr_m2 thr_m1 thr_m0
+ thr_q thr_qb vbn_dac vdd vss slicer
xerr err_p err_n clk err_s err_m6 err_m5 err_m4 err_m3 err_m2 err_m1 err_m0
+ err_q err_qb vbn_dac vdd vss err_slicer

* mux_latch data input stand-in
.subckt mux_input in vdd vss
nn out in vss vss nmos_slvt nfin=4
np out in vdd vdd pmos_slvt nfin=4
.ends mux_input

xload_thr_q  thr_q  vdd vss mux_input
xload_thr_qb thr_qb vdd vss mux_input
xload_err_q  err_q  vdd vss mux_input
xload_err_qb err_qb vdd vss mux_input
cthr_q  thr_q  0 {cw_decision*wire_loop*cscale}
cthr_qb thr_qb 0 {cw_decision*wire_loop*cscale}
cerr_q  err_q  0 {cw_decision*wire_all*cscale}
cerr_qb err_qb 0 {cw_decision*wire_all*cscale}

* An open DAC switch leaves the node between it and its unit source held
* by leakage alone; at -20 C that leakage is too small for the operating
* point to converge. 10 Gohm from every node to ground holds those nodes.
.options rshunt=1e10
