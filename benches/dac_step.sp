dac_step.sp   Trip point of the data and error slicers
* ----------------------------------------------------------------------
* dac_step.sp   Trip point of the data and error slicers
* ----------------------------------------------------------------------

* Codes and ramp length. These defaults sit ahead of the includes, so a
* .param line in header.spice or at the end of the deck overrides them.
.param thr_code  = 0
.param err_code  = 0
.param cycles    = 32

.include header.spice
.include cells.spice
.include levels.spice

* ----------------------------------------------------------------------
* Ramp
* ----------------------------------------------------------------------

* Each input ramps up and back down through the nominal threshold
* (code x 2.5 mV). The span leaves 30% of the threshold plus 6 mV spare,
* so a step 25% off still trips inside the sweep.
.param step_nom  = 2.5m
.param vcm_in    = 0.47
.param period    = 125p
.param edge      = 15p
.param t_start   = {4*period}
.param t_ramp    = {cycles*period}
.param t_stop    = {t_start+2*t_ramp}

.param thr_mid   = {thr_code*step_nom}
.param err_mid   = {err_code*step_nom}
.param thr_span  = {6m + 0.3*abs(thr_mid)}
.param err_span  = {6m + 0.3*abs(err_mid)}
.param thr_lo    = {thr_mid-thr_span}
.param thr_hi    = {thr_mid+thr_span}
.param err_lo    = {err_mid-err_span}
.param err_hi    = {err_mid+err_span}

.param thr_mag   = {abs(thr_code)}
.param err_mag   = {abs(err_code)}
.param thr_sign  = {thr_code < 0 ? 1 : 0}
.param err_sign  = {err_code < 0 ? 1 : 0}

.func bit(mag, k) {floor(mag/2**k) - 2*floor(mag/2**(k+1))}

* ----------------------------------------------------------------------
* Supply, clock and bias
* ----------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

vclock clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clk_src clk {50*rscale}
cclock clk 0 {cw_clock*wire_all*cscale}

* rx_bias stand-in, 10 uA into the lvt diode the DAC units mirror
iref vdd vbn_dac 10u
nref vbn_dac vbn_dac vss vss nmos_lvt nfin=4

* ----------------------------------------------------------------------
* Inputs, 50 ohm a side from the common mode
* ----------------------------------------------------------------------

vthr_p thr_p_src 0 pwl(0 {vcm_in+thr_lo/2} {t_start} {vcm_in+thr_lo/2}
+ {t_start+t_ramp} {vcm_in+thr_hi/2} {t_stop} {vcm_in+thr_lo/2})
vthr_n thr_n_src 0 pwl(0 {vcm_in-thr_lo/2} {t_start} {vcm_in-thr_lo/2}
+ {t_start+t_ramp} {vcm_in-thr_hi/2} {t_stop} {vcm_in-thr_lo/2})
rthr_p thr_p_src thr_p {50*rscale}
rthr_n thr_n_src thr_n {50*rscale}
cthr_p thr_p 0 {cw_slicer_in*wire_all*cscale}
cthr_n thr_n 0 {cw_slicer_in*wire_all*cscale}

verr_p err_p_src 0 pwl(0 {vcm_in+err_lo/2} {t_start} {vcm_in+err_lo/2}
+ {t_start+t_ramp} {vcm_in+err_hi/2} {t_stop} {vcm_in+err_lo/2})
verr_n err_n_src 0 pwl(0 {vcm_in-err_lo/2} {t_start} {vcm_in-err_lo/2}
+ {t_start+t_ramp} {vcm_in-err_hi/2} {t_stop} {vcm_in-err_lo/2})
rerr_p err_p_src err_p {50*rscale}
rerr_n err_n_src err_n {50*rscale}
cerr_p err_p 0 {cw_slicer_in*wire_all*cscale}
cerr_n err_n 0 {cw_slicer_in*wire_all*cscale}

* ----------------------------------------------------------------------
* Code bits
* ----------------------------------------------------------------------

vthr_s  thr_s  0 {thr_sign*vdd}
vthr_m5 thr_m5 0 {bit(thr_mag, 5)*vdd}
vthr_m4 thr_m4 0 {bit(thr_mag, 4)*vdd}
vthr_m3 thr_m3 0 {bit(thr_mag, 3)*vdd}
vthr_m2 thr_m2 0 {bit(thr_mag, 2)*vdd}
vthr_m1 thr_m1 0 {bit(thr_mag, 1)*vdd}
vthr_m0 thr_m0 0 {bit(thr_mag, 0)*vdd}

verr_s  err_s  0 {err_sign*vdd}
verr_m6 err_m6 0 {bit(err_mag, 6)*vdd}
verr_m5 err_m5 0 {bit(err_mag, 5)*vdd}
verr_m4 err_m4 0 {bit(err_mag, 4)*vdd}
verr_m3 err_m3 0 {bit(err_mag, 3)*vdd}
verr_m2 err_m2 0 {bit(err_mag, 2)*vdd}
verr_m1 err_m1 0 {bit(err_mag, 1)*vdd}
verr_m0 err_m0 0 {bit(err_mag, 0)*vdd}

* ----------------------------------------------------------------------
* Slicers and their loads
* ----------------------------------------------------------------------

xthr thr_p thr_n clk thr_s thr_m5 thr_m4 thr_m3 thr_m2 thr_m1 thr_m0
+ thr_q thr_qb vbn_dac vdd vss slicer
xerr err_p err_n clk err_s err_m6 err_m5 err_m4 err_m3 err_m2 err_m1 err_m0
+ err_q err_qb vbn_dac vdd vss err_slicer

* mux_latch data input stand-in
.subckt mux_input in vdd vss
nn out in vss vss nmos_slvt nfin=4
np out in vdd vdd pmos_slvt nfin=4
.ends mux_input

xload_thr_q  thr_q  vdd vss mux_input
xload_thr_qb thr_qb vdd vss mux_input
xload_err_q  err_q  vdd vss mux_input
xload_err_qb err_qb vdd vss mux_input
cthr_q  thr_q  0 {cw_decision*wire_loop*cscale}
cthr_qb thr_qb 0 {cw_decision*wire_loop*cscale}
cerr_q  err_q  0 {cw_decision*wire_all*cscale}
cerr_qb err_qb 0 {cw_decision*wire_all*cscale}

* ----------------------------------------------------------------------
* Run and trip points
* ----------------------------------------------------------------------

.tran 0.5p {t_stop}
.csparam t_clk   = {period}
.csparam t_begin = {t_start}
.csparam t_turn  = {t_start+t_ramp}
.csparam thr_v0  = {thr_lo}
.csparam thr_v1  = {thr_hi}
.csparam err_v0  = {err_lo}
.csparam err_v1  = {err_hi}

.control
run
let half = v(vdd)[0]/2
let t_edge0 = -1
meas tran t_edge0 when v(clk)=$&half rise=1
if t_edge0 < 0
  quit 1
end

* The trip is the mean of the two deciding inputs, up and down the ramp,
* which cancels the slicer's memory of its last decision. Each deciding
* input is read from the ramp at the last clock edge before q switches.
* A q that flips within two cycles of either end means no flip was seen.
let t_guard = t_begin + 2*t_clk
let t_late  = t_turn + 2*t_clk
let ramp_rate = 1/(t_turn - t_begin)

let t_up = -1
let t_down = -1
meas tran t_up when v(thr_q)=$&half rise=1 td=$&t_guard
meas tran t_down when v(thr_q)=$&half fall=1 td=$&t_late
if t_up > t_guard & t_up < t_turn - 2*t_clk & t_down > t_late & t_down < t_turn + t_turn - t_begin - 2*t_clk
  let e_up = t_edge0 + floor((t_up - t_edge0)/t_clk)*t_clk
  let e_down = t_edge0 + floor((t_down - t_edge0)/t_clk)*t_clk
  let v_up = thr_v0 + (thr_v1 - thr_v0)*(e_up - t_begin)*ramp_rate
  let v_down = thr_v1 - (thr_v1 - thr_v0)*(e_down - t_turn)*ramp_rate
  let trip_mv = 500*(v_up + v_down)
  echo "trip_mv = $&trip_mv"
end

let t_up = -1
let t_down = -1
meas tran t_up when v(err_q)=$&half rise=1 td=$&t_guard
meas tran t_down when v(err_q)=$&half fall=1 td=$&t_late
if t_up > t_guard & t_up < t_turn - 2*t_clk & t_down > t_late & t_down < t_turn + t_turn - t_begin - 2*t_clk
  let e_up = t_edge0 + floor((t_up - t_edge0)/t_clk)*t_clk
  let e_down = t_edge0 + floor((t_down - t_edge0)/t_clk)*t_clk
  let v_up = err_v0 + (err_v1 - err_v0)*(e_up - t_begin)*ramp_rate
  let v_down = err_v1 - (err_v1 - err_v0)*(e_down - t_turn)*ramp_rate
  let err_trip_mv = 500*(v_up + v_down)
  echo "err_trip_mv = $&err_trip_mv"
end
.endc

.end
