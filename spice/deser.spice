* ----------------------------------------------------------------------
* deser.spice   1:4 deserialiser of the data and error streams
* ----------------------------------------------------------------------
* The even and error streams are retimed once more by a flop on ck0, so
* all three streams change on ck0 and one divider on ck180 samples them
* in the middle of their 2-UI window. A second divider on the other
* phase would start in an unrelated state and could pair the odd bits
* with the wrong even bits.
*
* The dividers have no reset. A deck must give their state, for example
* .ic v(xdeser.xdiv4.s)=0 v(xdeser.xdiv2.s)=0, because the operating
* point fails when both are left at their metastable solution.

.subckt deser d_even d_evenb d_odd d_oddb e_even e_evenb ck0 ck180
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eout3 eout2 eout1 eout0 clk2g vdd vss

* clock wire loads
cwck0        ck0    vss {cw_deser_clock*wire_all*cscale}
cwck180      ck180  vss {cw_deser_clock*wire_all*cscale}
cwc4         c4     vss {cw_deser_clock*wire_all*cscale}
cwc4b        c4b    vss {cw_deser_clock*wire_all*cscale}
cwclk2g      clk2g  vss {cw_deser_clock*wire_all*cscale}
cwc2b        c2b    vss {cw_deser_clock*wire_all*cscale}

* retiming to ck0
xeven_ck180  d_even      d_even      vdd vss ck180  even_ck180  even_ck180b  vdd vss mux_latch
xerr_ck180   e_even      e_even      vdd vss ck180  err_ck180   err_ck180b   vdd vss mux_latch
xodd_ck0     d_odd       d_odd       vdd vss ck0    odd_ck0     odd_ck0b     vdd vss mux_latch
xeven_ck0    even_ck180  ck0    even_ck0    vdd vss dff
xerr_ck0     err_ck180   ck0    err_ck0     vdd vss dff

* dividers
xdiv4        ck180  c4     c4b    vdd vss div2
xdiv2        c4     clk2g  c2b    vdd vss div2

* The pair taken on clk2g is retimed to c2b, so all twelve outputs
* leave together on c2b, the falling edge of clk2g.

* even row
xeven_a      even_ck0    c4     even_a      vdd vss dff
xeven_b      even_ck0    c4b    even_b      vdd vss dff
xeven_ar     even_a      c4b    even_ar     vdd vss dff
xeven_0      even_ar     clk2g  even_0      vdd vss dff
xeven_1      even_b      clk2g  even_1      vdd vss dff
xeven_0r     even_0      c2b    dout0       vdd vss dff
xeven_1r     even_1      c2b    dout2       vdd vss dff
xeven_2      even_ar     c2b    dout4       vdd vss dff
xeven_3      even_b      c2b    dout6       vdd vss dff

* odd row
xodd_a       odd_ck0     c4     odd_a       vdd vss dff
xodd_b       odd_ck0     c4b    odd_b       vdd vss dff
xodd_ar      odd_a       c4b    odd_ar      vdd vss dff
xodd_0       odd_ar      clk2g  odd_0       vdd vss dff
xodd_1       odd_b       clk2g  odd_1       vdd vss dff
xodd_0r      odd_0       c2b    dout1       vdd vss dff
xodd_1r      odd_1       c2b    dout3       vdd vss dff
xodd_2       odd_ar      c2b    dout5       vdd vss dff
xodd_3       odd_b       c2b    dout7       vdd vss dff

* error row
xerr_a       err_ck0     c4     err_a       vdd vss dff
xerr_b       err_ck0     c4b    err_b       vdd vss dff
xerr_ar      err_a       c4b    err_ar      vdd vss dff
xerr_0       err_ar      clk2g  err_0       vdd vss dff
xerr_1       err_b       clk2g  err_1       vdd vss dff
xerr_0r      err_0       c2b    eout0       vdd vss dff
xerr_1r      err_1       c2b    eout1       vdd vss dff
xerr_2       err_ar      c2b    eout2       vdd vss dff
xerr_3       err_b       c2b    eout3       vdd vss dff

.ends deser
