* ----------------------------------------------------------------------
* rx_lane.spice   Receiver lane, pads to deserialised words
* ----------------------------------------------------------------------
* Codes are sign and magnitude, sign in the top bit. The ck0 and ck180
* nets run to every slicer, both mux-latches and the deserialiser, so
* their long-wire load is placed here.

.subckt rx_lane padp padn clk8p clk8n iref cal
+ even_up6 even_up5 even_up4 even_up3 even_up2 even_up1 even_up0
+ even_lo6 even_lo5 even_lo4 even_lo3 even_lo2 even_lo1 even_lo0
+ odd_up6 odd_up5 odd_up4 odd_up3 odd_up2 odd_up1 odd_up0
+ odd_lo6 odd_lo5 odd_lo4 odd_lo3 odd_lo2 odd_lo1 odd_lo0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eout3 eout2 eout1 eout0 clk2g vdd vss

* front end
xfront padp padn ctlep ctlen cal calb iref vbn_dac vcm vdd vss frontend

* clocks
xclock clk8p clk8n ck0 ck180 vdd vss clk_buf
cwck0   ck0   vss {cw_clock*wire_all*cscale}
cwck180 ck180 vss {cw_clock*wire_all*cscale}

* equaliser and slicers
xdfe ctlep ctlen ck0 ck180
+ even_up6 even_up5 even_up4 even_up3 even_up2 even_up1 even_up0
+ even_lo6 even_lo5 even_lo4 even_lo3 even_lo2 even_lo1 even_lo0
+ odd_up6 odd_up5 odd_up4 odd_up3 odd_up2 odd_up1 odd_up0
+ odd_lo6 odd_lo5 odd_lo4 odd_lo3 odd_lo2 odd_lo1 odd_lo0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss dfe

* deserialiser
xdeser d_even d_evenb d_odd d_oddb e_even e_evenb ck0 ck180
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eout3 eout2 eout1 eout0 clk2g vdd vss deser

.ends rx_lane
