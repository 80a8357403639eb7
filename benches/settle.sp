kiebitz-rx settle bench: data slicer threshold after a code sign change
* ----------------------------------------------------------------------
* settle.sp   Data slicer settling after a code sign change
* ----------------------------------------------------------------------

* Input level. The model stage replaces these with its DAC trip deck's
* trip at code 63 and data step at the same corner, both read behind the
* CTLE as here. The input sits two
* steps below the code-63 trip, so the decisions turn to 0 only once the
* threshold lies within two codes of its final value.
.param trip_63   = 152.5m
.param step_data = 2.465m

* Code change and run length. A sign change is the slowest case. The
* units' currents are steered, not switched off, so the threshold settles
* within a clock or two; the run leaves 4 ns for it and the 2 ns tail,
* so a change slower than about 2 ns fails the run instead of passing. The
* operating point holds the first code, so the eight clocks before the
* change need no settling of their own.
.param t_change  = 1n
.param t_stop    = 5n

.include header.spice
.include cells.spice
.include levels.spice

.param period    = 125p
.param edge      = 15p
.param code_edge = 20p
.param vin       = {trip_63 - 2*step_data}

vdd vdd 0 {vdd}
vss vss 0 0

* ----------------------------------------------------------------------
* Clock, reference and input
* ----------------------------------------------------------------------

* 8 GHz clock behind 50 ohm and the lane's clock wire
vclock clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clk_src clk 50
cclock clk 0 {cw_clock*wire_all*cscale}

* The lane's own front end, its input quiet (50 ohm a side to vcm, as the
* AC-coupled channel leaves the pads at DC) and its calibration short
* open, so that the trip handed in applies here; the input level is a
* series source between the CTLE output and the slicer, as in the trip
* deck.
iref vdd iref 20u
vcal cal 0 0
rfarp padp vcm {50*rscale}
rfarn padn vcm {50*rscale}
xfront padp padn ctlep ctlen cal calb iref vbn_dac vcm vdd vss frontend
cinp ctlep 0 {cw_slicer_in*wire_all*cscale}
cinn ctlen 0 {cw_slicer_in*wire_all*cscale}
vinp inp ctlep {vin/2}
vinn ctlen inn {vin/2}

* ----------------------------------------------------------------------
* Code, slicer and load
* ----------------------------------------------------------------------

* magnitude 63 throughout, sign from negative to positive at t_change
vsign s 0 pwl(0 {vdd} {t_change-code_edge/2} {vdd} {t_change+code_edge/2} 0)
vmag  mag 0 {vdd}

xslicer inp inn clk s mag mag mag mag mag mag q qb vbn_dac vdd vss slicer

* The slicer drives input a of its phase's mux-latch, which picks it
* (sel high), and the mux-latch drives the lane's decision wire.
xmux  q vss vdd vss clk mux_q mux_qb vdd vss mux_latch
cmux  mux_q  0 {cw_decision*wire_loop*cscale}
cmuxb mux_qb 0 {cw_decision*wire_loop*cscale}

* ----------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------

* An open DAC switch leaves the node between it and its unit source held
* by leakage alone; at -20 C that leakage is too small for the operating
* point to converge (time step too small). 10 Gohm from every node to
* ground holds those nodes: 0.07 nA at the supply, under 0.01% of one
* unit's 0.8 uA.
.options rshunt=1e10

.save v(clk) v(q)
.tran 0.5p {t_stop} 0 1p
.csparam change = {t_change}

.control
run
let change_ns = change*1e9
echo "code_change_ns = $&change_ns"
set wr_singlescale
set wr_vecnames
wrdata settle_waves.txt v(clk) v(q)
echo run_end
.endc

.end
