* ----------------------------------------------------------------------
* lane_blocks.spice   Behavioural views of the lane's blocks
* ----------------------------------------------------------------------
* Bench views only: they prove the lane bench, channel, driver, clock,
* bit comparison and eye measure before the transistor cells exist.
* No signoff deck includes this file. Ports equal the transistor levels.

.param beh_step     = 2.5m
.param beh_ctle_dc  = 0.55
.param beh_vcm      = 0.47

* XSPICE bridges default to 1 ns of delay, so every one is given its own.
.model beh_adc   adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model beh_sign  adc_bridge(in_low=-0.5m in_high=0.5m rise_delay=1p fall_delay=1p)
.model beh_dac   dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=8p t_fall=8p)
.model beh_dff   d_dff(clk_delay=6p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model beh_dff0  d_dff(clk_delay=6p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
.model beh_latch d_dlatch(data_delay=5p enable_delay=5p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p)
.model beh_and   d_and(rise_delay=1p fall_delay=1p)
.model beh_or    d_or(rise_delay=1p fall_delay=1p)
.model beh_inv   d_inverter(rise_delay=1p fall_delay=1p)

* ----------------------------------------------------------------------
* Front end: termination and a linear two-stage CTLE
* ----------------------------------------------------------------------
* Each stage is a lead network (zero near 2 GHz, 6 dB of peaking)
* followed by a 12 GHz pole.
.subckt frontend padp padn outp outn cal calb iref vbn_dac vcm vdd vss
vcm   vcm vss {beh_vcm}
rtp   padp vcm 50
rtn   padn vcm 50
cpadp padp vss 150f
cpadn padn vss 150f
ecalb calb vss vdd cal 1
rbias vbn_dac vss 100k

ein   d0 vss padp padn {beh_ctle_dc}
r1a   d0 d1 1k
c1a   d0 d1 80f
r1b   d1 vss 1k
e1    d2 vss d1 vss 2
r1p   d2 d3 100
c1p   d3 vss 133f
r2a   d3 d4 1k
c2a   d3 d4 80f
r2b   d4 vss 1k
e2    d5 vss d4 vss 2
r2p   d5 d6 100
c2p   d6 vss 133f
eoutp outp vcm d6 vss 0.5
eoutn outn vcm d6 vss -0.5
.ends frontend

* ----------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------
.subckt clk_buf ckp ckn ck0 ck180 vdd vss
b0   c0 vss v = 0.5*v(vdd)*(1 + tanh((v(ckp) - v(ckn))/0.05))
b180 c180 vss v = 0.5*v(vdd)*(1 + tanh((v(ckn) - v(ckp))/0.05))
r0   c0 ck0 100
c0   ck0 vss 30f
r180 c180 ck180 100
c180 ck180 vss 30f
.ends clk_buf

* ----------------------------------------------------------------------
* Loop-unrolled DFE: ideal samplers, mux-latches and error slicer
* ----------------------------------------------------------------------
.subckt beh_threshold s m5 m4 m3 m2 m1 m0 thr vdd vss
b1 thr vss v = beh_step*(v(s) > 0.5*v(vdd) ? -1 : 1)*(32*(v(m5) > 0.5*v(vdd)) + 16*(v(m4) > 0.5*v(vdd)) + 8*(v(m3) > 0.5*v(vdd)) + 4*(v(m2) > 0.5*v(vdd)) + 2*(v(m1) > 0.5*v(vdd)) + (v(m0) > 0.5*v(vdd)))
.ends beh_threshold

.subckt beh_sampler inp inn thr clk q vdd vss
bdiff diff vss v = v(inp) - v(inn) - v(thr)
abit  [diff] [bit] beh_sign
aclk  [clk] [clkd] beh_adc
aff   bit clkd null null q qb beh_dff
.ends beh_sampler

.subckt dfe inp inn ck0 ck180
+ even_up6 even_up5 even_up4 even_up3 even_up2 even_up1 even_up0
+ even_lo6 even_lo5 even_lo4 even_lo3 even_lo2 even_lo1 even_lo0
+ odd_up6 odd_up5 odd_up4 odd_up3 odd_up2 odd_up1 odd_up0
+ odd_lo6 odd_lo5 odd_lo4 odd_lo3 odd_lo2 odd_lo1 odd_lo0
+ err7 err6 err5 err4 err3 err2 err1 err0
+ d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss
xteu even_up6 even_up5 even_up4 even_up3 even_up2 even_up1 even_up0 teu vdd vss beh_threshold
xtel even_lo6 even_lo5 even_lo4 even_lo3 even_lo2 even_lo1 even_lo0 tel vdd vss beh_threshold
xtou odd_up6 odd_up5 odd_up4 odd_up3 odd_up2 odd_up1 odd_up0 tou vdd vss beh_threshold
xtol odd_lo6 odd_lo5 odd_lo4 odd_lo3 odd_lo2 odd_lo1 odd_lo0 tol vdd vss beh_threshold
berr terr vss v = beh_step*(v(err7) > 0.5*v(vdd) ? -1 : 1)*(64*(v(err6) > 0.5*v(vdd)) + 32*(v(err5) > 0.5*v(vdd)) + 16*(v(err4) > 0.5*v(vdd)) + 8*(v(err3) > 0.5*v(vdd)) + 4*(v(err2) > 0.5*v(vdd)) + 2*(v(err1) > 0.5*v(vdd)) + (v(err0) > 0.5*v(vdd)))

xseu inp inn teu ck0   qeu vdd vss beh_sampler
xsel inp inn tel ck0   qel vdd vss beh_sampler
xsou inp inn tou ck180 qou vdd vss beh_sampler
xsol inp inn tol ck180 qol vdd vss beh_sampler
xser inp inn terr ck0  qer vdd vss beh_sampler

ack0   [ck0]   [k0]   beh_adc
ack180 [ck180] [k180] beh_adc

* even mux-latch: sel is the odd decision
ainvo  do  ndo beh_inv
aeu    [qeu do]  pe1 beh_and
ael    [qel ndo] pe0 beh_and
aoe    [pe1 pe0] me  beh_or
ale    me k0 null null de nde beh_latch

* odd mux-latch: sel is the even decision
ainve  de  nde2 beh_inv
aou    [qou de]   po1 beh_and
aol    [qol nde2] po0 beh_and
aoo    [po1 po0]  mo  beh_or
alo    mo k180 null null do ndo2 beh_latch

aout   [de nde do ndo2 qer] [d_even d_evenb d_odd d_oddb e_even] beh_dac
eerrb  e_evenb vss vdd e_even 1
rdac   vbn_dac vss 100k
.ends dfe

* ----------------------------------------------------------------------
* Deserialiser: 2 UI retiming, shift registers and a 2 GHz word clock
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
