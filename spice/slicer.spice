* ----------------------------------------------------------------------
* slicer.spice   Data slicer: StrongARM, threshold DAC, SR latch
* ----------------------------------------------------------------------

.subckt slicer inp inn clk s m5 m4 m3 m2 m1 m0 q qb vbn_dac vdd vss
Xlatch inp inn clk outp outn injp injn vdd vss strongarm
Xdac   s m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss thr_dac
Xhold  outn outp q qb vdd vss sr_latch
.ends slicer
