dac_step.sp   Trip points of the data and err_slicer DACs
* ----------------------------------------------------------------------
* dac_step.sp   Trip points of the data and error slicer DACs
* ----------------------------------------------------------------------
* The title line avoids the word error, because reset echoes it into the
* log and the run is then taken for a failed one.

* Codes. These defaults sit ahead of the includes, so a .param line in
* header.spice or at the end of the deck overrides them.
.param thr_code  = 0
.param err_code  = 0

.include header.spice
.include cells.spice
.include levels.spice

* ----------------------------------------------------------------------
* Sweeps
* ----------------------------------------------------------------------

* A coarse ramp up finds each trip between code x 0.8 mV - 40 mV and
* code x 5 mV + 40 mV (mirrored for a negative code). A fine ramp up and
* back down then covers one coarse increment and 6 mV on either side of
* it. The control block sets the fine windows and the sweep flag.
.param iref_bias     = 20u
.param period        = 125p
.param edge          = 15p
.param t_start       = {4*period}
.param coarse_cycles = 24
.param fine_cycles   = 20
.param fine_margin   = 6m
.param sweep         = 0
.param thr_fine_lo   = 0
.param thr_fine_hi   = 0
.param err_fine_lo   = 0
.param err_fine_hi   = 0

.param thr_wide_lo   = {thr_code >= 0 ? 0.8m*thr_code - 40m : 5m*thr_code - 40m}
.param thr_wide_hi   = {thr_code >= 0 ? 5m*thr_code + 40m : 0.8m*thr_code + 40m}
.param err_wide_lo   = {err_code >= 0 ? 0.8m*err_code - 40m : 5m*err_code - 40m}
.param err_wide_hi   = {err_code >= 0 ? 5m*err_code + 40m : 0.8m*err_code + 40m}

.param t_ramp        = {(sweep ? fine_cycles : coarse_cycles)*period}
.param t_stop        = {t_start + (sweep ? 2 : 1)*t_ramp}
.param thr_lo        = {sweep ? thr_fine_lo : thr_wide_lo}
.param thr_hi        = {sweep ? thr_fine_hi : thr_wide_hi}
.param err_lo        = {sweep ? err_fine_lo : err_wide_lo}
.param err_hi        = {sweep ? err_fine_hi : err_wide_hi}

.param thr_mag       = {abs(thr_code)}
.param err_mag       = {abs(err_code)}
.param thr_sign      = {thr_code < 0 ? 1 : 0}
.param err_sign      = {err_code < 0 ? 1 : 0}

.func bit(mag, k) {floor(mag/2**k) - 2*floor(mag/2**(k+1))}

* ----------------------------------------------------------------------
* Supply, clock and bias
* ----------------------------------------------------------------------

vdd vdd 0 {vdd}
vss vss 0 0

vclock clk_src 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clk_src clk {50*rscale}
cclock clk 0 {cw_clock*wire_all*cscale}

* The lane's own bias: vcm is the CTLE output's common mode, and vbn_dac
* is the shared DAC bias.
iref vdd iref {iref_bias}
xbias iref vbn_ctle vbn_dac vcm vdd vss rx_bias

* ----------------------------------------------------------------------
* Inputs, 50 ohm a side from vcm
* ----------------------------------------------------------------------

vthr_p thr_p_src vcm pwl(0 {thr_lo/2} {t_start} {thr_lo/2}
+ {t_start+t_ramp} {thr_hi/2} {t_start+2*t_ramp} {thr_lo/2})
vthr_n thr_n_src vcm pwl(0 {-thr_lo/2} {t_start} {-thr_lo/2}
+ {t_start+t_ramp} {-thr_hi/2} {t_start+2*t_ramp} {-thr_lo/2})
rthr_p thr_p_src thr_p {50*rscale}
rthr_n thr_n_src thr_n {50*rscale}
cthr_p thr_p 0 {cw_slicer_in*wire_all*cscale}
cthr_n thr_n 0 {cw_slicer_in*wire_all*cscale}

verr_p err_p_src vcm pwl(0 {err_lo/2} {t_start} {err_lo/2}
+ {t_start+t_ramp} {err_hi/2} {t_start+2*t_ramp} {err_lo/2})
verr_n err_n_src vcm pwl(0 {-err_lo/2} {t_start} {-err_lo/2}
+ {t_start+t_ramp} {-err_hi/2} {t_start+2*t_ramp} {-err_lo/2})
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
* Runs and trip points
* ----------------------------------------------------------------------

* An open DAC switch leaves the node between it and its unit source held
* by leakage alone; at -20 C that leakage is too small for the operating
* point to converge (time step too small). 10 Gohm from every node to
* ground holds those nodes: 0.07 nA at the supply, under 0.01% of one
* unit's 0.8 uA.
.options rshunt=1e10

.save v(clk) v(thr_q) v(err_q) v(vcm) v(vdd)
* A 1 ps step moved no trip by more than 0.7 mV against 0.5 ps at tt.
.tran 1p {t_stop}
.csparam t_clk     = {period}
.csparam t_begin   = {t_start}
.csparam coarse_n  = {coarse_cycles}
.csparam fine_n    = {fine_cycles}
.csparam margin    = {fine_margin}
.csparam thr_w0    = {thr_wide_lo}
.csparam thr_w1    = {thr_wide_hi}
.csparam err_w0    = {err_wide_lo}
.csparam err_w1    = {err_wide_hi}
.csparam vhalf     = {vdd/2}
.csparam t_trip    = {t_start + 2*period}
.csparam t_return  = {t_start + (fine_cycles + 2)*period}

.control
set noaskquit

* Each run stops as soon as nothing later is read: the coarse run once
* both q have risen after the guard, the fine run once both have fallen
* again on the way down. The time points up to the stop are those of a
* whole run, and whole runs at tt and ff gave the same trips. ngspice
* logs each stop as "Too many iterations without convergence" followed
* by "simulation interrupted", which is no failure.

* Coarse: each deciding input is read from the ramp at the last clock
* edge before q rises. A q that rises within two cycles of either end
* means no trip was seen.
stop when time > $&t_trip when v(thr_q) > $&vhalf when v(err_q) > $&vhalf
run
let half = v(vdd)[0]/2
let t_edge0 = -1
meas tran t_edge0 when v(clk)=$&half rise=1
if t_edge0 < 0
  echo "dac_step: the clock never rose"
  quit 1
end
let t_guard = t_begin + 2*t_clk
let t_end = t_begin + coarse_n*t_clk - 2*t_clk
let vcm_mv = 1000*v(vcm)[length(v(vcm))-1]

let t_up = -1
meas tran t_up when v(thr_q)=$&half rise=1 td=$&t_guard
if t_up < t_guard | t_up > t_end
  echo "dac_step: the data slicer does not trip in the coarse sweep"
  quit 1
end
let e_up = t_edge0 + floor((t_up - t_edge0)/t_clk)*t_clk
let thr_coarse = thr_w0 + (thr_w1 - thr_w0)*(e_up - t_begin)/(coarse_n*t_clk)
let thr_f0 = thr_coarse - (thr_w1 - thr_w0)/coarse_n - margin
let thr_f1 = thr_coarse + margin

let t_up = -1
meas tran t_up when v(err_q)=$&half rise=1 td=$&t_guard
if t_up < t_guard | t_up > t_end
  echo "dac_step: the err slicer does not trip in the coarse sweep"
  quit 1
end
let e_up = t_edge0 + floor((t_up - t_edge0)/t_clk)*t_clk
let err_coarse = err_w0 + (err_w1 - err_w0)*(e_up - t_begin)/(coarse_n*t_clk)
let err_f0 = err_coarse - (err_w1 - err_w0)/coarse_n - margin
let err_f1 = err_coarse + margin

let thr_coarse_mv = 1000*thr_coarse
let err_coarse_mv = 1000*err_coarse
echo "coarse_trip_mv = $&thr_coarse_mv"
echo "coarse_err_trip_mv = $&err_coarse_mv"
echo "vcm_mv = $&vcm_mv"

* Fine: the trip is the mean of the two deciding inputs, up and down the
* ramp, which cancels the slicer's memory of its last decision. A slicer
* whose trip falls outside its window (the coarse reading can be a whole
* increment off when the decision lags the ramp) has its window moved by
* half its width towards the trip and the sweep run again, at most three
* sweeps in all. Each run makes a new plot, so what one sweep hands to the
* next is kept in shell variables.
set thr_lo = "$&thr_f0"
set thr_hi = "$&thr_f1"
set err_lo = "$&err_f0"
set err_hi = "$&err_f1"
set thr_done = 0
set err_done = 0
set sweeps = 0
repeat 3
  if $thr_done = 0 | $err_done = 0
    let sweeps = $sweeps + 1
    set sweeps = "$&sweeps"
    alterparam thr_fine_lo = $thr_lo
    alterparam thr_fine_hi = $thr_hi
    alterparam err_fine_lo = $err_lo
    alterparam err_fine_hi = $err_hi
    alterparam sweep = 1
    reset
    delete all
    stop when time > $&t_return when v(thr_q) < $&vhalf when v(err_q) < $&vhalf
    run
    let half = v(vdd)[0]/2
    let t_edge0 = -1
    meas tran t_edge0 when v(clk)=$&half rise=1
    if t_edge0 < 0
      echo "dac_step: the clock never rose in the fine sweep"
      quit 1
    end
    let t_turn = t_begin + fine_n*t_clk
    let t_guard = t_begin + 2*t_clk
    let t_late = t_turn + 2*t_clk
    let t_last = t_turn + fine_n*t_clk - 2*t_clk
    let ramp_rate = 1/(fine_n*t_clk)

    * data slicer
    if $thr_done = 0
      let q_guard = -1
      let t_up = -1
      let t_down = -1
      meas tran q_guard find v(thr_q) at=$&t_guard
      meas tran t_up when v(thr_q)=$&half rise=1 td=$&t_guard
      meas tran t_down when v(thr_q)=$&half fall=1 td=$&t_late
      let move = 0
      if q_guard > half
        let move = -1
      else
        if t_up < t_guard | t_up > t_turn - 2*t_clk
          let move = 1
        else
          if t_down < 0 | t_down > t_last
            let move = -1
          else
            if t_down < t_late
              let move = 1
            end
          end
        end
      end
      let lo = $thr_lo
      let hi = $thr_hi
      if move = 0
        let e_up = t_edge0 + floor((t_up - t_edge0)/t_clk)*t_clk
        let e_down = t_edge0 + floor((t_down - t_edge0)/t_clk)*t_clk
        let v_up = lo + (hi - lo)*(e_up - t_begin)*ramp_rate
        let v_down = hi - (hi - lo)*(e_down - t_turn)*ramp_rate
        let trip = 500*(v_up + v_down)
        set thr_trip = "$&trip"
        set thr_done = 1
      else
        let shift = move*(hi - lo)/2
        let lo = lo + shift
        let hi = hi + shift
        set thr_lo = "$&lo"
        set thr_hi = "$&hi"
      end
    end

    * err slicer
    if $err_done = 0
      let q_guard = -1
      let t_up = -1
      let t_down = -1
      meas tran q_guard find v(err_q) at=$&t_guard
      meas tran t_up when v(err_q)=$&half rise=1 td=$&t_guard
      meas tran t_down when v(err_q)=$&half fall=1 td=$&t_late
      let move = 0
      if q_guard > half
        let move = -1
      else
        if t_up < t_guard | t_up > t_turn - 2*t_clk
          let move = 1
        else
          if t_down < 0 | t_down > t_last
            let move = -1
          else
            if t_down < t_late
              let move = 1
            end
          end
        end
      end
      let lo = $err_lo
      let hi = $err_hi
      if move = 0
        let e_up = t_edge0 + floor((t_up - t_edge0)/t_clk)*t_clk
        let e_down = t_edge0 + floor((t_down - t_edge0)/t_clk)*t_clk
        let v_up = lo + (hi - lo)*(e_up - t_begin)*ramp_rate
        let v_down = hi - (hi - lo)*(e_down - t_turn)*ramp_rate
        let trip = 500*(v_up + v_down)
        set err_trip = "$&trip"
        set err_done = 1
      else
        let shift = move*(hi - lo)/2
        let lo = lo + shift
        let hi = hi + shift
        set err_lo = "$&lo"
        set err_hi = "$&hi"
      end
    end
  end
end

if $thr_done = 0
  echo "dac_step: the data slicer does not trip both ways in three fine sweeps"
  quit 1
end
if $err_done = 0
  echo "dac_step: the err slicer does not trip both ways in three fine sweeps"
  quit 1
end
echo "fine_sweeps = $sweeps"
echo "trip_mv = $thr_trip"
echo "err_trip_mv = $err_trip"
quit 0
.endc

.end
