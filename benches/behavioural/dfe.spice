* ----------------------------------------------------------------------
* dfe.spice   Behavioural loop-unrolled DFE and error slicer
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
