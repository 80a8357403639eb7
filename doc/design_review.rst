.. ----------------------------------------------------------------------
.. design_review.rst   Findings against the plan and their coverage
.. ----------------------------------------------------------------------

==========================
kiebitz-rx design review
==========================

1 Findings of the first review
==============================

The plan was read by reviewers who had no part in it, with only the
specification, the plan and the locked limits. Each finding below holds a
failing case that they worked by hand. The table gives the fix that the
plan took and the test or run that would fail if the fault came back.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At ss with h0 = 90 mV and h1 = 30 mV the error threshold needs 84
       codes against a clamp of 63, so h1 runs away to its limit.
     - Serious
     - err_dac with a 7-bit magnitude and a reach of at least 260 mV, data
       codes saturated at 63, LMS frozen with a flag on saturation.
     - Own row err_reach on the reach bench (error DAC reach measured at
       code 127). Logic bench cases err_reach_top (trained at an error
       code of 121) and err_reach_beyond (saturation flag, codes frozen
       for 1,000 word clocks).
   * - R2
     - The bench clock was set from the pulse at the CTLE output, blind to
       the 20 to 40 ps of clock path, so the lane sampled off the eye.
     - Serious
     - The clock bench measures the path delay at each corner and the
       model subtracts it. The lane prints its own sampling instant.
     - Own row sampling_instant: the lane's instant within 3 ps of the
       model's choice at every corner.
   * - R3
     - The operating point charged the board coupling caps to the first
       bit, a 225 mV shift that outlived the run.
     - Serious
     - 10 nF a side, the driver at 0 V differential through the operating
       point and a 4 UI preamble, the same coupling in the model's pulse.
     - Own row pad_offset: the pads' mean differential offset over the
       compared window within 5 mV at every corner.
   * - R4
     - The model cancelled h1 exactly while the lane used code thresholds,
       so one code of error alone cost 20% of agreement.
     - Serious
     - The model reads its eyes at the lane's instant and against code
       times measured step.
     - tests/test_eye.py: a threshold one step off costs the margin to
       within 0.1 mV, both conditions in both orders.
   * - R5
     - A NAND SR latch, a separate mux and a D latch summed to 62 to 70 ps
       against a UI of 62.5 ps at ss.
     - Serious
     - SR latch switching in one gate on either edge, the mux merged into
       the decision latch, SLVT devices in the loop.
     - Loop bench (benches/loop.sp) and its slack row at every corner.
   * - R6
     - A unit current from a fixed reference left the ff reach at 70 to
       90 mV, below h1 plus 3 sigma of offset.
     - Minor
     - Unit current from a replica of the slicer input pair, step 2.5 mV
       at tt within 25%.
     - The model bench prints the step of each DAC kind at each corner.
       The dac and offset benches are not built yet.
   * - R7
     - An unforceable phase let a healthy slicer's search time out first,
       so STATUS named the wrong slicer.
     - Minor
     - A forced phase whose stream does not stay constant sets its own
       force flag.
     - Logic bench case force_out_of_reach: odd_lo at +200 mV while
       even_up is trimmed ends with the odd phase's force flag alone.
   * - R8
     - After an adaptation time-out TRAIN_CLOCKS still held a count below
       50,000, so the training row passed on unfinished codes.
     - Minor
     - The training figure is printed only for a bring-up that ends ready
       with no flag; otherwise the lane stage stops with an error.
     - tests/test_lane_script.py: a real failed bring-up prints its flags
       and no training figure, the model stage exits 0 and the lane stage
       stops with an error. TRAIN_CLOCKS reads 0 after every failure
       (tests/rtl/bring_up_cases.py).

2 Findings of the second review
===============================

A second reading of the plan, again without simulation, gave the cases
below. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A word read after a code change still holds bits that left the
       deserialiser before the change, and the LMS uses them. No bench
       holds that delay, so every row can pass.
     - Serious
     - After every code change, in calibration, force checks and LMS,
       words are discarded for the whole DAC, deserialiser and gearbox
       delay, and the cocotb model carries that delay from the lane.
     - Logic bench cases code_delay at tt, ss and ff in both epoch orders,
       with each corner's measured settling in the model, and the
       discard's first used word in tests/rtl/codes_cases.py.
   * - S2
     - Binary-weighted DACs with 4-fin unit cells step by 1 LSB with a
       sigma of 1.6 LSB at the major carry, so about a quarter fall.
     - Serious
     - Open. The case holds for the DACs as built (section 3).
     - The dac bench over the fixed mismatch seeds, not built yet.
   * - S3
     - The sequencer goes from calibration straight to adaptation while
       the far end is still quiet, so the LMS settles dLev and h1 near
       zero.
     - Serious
     - A wait state after calibration, left when software sets a
       data-live bit in CTRL, with its own time-out (LIVE_LIMIT), and
       convergence rejected with dLev below DLEV_MIN.
     - Logic bench cases late_far_end, quiet_far_end (data_live set on a
       quiet input) and no_far_end (live time-out).
   * - S4
     - A step 25% under 2.5 mV leaves the error DAC at 238 mV, short of
       the 256 mV that dLev + h1 + trim needs at ff.
     - Serious
     - The DAC step is held at 2.05 mV or more at every corner, so 127
       steps reach 260 mV.
     - Own row err_reach on the reach bench: at least 260 mV at every
       corner.

3 Results against the second review
====================================

S2 was checked on the DACs as built, which use binary-weighted 1-fin unit
sources. With a threshold offset of 30 mV/√fins on every unit device over
20 fixed seeds, the worst step of thr_dac from magnitude 31 to 32 was −16.1
codes at tt and −14.3 at ss, and the worst step of err_dac from 63 to 64
was −19.3 codes at tt (schematic, mismatch check of the DAC alone, DC
currents into integrating nodes held at 0.5 V). The units run at about
0.9 µA, in weak inversion, where the mismatch of the current is largest.
Larger binary units would need about 400 fins each, and segmenting only
the top bits still leaves about five codes of spread. The fix is a unary
array for the upper bits with a decoder, or degenerated unit sources, and
it stays open with the dac and offset benches that must show it.

S4 was fixed by holding the step at or above 2.05 mV. The smallest error
DAC step measured is 2.236 mV at ss, and the error DAC reaches 301.7 mV at
ss, 317.5 mV at tt and 320.7 mV at ff (model bench, DAC step bench at each
corner, schematic). The own row err_reach fails the run if the reach falls
below 260 mV at any corner. Behind the CTLE (lane note, section 2.1) the
step near zero lies below 2.05 mV for both DACs at tt and ff and for the
data DAC at ss, down to 1.867 mV, while the error reach stays at 280.8 mV
or more, because the error DAC is steeper above code 64 (make cases on
commit fca4a9f, schematic).

4 Findings of the review of the typical lane
============================================

The lane as first landed, every block on transistors and error-free at
tt, ss and ff, was read by two reviewers, one on the circuits and one on
the benches and measurement code. The table gives each finding, the part
that carries its fix and the run that would fail if the fault came back.
A finding whose part is not built yet names the run that will hold it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix and part
     - Test or run
   * - L1
     - Binary-weighted 1-fin DAC units in weak inversion: over 20 seeds the
       worst thr_dac step at the major carry was −16 codes at tt.
     - Serious
     - Unary upper segments of 16 units with the decoder inside each DAC,
       units of 4 fins over 250 kΩ, out of weak inversion. Part: thr_dac
       and err_dac.
     - The dac bench over 20 fixed seeds at ss, ff and ff_hot (dac_range,
       dac_monotonic), and the offset bench's threshold at trim ± h1 (own
       row trim_h1_error) at every corner.
   * - L2
     - Each DAC mirrors its own bias, about 38% sigma of gain per instance
       at tt.
     - Serious
     - One bias line for all five DACs, made in rx_bias from devices of 16
       fins or more; each DAC keeps its units, switches and decoupling.
       Part: rx_bias, thr_dac and err_dac.
     - The dac bench, whose seeds put delvtrand on the bias devices as
       well.
   * - L3
     - The DAC step follows temperature: 1.83 mV at ff and 105 °C, and the
       error DAC short of 260 mV there.
     - Serious
     - Unit current from a replica of the StrongARM input device at the
       CTLE output's common mode. Part: rx_bias. The steps lie within
       0 to +22 % of tt at the four locked corners (model bench).
     - The model bench at ff_hot with err_reach, and the dac bench at
       ff_hot (dac_range, dac_monotonic). ss at −20 °C runs in make
       crossed (results/crossed_corners.txt).
   * - L4
     - Kickback from the other phase's reset flips the odd −h1 slicer at
       ff at 10 mV of overdrive.
     - Serious
     - Neutralising devices on the StrongARM's input pair and a dummy error
       slicer on ck180. Part: strongarm and the dfe level.
     - The loop bench (benches/loop.py) at every corner, driven from the
       real second CTLE stage with the lane's ±h1 codes from the committed
       code table: loop_slack and the own row loop_wrong_decisions. It
       also prints the kick at the CTLE output (0.57 to 0.64 mV). At ff
       the bench stops in the operating point with the new DAC cells,
       which stands pending.
   * - L5
     - The DFE's select is never observed, since both slicers agree at the
       lane's small h1.
     - Serious
     - A select bench of its own (benches/select.sp): up slicers at +20
       codes, lo slicers at −20, a 0 mV slot after a strong one and after
       a strong zero on the other phase, each phase.
     - The own row dfe_select (select_errors at 0) at every corner, and
       the planted circuit fault tests/faults/select_swap.patch, which
       swaps the even phase's select and is caught by it.
   * - L6
     - CTLE peaking at ss rests on the passive pairing (9.6 dB with other
       passive directions).
     - Minor
     - Rs 500 Ω with Cs 180 fF and a 1.8 kΩ shunt across the outputs.
       Part: ctle_stage.
     - The own stretch row ctle_peaking_passives, the ctle bench at ss with
       rscale and cscale at 0.8 and 1.2 (11.28 dB at worst).
   * - L7
     - The DAC step bench held the slicer at 0.47 V while the CTLE output
       sits at 0.445 V at ss.
     - Minor
     - The DAC step and settle benches drive the slicer from the real
       rx_bias's vcm, and the model stage fails a run whose common mode
       lies more than 10 mV from the CTLE bench's. Every trip is found by
       a coarse sweep and then a fine one (DAC step, loop, dac and offset
       benches). Part: benches/dac_step.sp, benches/settle.sp and the
       block benches. The model stage now reads its trips and the settle
       bench behind the lane's own CTLE (lane note, section 2.1), so that
       check is gone.
     - The model bench at every corner (step_data_mv, err_reach_mv and the
       own row err_reach), with ff_hot among them.
   * - L8
     - Figures from decks that are not committed, and the lane script's
       glue untested.
     - Minor
     - The behavioural lane, with the logic's bring-up on its model, runs
       in make test. Figures of the logic and the model name their
       committed bench.
     - tests/test_lane_script.py (behavioural lane, about 25 s). The
       datasheet's older StrongARM and SR latch timings still come from
       decks that are not committed.
   * - L9
     - A DAC sign change settles in several ns, while one word was
       dropped after a change.
     - Serious
     - DISCARD word clocks dropped after every code change, reset value
       12. The model carries each corner's settling (settle bench) and
       the deserialiser's latency. Part: rx_codes, rx_lms,
       rx_offset_cal and the lane model.
     - Logic bench cases code_delay at tt, ss and ff in both epoch orders,
       and make code-delay on the whole lane at tt (results/code_delay.txt).

5 Findings of the review of the corners and the logic
=====================================================

The design after the corners work was read again by two reviewers, one on
the circuits and benches, one on the RTL, the model and the logic bench,
who also took the RTL through the stock flow's synthesis and floorplan.
The table gives each finding, the part that carries its fix and the run
that would fail if the fault came back. A finding whose fix is not built
yet names the pending row that holds it open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix and part
     - Test or run
   * - C1
     - The CTLE over-equalises at every corner (h1/h0 −0.33 at tt), and
       at ss an h2 of −30 mV leaves the sign-sign loop a 15-code dead
       band.
     - Serious
     - ctle_stage re-sized to Rs 350 Ω, Cs 120 fF and a 2.5 kΩ shunt, so
       the CTLE stops short of the first post-cursor and peaks by 11.0 dB
       at ss. Part: ctle_stage.
     - The model bench prints h0, h1, h2, the residual ISI and the
       loop's equilibrium width at every corner; own rows h1_ratio (at
       least 0 at tt, ff and ff_hot) and h1_ratio_ss (at least −0.1), and
       the locked ctle_peaking at ss. The stretch row
       ctle_peaking_passives misses (5.3 dB) and waits for the boost trim
       (pending ctle_boost_trim).
   * - C2
     - The error DAC's step grows above code 64, so h1 found on it does
       not carry over code for code to the data slicers.
     - Serious
     - Open. The logic's data-level code (dLev, an error-slicer code)
       settles above the bend at tt and ss: 68 and 67 in the logic
       bench's bring-ups, where the error codes of the LMS equilibrium
       lie between 25 and 52 (CI check of commit b446a1d), and 71 and 67
       in the model bench's training behind the CTLE, against 58 and 37
       at ff and ff_hot (make cases on commit fca4a9f, schematic). The
       model stage reads the error DAC at ±64 and ±127 only, behind the
       CTLE, and draws a straight line between them. Nine codes of each
       sign would add about 500 CPU s a model stage, about 65 CPU minutes
       over the CI's eight model stages (lane note, section 10.2). Part:
       benches/lane.py, benches/dac_trips.py and benches/ctle_trips.spice.
     - Own row h1_error_steps (at most 2.5 data steps) on the model bench
       at every corner. Pending model_dac_codes.
   * - C3
     - The shared DAC bias follows a replica current, not the
       StrongARM's gain, so the DAC step and the residual offset miss at
       ss −20 °C and at ff with the passives +20 %.
     - Serious
     - Open: a gm-referenced bias is not built.
     - make crossed (results/crossed_corners.txt). Pending crossed_offset
       and crossed_ss_cold_dac.
   * - C4
     - The dac bench's rows rest on DC currents, which miss falling steps
       that a transient trip search finds.
     - Serious
     - The dac bench takes every figure from transient trip searches of
       each seed's own slicer, in one deck a seed, at the two carries of
       each DAC and sign that DC currents near the decision level rank
       weakest, and at code 0 and both ends (DAC bench note, section 1).
       make dac-full searches every carry. The falls that the transient
       searches found at err_dac's low carries came from the threshold
       mismatch of its PMOS output switches near cut-off; the switches are
       now transmission gates with an NMOS of 1 fin per unit, which
       removed them (Threshold DACs and their bias, section 6.11). Seed
       1's carry from −112 to −111 still falls at ss by 2.60 mV after
       three recorded attempts. Part: err_dac, benches/dac.py,
       benches/dac_trips.py.
     - The dac bench at ss, ff and ff_hot (locked dac_range and
       dac_monotonic, own row err_nonmonotonic_steps, 1 / 0 / 0 falling
       carries on commit 48c6753: pending
       kiebitz_rx:spec:err_nonmonotonic_steps). A search of every carry
       also found data carries of seed 3 falling that the sign-off's
       guide does not rank (pending dac_every_carry).
   * - C5
     - trim_h1_error cancels a common gain error, and the model's DAC
       step comes from an ideal source behind 50 Ω while the lane drives
       the slicers from the CTLE.
     - Serious
     - trim_h1_error is referred to h1 in mV as the model's case sets it
       (offset bench, third attempt). The model stage reads its DAC trips
       behind the lane's own front end and CTLE with the lane's loads,
       each slicer through its own series source, in a data run and an
       error run (lane note, section 2.1). Part: benches/offset.py,
       benches/lane.py and benches/ctle_trips.spice.
     - Own row step_drive on the model bench at every corner (the model's
       data step within 5 % of the offset deck's), and the offset bench's
       own row trim_h1_error at every corner. trim_h1_error still misses
       at ff with 9.23 mV (signoff sim of the offset bench on the working
       tree that became commit fca4a9f, schematic): pending
       kiebitz_rx:spec:trim_h1_error.
   * - G1
     - The LMS path is 1.5 word clocks long at the slow corner (−1,065 ps
       of setup slack at floorplan).
     - Serious
     - rx_lms sums each word's error signs in an adder tree and registers
       the sum a word clock ahead of the update (logic note, section 7.7).
       The offset search counts its ones in an adder tree and acts on the
       word of the clock before, and the PRBS checker counts a registered
       mismatch word. At global routing the worst setup slack is 121.4 ps
       at the slow corner with the 5 % derate (flow bench, flow/flow.py,
       commit 6aa136e).
     - The flow bench's rows flow_setup and flow_hold at both corners,
       and the logic bench's 20 cases with the codes unchanged.
   * - G2
     - The model's code settling is too short for any code-delay case to
       fail.
     - Serious
     - Open.
     - Pending dac_settle_bench; the logic case with DISCARD one below
       the measured delay is not built.
   * - G3
     - The bring-up cases accept a biased h1, and a listed miss is
       matched by its case name.
     - Serious
     - Open. The re-sized CTLE narrows the loop's equilibrium to under one
       code at every corner (model bench), which removes the bias seen at
       ss.
     - Pending logic_bench_checks.
   * - G4
     - The word clock has no stable definition point, and its port is
       unconstrained.
     - Serious
     - rx_clock_buffer, a kept module whose one buffer carries the
       generated word clock, after the divider flop in rx_gearbox. The
       clk_word port is timed against clk2g, within one 2 GHz period of the
       edge it is divided from, and held's crossing into the word register
       is a two-cycle path each way.
     - The flow bench's row flow_unconstrained (0 endpoints), and the
       layout fault tests/faults/flow_input_delay.patch, which leaves the
       input stage's 12 capture flops unconstrained.

6 Findings of the review of the closed corners and the flow
===========================================================

The review of the closed corners and the flow covers the design after the
corners work and the logic's flow: the re-sized CTLE, the error DAC with
transmission-gate output switches, the DAC bench on transient trips, the
registered LMS sums and the stock asap7 flow to global routing in the
sign-off. Its figures come from committed notes, results and model cases,
and none of them is simulated. The table gives each finding, the part
that carries its fix and the run that would fail if the fault came back.
A finding whose fix is not built yet names the pending row that holds it
open.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix and part
     - Test or run
   * - D1
     - The model's DAC curve comes from a drive the lane never has. At ff
       the model case put the data step at 2.31 mV while the offset deck
       behind the real CTLE read 1.93 mV, so at h1 = 10 codes the lane's
       slicers sat near 19.3 mV against the model's 23.1 mV, and the
       lane's eye was read against the same model curve.
     - Serious
     - The model stage reads its DAC trips behind the lane's own front end
       and CTLE, each slicer through its own series source with the
       lane's loads, in a data run and an error run (lane note, section
       2.1), and the lane reads its eye against those thresholds. The
       offset deck's clock has clk_buf's edges (Offset bench, section 4).
       Part: benches/lane.py, benches/ctle_trips.spice, benches/settle.sp
       and benches/offset/offset_deck.spice.
     - Own row step_drive on the model bench at every corner, the model's
       data step within 5 % of the offset deck's: 1.27, 0.40, 2.05 and
       2.08 % at tt, ss, ff and ff_hot (make cases on commit fca4a9f,
       schematic).
   * - D2
     - The threshold DAC's monotonic row is stated over every code, but the
       sign-off searches only the two carries of each DAC kind and sign
       that a DC guide ranks weakest. A search of every carry at ss found
       seed 3's thr_dac falling from −2 to −1 by 1.22 mV and from +3 to +4
       by 1.68 mV, while a search's history moves a carry by up to 2.5 mV,
       so a fall of one step is not resolved.
     - Serious
     - Open. The slicer's memory is not traced to its cause, and no
       sign-off run reads every kind of thr_dac carry of both signs.
     - Pending dac_every_carry.
   * - D3
     - thr_dac keeps the PMOS output switches whose thresholds made
       err_dac's carries fall. Seed 2's odd_up steps 8.5 mV from −15 to
       −16 at tt, and its residual there reads 4.20 or 8.26 mV (limit 8)
       with the history of one decision.
     - Serious
     - Open. The output switches that repaired err_dac (Threshold DACs
       and their bias, section 6.11), sized in proportion to each
       source's weight, are not built into thr_dac.
     - Pending offset_cal_rounding and dac_every_carry.
   * - D4
     - The sign-off times the logic on global-route estimates, not on the
       routed block. Its flow bench stops at global routing, and the
       routed figures (164.2 ps of setup and 24.4 ps of hold slack, 0
       violations) come from one make flow run of commit 4690b6a.
     - Serious
     - Open. The flow bench does not route in the sign-off.
     - Pending flow_route.
   * - D5
     - The CTLE re-size moved the ISI from h1 into the tail, where no tap
       reaches it. The residual ISI beyond h1 went from 0.20, 0.33, 0.20
       and 0.22 of h0 to 0.36, 0.25, 0.51 and 0.54 at tt, ss, ff and
       ff_hot, and at tt h2 is now larger than h1.
     - Serious
     - Open. Both CTLE stages share one zero, and a low-frequency
       zero-pole pair for the tail is not built.
     - Pending residual_isi_tail.
