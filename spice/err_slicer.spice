* ----------------------------------------------------------------------
* err_slicer.spice   Error slicer: StrongARM, 7-bit DAC, SR latch
* ----------------------------------------------------------------------

.subckt err_slicer inp inn clk s m6 m5 m4 m3 m2 m1 m0 q qb vbn_dac vdd vss
Xlatch inp inn clk outp outn injp injn vdd vss strongarm
Xdac   s m6 m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss err_dac
Xhold  outn outp q qb vdd vss sr_latch
.ends err_slicer
