* ----------------------------------------------------------------------
* clk_buf.spice   Behavioural clock buffer
* ----------------------------------------------------------------------
.subckt clk_buf ckp ckn ck0 ck180 vdd vss
b0   c0 vss v = 0.5*v(vdd)*(1 + tanh((v(ckp) - v(ckn))/0.05))
b180 c180 vss v = 0.5*v(vdd)*(1 + tanh((v(ckn) - v(ckp))/0.05))
r0   c0 ck0 100
c0   ck0 vss 30f
r180 c180 ck180 100
c180 ck180 vss 30f
.ends clk_buf
