* ----------------------------------------------------------------------
* offset_deck.spice   Shorted front end and five mismatched slicers
* ----------------------------------------------------------------------
* Included by the offset bench after the corner header, the seed's cells
* with their mismatched copies and the wire-load parameters. The bench
* adds the slicers, their codes and their series sources. The front end
* is wired as in the frontend level, with a copy per stage.

vdd  vdd  0 {vdd}
vss  vss  0 0

* An open DAC switch leaves the node between it and its unit source held
* by leakage alone; at -20 C that leakage is too small for the operating
* point to converge (time step too small). 10 Gohm from every node to
* ground holds those nodes: 0.07 nA at the supply, under 0.01% of one
* unit's 0.8 uA.
.options rshunt=1e10

* The operating point's method is set by the bench (offset_search.deck).

* ----------------------------------------------------------------------
* Clock
* ----------------------------------------------------------------------
* Every slicer samples on one ideal clock with clk_buf-like edges. With
* the lane's two phases each phase's decisions kick the CTLE output just
* ahead of the other phase's sampling instant, so two searches running
* at once would move each other's trip points.
.param period    = 125p
.param ck_delay  = 30p
.param ck_edge   = 15p
vck    ck_src 0 pulse(0 {vdd} {ck_delay} {ck_edge} {ck_edge} {period/2-ck_edge} {period})
rck    ck_src ck 20
cwck   ck     vss {2*cw_clock*wire_all*cscale}

* ----------------------------------------------------------------------
* Front end, input shorted
* ----------------------------------------------------------------------
* The far end is quiet: 50 ohm a side returned to vcm.
rfarp  padp   vcm {50*rscale}
rfarn  padn   vcm {50*rscale}
iref   vdd    iref 20u
vcal   cal    vss {vdd}

xterm   padp padn inp inn vcm vss rx_term
cwpadp  inp  vss {cw_pad*wire_all*cscale}
cwpadn  inn  vss {cw_pad*wire_all*cscale}
xcal    inp inn cal calb vdd vss offset_cal_short
xstage1 inp inn midp midn vbn_ctle vdd vss offset_ctle_stage1
cwmidp  midp vss {cw_stage*wire_all*cscale}
cwmidn  midn vss {cw_stage*wire_all*cscale}
xstage2 midp midn outp outn vbn_ctle vdd vss offset_ctle_stage2
xbias   iref vbn_ctle vbn_dac vcm vdd vss offset_rx_bias
cwoutp  outp vss {cw_slicer_in*wire_all*cscale}
cwoutn  outn vss {cw_slicer_in*wire_all*cscale}

* ----------------------------------------------------------------------
* Decision loads
* ----------------------------------------------------------------------
* Each q drives a mux-latch or deserialiser data input, a 4-fin gate pair.
.subckt offset_data_input in vdd vss
nn out in vss vss nmos_slvt nfin=4
np out in vdd vdd pmos_slvt nfin=4
.ends offset_data_input
