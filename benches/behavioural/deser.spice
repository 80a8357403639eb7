* ----------------------------------------------------------------------
* deser.spice   Behavioural 1:4 deserialiser
* ----------------------------------------------------------------------
.subckt deser d_even d_evenb d_odd d_oddb e_even e_evenb ck0 ck180
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
+ eout3 eout2 eout1 eout0 clk2g vdd vss
ain  [d_even d_odd e_even ck0 ck180] [de do ee k0 k180] beh_adc

* even and error on ck180 rising, odd on ck0 rising
ae1 de k180 null null e1 ne1 beh_dff
ae2 e1 k180 null null e2 ne2 beh_dff
ae3 e2 k180 null null e3 ne3 beh_dff
ae4 e3 k180 null null e4 ne4 beh_dff
ar1 ee k180 null null r1 nr1 beh_dff
ar2 r1 k180 null null r2 nr2 beh_dff
ar3 r2 k180 null null r3 nr3 beh_dff
ar4 r3 k180 null null r4 nr4 beh_dff
ao1 do k0 null null o1 no1 beh_dff
ao2 o1 k0 null null o2 no2 beh_dff
ao3 o2 k0 null null o3 no3 beh_dff
ao4 o3 k0 null null o4 no4 beh_dff

* divide by four from ck0; a word is taken after the odd bit that
* completes it, which the 12 ps clock-to-q of the divider guarantees
ad1 nq1 k0 null null q1 nq1 beh_dff0
ad2 nq2 q1   null null q2 nq2 beh_dff0
aw7 o1 q2 null null w7 nw7 beh_dff
aw6 e1 q2 null null w6 nw6 beh_dff
aw5 o2 q2 null null w5 nw5 beh_dff
aw4 e2 q2 null null w4 nw4 beh_dff
aw3 o3 q2 null null w3 nw3 beh_dff
aw2 e3 q2 null null w2 nw2 beh_dff
aw1 o4 q2 null null w1 nw1 beh_dff
aw0 e4 q2 null null w0 nw0 beh_dff
av3 r1 q2 null null v3 nv3 beh_dff
av2 r2 q2 null null v2 nv2 beh_dff
av1 r3 q2 null null v1 nv1 beh_dff
av0 r4 q2 null null v0 nv0 beh_dff
aout [w7 w6 w5 w4 w3 w2 w1 w0 v3 v2 v1 v0 q2]
+ [dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk2g] beh_dac
.ends deser
