kiebitz-rx loop bench: mux-latch set-up of the DFE loop
* ----------------------------------------------------------------------
* loop.sp   Mux-latch set-up circuit of the DFE loop
* ----------------------------------------------------------------------
* Per phase and select one mux-latch with its real loads (the other
* phase's mux-latch, a deserialiser latch and both decision wires) takes
* its input from an sr_latch whose inputs fall with a ramp of tsa. Six
* StrongARMs, three on each phase, load the clocks as the slicers and
* the odd-phase dummy do.
*
* loop.py sets tsa to the slowest StrongARM output ramp of the loop run
* and runs the circuit in one transient. Every 250 ps each sr_latch sets
* and then resets, and loop.py moves each edge against the falling clock
* by altering the sources while the run is paused.
*
*   n    phase  select  decision  source
*   1    even   1       rising    vse1
*   2    even   1       falling   vre1
*   3    even   0       rising    vse0
*   4    even   0       falling   vre0
*   5    odd    1       rising    vso1
*   6    odd    1       falling   vro1
*   7    odd    0       rising    vso0
*   8    odd    0       falling   vro0

.include header.spice
.include cells.spice
.include levels.spice
.param vcm = 0.475
.param tsa = 5p
vdd vdd 0 {vdd}
vss vss 0 0
vcmb cm 0 {vcm}
vckp ckp_src 0 pulse(0 {vdd} 32.5p 15p 15p 47.5p 125p)
vckn ckn_src 0 pulse({vdd} 0 32.5p 15p 15p 47.5p 125p)
rckp ckp_src ckp 50
rckn ckn_src ckn 50
xclk ckp ckn ck0 ck180 vdd vss clk_buf
cwck0 ck0 vss {cw_clock*wire_all*cscale}
cwck180 ck180 vss {cw_clock*wire_all*cscale}
cwdck0 ck0 vss {cw_deser_clock*wire_all*cscale}
cwdck180 ck180 vss {cw_deser_clock*wire_all*cscale}
xsa0 cm cm ck0 sap0 san0 sip0 sin0 vdd vss strongarm
xsa1 cm cm ck0 sap1 san1 sip1 sin1 vdd vss strongarm
xsa2 cm cm ck0 sap2 san2 sip2 sin2 vdd vss strongarm
xsa3 cm cm ck180 sap3 san3 sip3 sin3 vdd vss strongarm
xsa4 cm cm ck180 sap4 san4 sip4 sin4 vdd vss strongarm
xsa5 cm cm ck180 sap5 san5 sip5 sin5 vdd vss strongarm
vse1 se1 0 pwl(0 {vdd} 122.5p {vdd} {122.5p+tsa} 0 162.5p 0 167.5p {vdd})
vre1 re1 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} 247.5p {vdd} {247.5p+tsa} 0 287.5p 0 292.5p {vdd})
xsre1 se1 re1 de1 dbe1 vdd vss sr_latch
xdute1 de1 vss vdd vss ck0 qe1 qbe1 vdd vss mux_latch
xothe1 vss vss qe1 qbe1 ck180 oqe1 oqbe1 vdd vss mux_latch
xdese1 qe1 qe1 vdd vss ck180 dqe1 dqbe1 vdd vss mux_latch
cwqe1 qe1 vss {cw_decision*wire_loop*cscale}
cwqbe1 qbe1 vss {cw_decision*wire_loop*cscale}
vse0 se0 0 pwl(0 {vdd} 122.5p {vdd} {122.5p+tsa} 0 162.5p 0 167.5p {vdd})
vre0 re0 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} 247.5p {vdd} {247.5p+tsa} 0 287.5p 0 292.5p {vdd})
xsre0 se0 re0 de0 dbe0 vdd vss sr_latch
xdute0 vss de0 vss vdd ck0 qe0 qbe0 vdd vss mux_latch
xothe0 vss vss qe0 qbe0 ck180 oqe0 oqbe0 vdd vss mux_latch
xdese0 qe0 qe0 vdd vss ck180 dqe0 dqbe0 vdd vss mux_latch
cwqe0 qe0 vss {cw_decision*wire_loop*cscale}
cwqbe0 qbe0 vss {cw_decision*wire_loop*cscale}
vso1 so1 0 pwl(0 {vdd} 185p {vdd} {185p+tsa} 0 225p 0 230p {vdd})
vro1 ro1 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} 310p {vdd} {310p+tsa} 0 350p 0 355p {vdd})
xsro1 so1 ro1 do1 dbo1 vdd vss sr_latch
xduto1 do1 vss vdd vss ck180 qo1 qbo1 vdd vss mux_latch
xotho1 vss vss qo1 qbo1 ck0 oqo1 oqbo1 vdd vss mux_latch
xdeso1 qo1 qo1 vdd vss ck0 dqo1 dqbo1 vdd vss mux_latch
cwqo1 qo1 vss {cw_decision*wire_loop*cscale}
cwqbo1 qbo1 vss {cw_decision*wire_loop*cscale}
vso0 so0 0 pwl(0 {vdd} 185p {vdd} {185p+tsa} 0 225p 0 230p {vdd})
vro0 ro0 0 pwl(0 {vdd} 5p {vdd} 10p 0 25p 0 30p {vdd} 310p {vdd} {310p+tsa} 0 350p 0 355p {vdd})
xsro0 so0 ro0 do0 dbo0 vdd vss sr_latch
xduto0 vss do0 vss vdd ck180 qo0 qbo0 vdd vss mux_latch
xotho0 vss vss qo0 qbo0 ck0 oqo0 oqbo0 vdd vss mux_latch
xdeso0 qo0 qo0 vdd vss ck0 dqo0 dqbo0 vdd vss mux_latch
cwqo0 qo0 vss {cw_decision*wire_loop*cscale}
cwqbo0 qbo0 vss {cw_decision*wire_loop*cscale}

* The neutralising devices of every StrongARM have drain and source on one
* node, and an open DAC switch leaves the node between it and its unit
* source held by leakage alone, which at -20 C is too small for the
* operating point to converge. 10 Gohm on every node holds those nodes
* (0.07 nA at the supply, under 0.01% of one unit's 0.8 uA). Gear
* integration stalled at ff (time step too small before the first clock
* edge), so this circuit keeps the default trapezoidal rule. At 1 pA of
* abstol it stalled at ff, and 10 pA ran through.
.options rshunt=1e10 abstol=1e-11
.save v(vdd) v(ck0) v(ck180) v(de1) v(qe1) v(de0) v(qe0) v(do1) v(qo1) v(do0) v(qo0)

.end
