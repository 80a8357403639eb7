* ----------------------------------------------------------------------
* dfe_phase.spice   One DFE phase: two slicers into a mux-latch
* ----------------------------------------------------------------------
* The up slicer sits at +h1 and is chosen while sel is high, after a one.

.subckt dfe_phase inp inn clk
+ up_s up_m5 up_m4 up_m3 up_m2 up_m1 up_m0
+ lo_s lo_m5 lo_m4 lo_m3 lo_m2 lo_m1 lo_m0
+ sel selb q qb vbn_dac vdd vss

* slicers
xup  inp inn clk up_s up_m5 up_m4 up_m3 up_m2 up_m1 up_m0 up_q up_qb vbn_dac vdd vss slicer
xlo  inp inn clk lo_s lo_m5 lo_m4 lo_m3 lo_m2 lo_m1 lo_m0 lo_q lo_qb vbn_dac vdd vss slicer

* mux-latch
xmux up_q lo_q sel selb clk q qb vdd vss mux_latch

.ends dfe_phase
