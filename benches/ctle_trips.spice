* ----------------------------------------------------------------------
* ctle_trips.spice   The lane's slicers behind the real CTLE, for trip searches
* ----------------------------------------------------------------------
* Included by the model stage's trip deck after the corner header, the
* cells and the pulse runs' levels (whose deser is its input stage alone,
* benches/deser_load.spice). The front end is the lane's own, its input
* quiet; each slicer takes the CTLE output through a series source of its
* own, as in the offset deck, so five searches run at once. Every source
* here is a plain DC source that the control block alters.

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------
* One ideal clock for every slicer, mux-latch and input latch. With the
* lane's two phases each phase's decisions kick the CTLE output just ahead
* of the other phase's sampling instant, so searches of both phases at
* once would move each other's trips (offset deck).
.param period = 125p
.param edge   = 15p
vclock clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clk_src clk 20
cclock clk 0 {2*cw_clock*wire_all*cscale}

* ----------------------------------------------------------------------
* Front end, input quiet
* ----------------------------------------------------------------------
* The far end is 50 ohm a side returned to vcm, where the AC-coupled
* channel leaves the pads at DC. The calibration short is open, as in
* the lane's data mode.
iref  vdd  iref 20u
vcal  cal  0    0
rfarp padp vcm  {50*rscale}
rfarn padn vcm  {50*rscale}
xfront padp padn ctlep ctlen cal calb iref vbn_dac vcm vdd vss frontend

* CTLE output wire to the slicers (the dfe level's)
cwinp ctlep vss {cw_slicer_in*wire_all*cscale}
cwinn ctlen vss {cw_slicer_in*wire_all*cscale}

* ----------------------------------------------------------------------
* Series sources, a slicer each: the input is the CTLE output plus v/2
* on each side, v being what the control block searches
* ----------------------------------------------------------------------
veven_up_p even_up_p ctlep dc 0
veven_up_n ctlen even_up_n dc 0
veven_lo_p even_lo_p ctlep dc 0
veven_lo_n ctlen even_lo_n dc 0
vodd_up_p  odd_up_p  ctlep dc 0
vodd_up_n  ctlen odd_up_n  dc 0
vodd_lo_p  odd_lo_p  ctlep dc 0
vodd_lo_n  ctlen odd_lo_n  dc 0
verr_p     err_p     ctlep dc 0
verr_n     ctlen err_n     dc 0

* ----------------------------------------------------------------------
* Code bits, all zero at the operating point
* ----------------------------------------------------------------------
veven_up_s  even_up_s  0 dc 0
veven_up_m5 even_up_m5 0 dc 0
veven_up_m4 even_up_m4 0 dc 0
veven_up_m3 even_up_m3 0 dc 0
veven_up_m2 even_up_m2 0 dc 0
veven_up_m1 even_up_m1 0 dc 0
veven_up_m0 even_up_m0 0 dc 0

veven_lo_s  even_lo_s  0 dc 0
veven_lo_m5 even_lo_m5 0 dc 0
veven_lo_m4 even_lo_m4 0 dc 0
veven_lo_m3 even_lo_m3 0 dc 0
veven_lo_m2 even_lo_m2 0 dc 0
veven_lo_m1 even_lo_m1 0 dc 0
veven_lo_m0 even_lo_m0 0 dc 0

vodd_up_s  odd_up_s  0 dc 0
vodd_up_m5 odd_up_m5 0 dc 0
vodd_up_m4 odd_up_m4 0 dc 0
vodd_up_m3 odd_up_m3 0 dc 0
vodd_up_m2 odd_up_m2 0 dc 0
vodd_up_m1 odd_up_m1 0 dc 0
vodd_up_m0 odd_up_m0 0 dc 0

vodd_lo_s  odd_lo_s  0 dc 0
vodd_lo_m5 odd_lo_m5 0 dc 0
vodd_lo_m4 odd_lo_m4 0 dc 0
vodd_lo_m3 odd_lo_m3 0 dc 0
vodd_lo_m2 odd_lo_m2 0 dc 0
vodd_lo_m1 odd_lo_m1 0 dc 0
vodd_lo_m0 odd_lo_m0 0 dc 0

verr_s  err_s  0 dc 0
verr_m6 err_m6 0 dc 0
verr_m5 err_m5 0 dc 0
verr_m4 err_m4 0 dc 0
verr_m3 err_m3 0 dc 0
verr_m2 err_m2 0 dc 0
verr_m1 err_m1 0 dc 0
verr_m0 err_m0 0 dc 0

* ----------------------------------------------------------------------
* Slicers and the lane's loads (the dfe and dfe_phase levels, unrolled)
* ----------------------------------------------------------------------
xeven_up even_up_p even_up_n clk even_up_s even_up_m5 even_up_m4 even_up_m3 even_up_m2 even_up_m1 even_up_m0
+ even_up_q even_up_qb vbn_dac vdd vss slicer
xeven_lo even_lo_p even_lo_n clk even_lo_s even_lo_m5 even_lo_m4 even_lo_m3 even_lo_m2 even_lo_m1 even_lo_m0
+ even_lo_q even_lo_qb vbn_dac vdd vss slicer
xodd_up odd_up_p odd_up_n clk odd_up_s odd_up_m5 odd_up_m4 odd_up_m3 odd_up_m2 odd_up_m1 odd_up_m0
+ odd_up_q odd_up_qb vbn_dac vdd vss slicer
xodd_lo odd_lo_p odd_lo_n clk odd_lo_s odd_lo_m5 odd_lo_m4 odd_lo_m3 odd_lo_m2 odd_lo_m1 odd_lo_m0
+ odd_lo_q odd_lo_qb vbn_dac vdd vss slicer
xerr err_p err_n clk err_s err_m6 err_m5 err_m4 err_m3 err_m2 err_m1 err_m0
+ err_q err_qb vbn_dac vdd vss err_slicer

* each phase's mux-latch, its select from the other phase's decision
xmux_even even_up_q even_lo_q d_odd d_oddb clk d_even d_evenb vdd vss mux_latch
xmux_odd  odd_up_q  odd_lo_q  d_even d_evenb clk d_odd d_oddb vdd vss mux_latch

* the error slicer's odd-phase dummy, its DAC off and its bias grounded
xdummy ctlep ctlen clk vss vss vss vss vss vss vss vss dummy_q dummy_qb vss vdd vss err_slicer

* decision wires to the other mux and the deserialiser
cwde  d_even  vss {cw_decision*wire_loop*cscale}
cwdeb d_evenb vss {cw_decision*wire_loop*cscale}
cwdo  d_odd   vss {cw_decision*wire_loop*cscale}
cwdob d_oddb  vss {cw_decision*wire_loop*cscale}

* the deserialiser's input latches
xdeser d_even d_evenb d_odd d_oddb err_q err_qb clk clk
+ dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 eout3 eout2 eout1 eout0 clk2g vdd vss deser

* An open DAC switch leaves the node between it and its unit source held
* by leakage alone; at -20 C that leakage is too small for the operating
* point to converge. 10 Gohm from every node to ground holds those nodes.
.options rshunt=1e10
