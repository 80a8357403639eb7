* ----------------------------------------------------------------------
* dfe.spice   Loop-unrolled one-tap DFE with its error slicer
* ----------------------------------------------------------------------
* Each phase's mux-latch takes its select from the other phase's
* decision. Codes are sign and magnitude with the sign in the top bit.

.subckt dfe inp inn ck0 ck180
+ even_up6 even_up5 even_up4 even_up3 even_up2 even_up1 even_up0
+ even_lo6 even_lo5 even_lo4 even_lo3 even_lo2 even_lo1 even_lo0
+ odd_up6 odd_up5 odd_up4 odd_up3 odd_up2 odd_up1 odd_up0
+ odd_lo6 odd_lo5 odd_lo4 odd_lo3 odd_lo2 odd_lo1 odd_lo0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss

* slicer input wire
cwinp   inp     vss {cw_slicer_in*wire_all*cscale}
cwinn   inn     vss {cw_slicer_in*wire_all*cscale}

* even phase
xeven inp inn ck0
+ even_up6 even_up5 even_up4 even_up3 even_up2 even_up1 even_up0
+ even_lo6 even_lo5 even_lo4 even_lo3 even_lo2 even_lo1 even_lo0
+ d_odd d_oddb d_even d_evenb vbn_dac vdd vss dfe_phase

* odd phase
xodd inp inn ck180
+ odd_up6 odd_up5 odd_up4 odd_up3 odd_up2 odd_up1 odd_up0
+ odd_lo6 odd_lo5 odd_lo4 odd_lo3 odd_lo2 odd_lo1 odd_lo0
+ d_even d_evenb d_odd d_oddb vbn_dac vdd vss dfe_phase

* error slicer
xerr inp inn ck0 err7 err6 err5 err4 err3 err2 err1 err0
+ e_even e_evenb vbn_dac vdd vss err_slicer

* odd-phase dummy of the error slicer
* It gives ck180 and the slicer inputs the same load and reset kick as
* the error slicer gives ck0. Its DAC sits at code zero with the bias
* grounded, so it draws no current and never loads vbn_dac.
xdummy inp inn ck180 vss vss vss vss vss vss vss vss
+ dummy_q dummy_qb vss vdd vss err_slicer

* decision wires to the other mux and the deserialiser
cwde    d_even  vss {cw_decision*wire_loop*cscale}
cwdeb   d_evenb vss {cw_decision*wire_loop*cscale}
cwdo    d_odd   vss {cw_decision*wire_loop*cscale}
cwdob   d_oddb  vss {cw_decision*wire_loop*cscale}

.ends dfe
