* ----------------------------------------------------------------------
* deser_load.spice   Deserialiser input stage as the DFE's load
* ----------------------------------------------------------------------
* Stands in for the deser level where only the front end matters (the
* model stage's pulse runs). It keeps the three input mux-latches, so the
* DFE outputs and both clock phases see the deserialiser's first stage and
* its clock wire, and it drops the flip-flops and dividers behind them.
* The word outputs are tied low through 1 Mohm, because no device drives
* them here.

.subckt deser d_even d_evenb d_odd d_oddb e_even e_evenb ck0 ck180
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eout3 eout2 eout1 eout0 clk2g vdd vss

* clock wire loads
cwck0        ck0    vss {cw_deser_clock*wire_all*cscale}
cwck180      ck180  vss {cw_deser_clock*wire_all*cscale}

* input latches
xeven_ck180  d_even  d_even  vdd vss ck180  even_ck180  even_ck180b  vdd vss mux_latch
xerr_ck180   e_even  e_even  vdd vss ck180  err_ck180   err_ck180b   vdd vss mux_latch
xodd_ck0     d_odd   d_odd   vdd vss ck0    odd_ck0     odd_ck0b     vdd vss mux_latch

* unused outputs
rdout7       dout7  vss 1meg
rdout6       dout6  vss 1meg
rdout5       dout5  vss 1meg
rdout4       dout4  vss 1meg
rdout3       dout3  vss 1meg
rdout2       dout2  vss 1meg
rdout1       dout1  vss 1meg
rdout0       dout0  vss 1meg
reout3       eout3  vss 1meg
reout2       eout2  vss 1meg
reout1       eout1  vss 1meg
reout0       eout0  vss 1meg
rclk2g       clk2g  vss 1meg

.ends deser
