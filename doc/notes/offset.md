# Offset bench

## 1 Design

The offset bench (benches/offset.py) measures how far each slicer's threshold lies from zero before and after the logic trims it. It holds the whole calibration path on transistors: rx_term with a quiet far end (50 Ω a side returned to vcm), cal_short with cal high, the two ctle_stage cells, rx_bias fed with 20 µA, and the five slicers (StrongARM, DAC and SR latch each) on the CTLE output with its 3 fF wire. The front end is wired as in the frontend level. Each decision is loaded by a 4-fin gate pair and its decision wire. Because cal_short sits ahead of the CTLE, the CTLE's own offset reaches the slicers and is trimmed with theirs.

An ideal differential source in series between the CTLE output and each slicer's inputs moves that slicer's input without touching the others. A trip is the source voltage at which the decision turns, so it is the threshold input-referred at the CTLE output. Raw offset is the trip at code 0, and the residual is the trip at the trim.

Every transistor carries a threshold offset drawn by kiebitz/mismatch.py with σ = 30 mV/√fins. Each seed makes its own copies of ctle_stage (one per stage), rx_bias and cal_short, and a strongarm, a DAC and an sr_latch for each of the five slicers. rx_term holds no transistor. The seeds are 1 to 20, as in the dac bench.

## 2 Method

The five slicers are searched together in one deck per seed, one probe per clock cycle. The decision is read 45 ps after the clock's rising crossing and the next probe is applied at the same moment, so the DAC and the series sources have 80 ps before the next sampling instant. The deck runs with a 1 ps time step except in the quiet stretch of each cycle, from 40 ps after the read to 2.5 ps before the next rising clock edge starts, where the truncation error alone sets the step (section 5). ngspice is stopped after each cycle to read the decisions and alter the sources, and twice more to open and close the quiet stretch. Only the decisions are saved. The operating point of every run is found by source stepping alone, because direct Newton iteration fails on this deck and the dynamic gmin stepping that ngspice tries next took several times as long (section 4).

The runs of one seed are listed below. Each starts from its own operating point, so a code whose sign differs from the last run's never waits for the DAC's bias to settle.

| Run | Codes | What is found | Where |
|---|---|---|---|
| raw | 0 | trip at code 0; its first probe, at zero input, gives the decision at code 0 | transistors |
| table | search in code, one code every second cycle | the two neighbouring codes between which the decision at zero input turns | transistors |
| logic | | trim of each slicer | rx_offset_cal RTL in Icarus under cocotb |
| trim | trims | residual | transistors |
| plus, minus | trim + h1, trim − h1, saturated as the code logic does | threshold error at the lane's h1 | transistors |

A trip search starts at its guess, steps away from its first decision with a step that doubles until the decision turns, and then halves the bracket until it is 0.5 mV wide. The trip is the middle of the last bracket, so it is known to ±0.25 mV, which is below the slicer's own memory (section 4). The starting steps and guesses are listed below. The local step of a slicer is its raw trip divided by the magnitude of the last code before its turn plus one half, or 2.5 mV when that code is 0 or 1. The pooled step is the sum of the raw trips' magnitudes over every slicer and seed of the run, divided by the sum over the same slicers of the magnitude of the last code before the turn plus one half. Slicers whose last code before the turn is 0 or 1 are left out of both sums.

| Search | Guess | First step |
|---|---|---|
| raw | 0 | 16 mV |
| trim | raw trip + trim × local step | 1 mV |
| plus, minus | residual + (code − trim) × pooled step | 2 mV |

A trip beyond ±400 mV or a search that does not finish in 40 probes fails the bench.

The table run holds every slicer on the sign of the codes that move its threshold towards zero (ones raise the code) and never probes code 0. It starts at the magnitude nearest the raw trip divided by 2.5 mV, at least 1. From there the code steps outward while the decision matches code 0's, or inward while it does not, by 1, 2, 4 and so on, and the bracket is then halved until the two codes of the turn are neighbours. A code is held for one cycle before its decision is read, because a code change can turn the very next decision (section 4). A code search ends after 24 probes, or at the range end when the decision never turns.

The logic's table of a slicer holds the decisions of every code probed, the decision at code 0 from the raw run, and an extension over the rest of the search's side. The extension takes the decision at zero input as monotonic in the code outside the probed codes: a code nearer zero than the turn decides as code 0 does, and a code beyond it decides otherwise. Every probed code is checked against this rule, and a probe that breaks it fails the bench. Codes of the other sign are not in the table, and a request for one stops the bench. With no noise, the logic asks for the codes from 0 to the turn and then dithers on the two codes of the turn, which are always measured. The bench prints how many of the codes the logic visited were extended.

rx_offset_cal runs once per seed over all five slicers, with cal_limit at 4096 and settled held high. In every word the slicer under trim returns its table's decision at the code it holds on all 16 bits, and the forced phase returns force_ones. After a time-out the search stops, as it does in the lane, so the slicers after it keep code 0.

The figures are the worst magnitudes over slicers and seeds, as listed below. Comment lines after them name the seed and slicer of each worst case, the logic's flags, the mean cycles of each run, the extended codes and the CPU time. The line of the worst residual also names the two codes of the table's turn. Where the trim is one of them, the other decides the other way at zero input, so the DAC's step between them is at least the residual. The line of the worst trim ± h1 error names the code, its trip, the residual and the model's h1 it is compared with, and notes when the trim and the code have opposite signs and so use different banks of the DAC.

| Figure | Content |
|---|---|
| raw_mv | trip at code 0 |
| residual_mv | trip at the trim |
| trim_h1_error_mv | trip at trim ± h1 less the intended threshold, which is the trip at the trim ± h1 in mV |
| h1_thr_mv, h1_err_mv | h1 in mV as the model sets it on thr_dac and err_dac |
| thr_step_mv, err_step_mv | mean step of thr_dac and err_dac, from the trips at trim + h1 and trim − h1 of every slicer and seed |

The h1 code is read from tests/cases/lane_codes.json at run time. h1 in mV is the model's threshold at that code less its threshold at code 0, both read from the DAC curve of the corner's committed model case (tests/cases/lane_CORNER.json, data_dac_trips_v and err_dac_trips_v, through kiebitz.lanemodel.Case). The four data slicers are held to the data DAC's h1 and the error slicer to the error DAC's, because the model sets each slicer's threshold from the curve of its own DAC kind. The intended threshold at trim ± h1 is the trip at the trim plus or minus that h1, so the residual at the trim is not part of this error. What remains is the DAC's own error over the codes from the trim to trim ± h1 against the model's curve. With h1 at 0 the plus and minus runs are skipped and the error is 0.

## 3 Results

The figures below come from the schematic netlists of the cells as they stood at 09:48 on the day of the runs (copied from the xschem netlists, while thr_dac, err_dac, rx_bias, strongarm and ctle_stage were still being redesigned) over seeds 1 to 20. Each was made by `signoff sim` of the offset bench (`python3 benches/offset.py`) at its corner. h1, read from the lane's code file at the time of each run, was −18 codes at tt and −9 at ss. No calibration timed out at either corner. An earlier tt run of the same bench and cells with h1 at −2 gave the same raw and residual figures and 8.19 mV of trim ± h1 error.

| Figure | tt | ss | Limit |
|---|---|---|---|
| raw_mv | 35.75 (seed 1, even_lo) | 33.75 (seed 19, odd_lo) | printed |
| residual_mv | 7.77 (seed 2, odd_up, trim −15) | 7.31 (seed 14, err, trim 16) | at most 8 |
| trim_h1_error_mv | 15.80 (seed 3, odd_up, code 15) | 9.26 (seed 2, odd_up, code −24) | at most 8 (own row) |
| trim ± h1 errors over 8 mV | 22 of 200 | 4 of 200 | |
| thr_step_mv, err_step_mv | 1.77, 1.78 | 2.03, 2.06 | |
| cycles a seed (raw, table, trim, plus, minus) | 42.1 (8.8, 10.6, 5.1, 8.7, 8.9) | 37.6 (8.8, 9.0, 5.9, 6.7, 7.2) | |
| codes the logic visited, extended from the turn | 462 of 892 | 435 of 828 | |
| CPU time (s) | 2251 | 1930 | 300, at most 480 |

The figures of seeds 1 to 4 with later cells are listed below. They come from `signoff sim` of the offset bench (`python3 benches/offset.py --seeds 1-4`) at ff and tt, schematic, with the two-bank DAC cells, whose unit switches were 1 fin for up to 32 fins of units. h1 was −11 codes at ff and −18 at tt.

| Figure | ff | tt | Limit |
|---|---|---|---|
| raw_mv | 38.25 (seed 1, even_lo) | 35.75 (seed 1, even_lo) | printed |
| residual_mv | 8.27 (seed 2, odd_up, trim −15, turn −15 to −16) | 7.77 (seed 2, odd_up, trim −15, turn −15 to −16) | at most 8 |
| trim_h1_error_mv | 9.76 (seed 1, even_up, code −20) | 12.66 (seed 3, odd_up, code 15) | at most 8 (own row) |
| thr_step_mv, err_step_mv | 1.88, 1.85 | 1.95, 1.92 | |
| CPU time (s) | 463.1, and 517.9 in a rerun at a load average near 6 | 458.0 | at most 480 |

With the steering DAC cells (every unit always conducting, switches of 1 fin per 4 units; see the DAC note) the same bench on seeds 1 to 4 gives the figures below (`signoff sim` of the offset bench at tt and ff, schematic, h1 of −19 codes at tt and −11 at ff from the code table that make cases wrote for those cells).

| Figure | ff | tt | Limit |
|---|---|---|---|
| raw_mv | 38.25 | 35.75 | printed |
| residual_mv | 4.34 | 4.20 | at most 8 |
| trim_h1_error_mv | 8.98 | 9.69 | at most 8 (own row) |
| thr_step_mv, err_step_mv | 1.86, 1.83 | 1.87, 1.85 | |

The residual fell to about two steps, because the step at the trim's turn no longer depends on the mismatch of a 1-fin switch. The threshold at trim ± h1 still misses its row by up to 1.7 mV.

From the runs below on, the threshold at trim ± h1 is referred to the model's h1 in mV (section 2), every operating point is found by source stepping and the searches at trim ± h1 start from the pooled step. The table lists seeds 1 to 4 of the steering DAC cells beside the same bench before these changes, with h1 of −19, −13, −11 and −5 codes (schematic). The runs are `signoff sim` of the offset bench at tt and `python3 benches/offset.py --corner CORNER --seeds 1-4` at the other corners. The machine was shared with other work, at a load average near 10 for the tt run before the changes and 15 to 21 for the others, which inflates CPU time. Each pair at ss and ff_hot ran at the same time.

| Figure | tt | ss | ff | ff_hot | Limit |
|---|---|---|---|---|---|
| raw_mv | 35.75 (seed 1, even_lo) | 32.75 (seed 1, even_lo) | 38.25 (seed 1, even_lo) | 36.25 (seed 3, even_up) | printed |
| residual_mv | 4.20 (seed 4, odd_lo, trim −7) | 4.19 (seed 2, odd_up, trim −15) | 4.34 (seed 1, even_up, trim −9) | 3.00 (seed 3, err, trim 2) | at most 8 |
| trim_h1_error_mv | 9.83 (seed 1, even_up, code 10) | 7.78 (seed 1, err, code −17) | 9.71 (seed 1, even_up, code −20) | 5.03 (seed 4, err, code 6) | at most 8 (own row) |
| h1_thr_mv, h1_err_mv | −40.77, −40.10 | −28.75, −29.32 | −25.42, −24.18 | −13.12, −13.16 | |
| thr_step_mv, err_step_mv | 1.87, 1.86 | 1.99, 1.98 | 1.86, 1.85 | 2.38, 2.33 | |
| cycles a seed | 39.0 | 37.5 | 37.0 | 34.5 | |
| CPU time (s) | 531.8 | 522.4 | 523.6 | 467.5 | 300 |
| CPU time before (s) | 739.8 | 655.5 | 746.0 | 572.3 | |
| cycles a seed before | 44.0 | 41.0 | 41.0 | 34.5 | |
| trim_h1_error_mv before, against the mean step | 9.69 | 10.78 | 8.98 | 5.70 | |

The raw and residual figures equal those before the changes at every corner. Against the runs before the changes, every raw trip lies within 0.5 mV. Six of the 80 trims moved by one code (two each at tt, ss and ff), all on slicers trimmed within two codes of zero. On the other slicers the trips at the trims lie within 1.5 mV and those at trim ± h1 within 1.6 mV of the earlier ones, which is the slicer's memory (section 4).

The attempts on the row trim_h1_error are listed below.

1. Two-bank DAC cells, against (code − trim) times the run's mean step: 12.66 mV at tt and 9.76 mV at ff.
2. Steering DAC cells, the same reference: 9.69, 10.78, 8.98 and 5.70 mV at tt, ss, ff and ff_hot (runs before the changes in the table above).
3. Steering DAC cells, against the model's h1 in mV: 9.83, 7.78, 9.71 and 5.03 mV at tt, ss, ff and ff_hot (the table above). On average the data slicers' thresholds at trim ± h1 lie 5.27, 2.84, 4.91 and 1.24 mV nearer the trim than the model's h1 puts them. At tt and ff that is the model case's step against the offset deck's (2.16 against 1.87 mV a code at tt, 2.31 against 1.86 mV at ff) over the 19 and 11 codes of h1. The DAC's own step error adds up to 4.6 mV to it.

On the re-sized CTLE and the model cases written again for it, the lane's h1 is 1, 0, 10 and 8 codes at tt, ss, ff and ff_hot, and the same definition gives 5.32, 0.00, 10.65 and 5.46 mV (sign-off run of a clean clone of commit 08fbc25, seeds 1 to 4, schematic), with a raw offset of 34.75, 33.25, 36.75 and 39.75 mV and a residual of 4.81, 3.68, 5.90 and 4.03 mV. At ss h1 is 0 codes, so trim ± h1 is the trim and the figure is 0 by its definition. At ff the model case puts h1 at 23.1 mV over its 10 codes, while the offset deck's mean step is 1.93 mV a code there.

The row is still missed at ff after the third attempt, so it stays pending with that figure. Its systematic part came from the model case, whose DAC trips were read from an ideal source and not behind the CTLE, as finding C5 of the design review describes. The model bench now reads them behind the lane's own CTLE (Lane integration, section 2.1), and its own row step_drive holds its data step within 5 % of this deck's. At ff the row is still missed, at 9.23 mV (section 4, the note on the clock's edges).

## 4 Design notes

**Two clock phases made the searches interfere.** With ck0 and ck180 from clk_buf, as in the lane, each phase's decisions kick the CTLE output shortly before the other phase samples. Decisions a few millivolts from a trip then followed the other phase's recent decisions rather than their own input, the even and odd slicers in opposite directions, so a trip depended on the path of the other searches. This was seen at tt on seed 1 in a variant of this deck with clk_buf, which is not committed, so no figure is given for it. All five slicers now share one ideal 8 GHz clock with 15 ps edges behind 20 Ω, carrying the wire load of both clock nets (see the note on the clock's edges below). Every probe then sees the same kick from the other slicers. The lane's calibration forces the other phase to ones for an up slicer and to zeros for a lo slicer, which matches the previous bit under which that slicer is chosen. This bench does not reproduce that kick, which belongs to the loop bench and the lane.

**A 2 ps time step changed decisions.** In the same uncommitted variant, decisions near a trip differed between 1 ps and 2 ps steps, and at 4 ps the run stopped with a time step too small at a clock edge. The deck runs at 1 ps.

**The same code measured twice differs by up to 0.9 mV.** Where the logic trimmed a slicer to code 0, the raw and trim searches measure the same code along different paths. They agree within 0.875 mV at tt over 11 such slicers and within 0.625 mV at ss over 9. The slicer keeps some memory of its previous probes, so a trip is known to about ±0.5 mV. Two runs that differed only in how the operating point was found put the same code 1.5 mV apart (tt, seed 2, odd_up, code −16, the runs of section 3).

**A noiseless dither always rounds to the upper code.** With no noise the decisions alternate exactly between the two codes around the turn, so rx_offset_cal's rounded mean lands at a half code and rounds up. The residual can then reach a whole step rather than half of one, and more where a step is large.

**The residual is the DAC's step at the turn.** At ff the worst residual, 8.27 mV, belongs to seed 2's odd_up, trimmed to −15. Its table turns between −15 (decision 0 at zero input) and −16 (decision 1), and the logic dithered on exactly these two codes. Static trip searches of that seed, each from the operating point of its code (scratch scripts built from the bench's functions, ff, schematic), put the threshold at 9.75, 7.75 and −0.75 mV at codes −14, −15 and −16. The table is therefore right, and the step from −15 to −16 is 8.5 mV, 4.5 mean steps. The rounded mean of the dither picks −15, the worse code, where the bench's 8.27 mV and the static 7.75 mV agree within the slicer's memory. The suspects in the bench were checked on the same runs. A replay of that seed's table run, each slicer's codes in the same order with each last code then held for 12 more cycles, gave the decisions of the table on every cycle, and a jump from −14 to −16 held for 22 cycles decided 1 on each of them. On seeds 1 and 2 at ff, all 45 measured table entries within 11 codes of the trims agree with the sign of the static trip at their code. On seeds 3 and 4, 22 of the 23 entries within one code of the trims agree, and the other (seed 3, odd_lo, code −5) has a static trip of −0.25 mV, inside the slicer's memory. The settling cycle, the other slicers' searches and the extended table entries are not the cause. The same slicer sets the worst residual at tt (7.77 mV, trim −15, turn −15 to −16).

**Unit switch mismatch sets the data DAC's steps.** Static trips at every code from trim − 11 to trim + 11 were read on the eight data slicers of seeds 1 and 2 at ff (same scripts, schematic). The 176 steps have a mean of 1.86 mV and a standard deviation of 1.77 mV. They range from −5.6 mV (seed 1, even_up, −15 to −16) to 9.9 mV (seed 2, odd_lo, −7 to −8), and 41 are at most 0.5 mV while 21 are at least twice the mean. In seed 1's even_up the least significant unit of the injp bank adds at most 0.9 mV, while every change from that unit to the two-unit bit (codes −1 to −2, −5 to −6 and so on) adds 3.9 to 4.9 mV. In the cells of these runs every unit of thr_dac sits behind a series PMOS switch of 1 fin (2 fins for a 16-unit segment) whose source is the StrongARM's integrating node. That node falls during evaluation, so the switch's own threshold sets how long its unit draws current. The draws of these instances follow the steps: the switch of seed 2's odd_up first segment (the injp bank, used by negative codes) carries −39.1 mV and its step into the segment is 9.4 mV, while the same switch of seed 1's even_up carries +29.9 mV and its step is −5.6 mV. With the threshold mismatch of every PMOS in the DAC copies set to zero and the rest of each seed unchanged, these two steps became 2.5 mV and 2.0 mV. Steps below zero also weaken the table's extension, which takes the decision at zero input as monotonic between the measured codes. Where a threshold crosses zero more than once on the way from code 0, the logic's walk in the lane stops at the first crossing while the bench's table may hold a later one. On seeds 1 and 2 at ff none of the 76 swept codes between code 0 and a turn has a static trip of the turned sign, and 14 such codes lay outside the sweep. The residual limit is therefore missed through the DAC's differential nonlinearity at the turn, with the dither's rounding choosing the worse code, and not through the bench. The cure belongs to the DAC cells: a switch that never limits its unit while the integrating node falls, for example one placed in the unit's source leg with a full gate drive, or switch fins in proportion to the unit's weight.

**The trim ± h1 error has three parts.** Against (code − trim) times the mean step, as in the first two attempts (section 3), it is the residual at the trim, plus the DAC's step error over the codes from the trim to trim ± h1, plus a change of bank when the two codes have opposite signs. The worst case at ff (seed 1, even_up, trim −9, code −20) is 9.76 mV, made of a residual of 2.84 mV and a step error of 6.93 mV without a change of sign. Its span includes the step from −15 to −16 of −5.6 mV, which stands for 7.5 mV of the error against the mean step. The worst case at tt (seed 3, odd_up, trim −3, code 15) is 12.66 mV, a residual of 3.00 mV and a step error of 9.66 mV across the sign change. Static trips of that slicer at tt (same scripts, schematic) are 3.75, 8.45, 11.35, 24.75, 33.15 and 47.95 mV at codes −3, 0, 1, 7, 8 and 15. The change of bank from 0 to 1 takes 2.9 mV, about 1 mV over the mean step of 1.95 mV, and the carry from 7 to 8 of the injn bank takes 8.4 mV, 6.5 mV over it. The largest part of both errors is the step at a carry, as in the residual.

**The offset bench's step is smaller than the DAC step bench's because of the drive and the clock.** With the mismatch draws set to zero, the offset deck at ff gives (trip(16) − trip(−16))/32 = 1.86 mV against 2.40 mV from the DAC step deck of the model bench at ff. Both decks hold the slicer inputs at the same common mode (482 mV at the CTLE output, 480 mV at rx_bias's vcm). The DAC step deck's clock (15 ps edges behind 50 Ω) raised the offset deck's step to 2.04 mV. Driving the slicers from vcm through 50 Ω a side in place of the second CTLE stage raised it to 2.11 mV, and both changes together to 2.34 mV. The codes and the mismatch therefore play no part in the difference, and the two changes leave 0.06 mV of it unexplained. The lane drives its slicers from the CTLE, as the offset deck does. The model stage now reads its trips behind the CTLE as well (Lane integration, section 2.1), and the offset deck's clock has the edges of clk_buf (next note).

**The clock's edges were faster than the lane's.** The deck's clock had 10 ps edges, which its comment called clk_buf-like, and its data step on nominal cells read 1.758 mV at tt and 1.797 mV at ff (scratch runs, schematic). The model stage's trips behind the CTLE give 1.867 mV at both corners (Lane integration, section 2.1), 6.2 % and 3.9 % above, beyond the 5 % of the own row step_drive at tt. At the slicers the clock's 20 to 80 % rise is 6.1 ps with 10 ps edges behind 20 Ω, 9.1 ps with 15 ps edges and 8.8 ps from clk_buf's ck0, whose fall takes 7.7 ps (scratch transients, tt, schematic). A faster edge gives a smaller step. The model stage's data run read ±16 at 29.125 / −28.125 mV with 10 ps edges, and at 29.875 / −29.875 mV with 15 ps edges and with clk_buf itself driving the clock (scratch runs, tt, schematic). The clock now has 15 ps edges, and its first rising crossing lies at 37.5 ps. The deck's data step on nominal cells then reads 1.844, 1.977, 1.906 and 2.258 mV at tt, ss, ff and ff_hot (model bench, `make cases` on commit fca4a9f, schematic). Every figure of this bench in the sign-off changes with the clock, and the next CI check gives them at every corner. At ff, `signoff sim` of the offset bench on the working tree that became commit fca4a9f (seeds 1 to 4, schematic) gave a residual of 4.98 mV and a trim ± h1 error of 9.23 mV (at most 8, against 10.65 mV in the CI check of commit d646547), with the seeds' mean data step at trim ± h1 of 2.03 mV against the model's 1.867 mV.

**Source stepping failed on one trim run.** In the CI check of commit 45eafb4 the trim run of seed 1 at tt found no operating point: source stepping failed, and the transient's own operating point then stopped with a time step too small at node ck, so the bench printed nothing at tt. The same deck converged with ngspice's own order of methods (direct Newton, then dynamic gmin stepping) and gave trips within 4.4 mV of zero, as a trim run should (scratch copy of the failed run, schematic). The deck with the 10 ps clock failed the same way, so the edge did not cause it; the trims that the new clock gave led to a point that source stepping cannot reach. A run whose log shows that source stepping failed is now run once more without it, under the run's name with _gmin added, and the bench prints a line saying so. A second failure still stops the bench.

**The first DAC cells fail both rows.** At tt the walk of even_up reached code +63 at seed 6 (raw −50.25 mV) and code −63 at seed 9 (raw 34.25 mV) without its decision turning, so the DAC's reach on those instances falls short of their offsets. Outside the time-outs the largest residual at tt is 10.88 mV at seed 8's odd_lo, whose step from code 11 to 12 exceeds 10.9 mV. Nine codes from the trim at ss, a third of the thresholds miss ±h1 times the mean step by more than 8 mV. These are the effects of findings L1 and L2 of the design review (binary units in weak inversion, one bias mirror per DAC).

**A code change can turn the next decision.** The first version of this bench walked each code one step a cycle and read every decision in the first cycle after the change. At tt on seed 1 (the cells of section 3, schematic, scratch decks built from the bench's own functions and not committed), that walk of even_up turned at code −8. Held at −8 or at −9 from its own operating point, the same slicer decides 0 on each of 12 cycles, and its turn lies between −9 and −10. Switched from −7 to −8, a carry over four bits, it decided 1 in the first cycle and 0 in every later one. A schedule of jumps of 1 to 6 codes onto and off the turn codes of all five slicers of that seed gave the settled decision from the first cycle on, so the glitch belongs to the carry and to a threshold within about a millivolt of zero. The table run holds each code for one cycle before reading it. On seeds 1 and 2 at tt its tables equal those read without the extra cycle.

**An input change settles within the slicer's memory.** The raw search of seeds 1 and 2 at tt was repeated with one extra cycle after every probe. Nine of the ten trips were within 0.5 mV of those read every cycle, and the tenth (seed 1, odd_lo) moved by 1.0 mV. The trip searches therefore read every cycle.

**KLU stalled a run.** With `option klu` the raw search of seed 1 at tt gave the same trips as Sparse and took about a tenth less CPU time, but the table run of seed 2 at tt advanced by steps of femtoseconds from its start and had reached 13 ps after 12 minutes. The same deck with Sparse ran to its end in under a minute. The bench keeps Sparse.

**A longer time step moves trips and stops at ff.** The raw search of seed 1 was run at several maximum steps (scratch copies of the bench's raw deck, schematic). Its trips, in mV for even_up, even_lo, odd_up, odd_lo and err, are listed below.

| Step | tt | ff |
|---|---|---|
| 0.5 ps | 19.25, 35.75, −22.25, 7.25, 11.75 | 21.25, 38.25, −19.75, 7.75, 13.75 |
| 1 ps | 19.25, 35.75, −22.25, 7.25, 11.75 | 20.75, 38.25, −19.75, 8.25, 13.75 |
| 2 ps | 19.75, 35.25, −22.25, 7.25, 11.75 | time step too small at 176 ps (node ck) |
| 1.5 ps | not run | time step too small at 298 ps (node ck) |
| 2 ps, trtol = 1 | 18.75, 36.25, −22.25, 7.25, 11.75 | 21.25, 36.75, −19.75, 8.25, 13.75 |
| 1.5 ps, trtol = 1 | 18.75, 35.75, −22.25, 7.25, 11.75 | 21.75, 36.25, −19.75, 8.25, 13.75 |

The 1 ps step lies within one bracket (0.5 mV) of 0.5 ps at both corners. Every longer step either stops at ff or moves a trip by 1.5 to 2 mV there. The stop loop is not the cause, because one plain transient at 2 ps with the inputs of the first probe stops the same way at 51 ps. The whole bench at 2 ps, with the code search started at the model case's step, took 349 CPU seconds at tt against 530 s for the same bench at 1 ps, at a load average of 16 to 20. Against the same bench at 1 ps it moved three of the 20 trims by one code and raised the worst residual from 3.50 to 8.26 mV, and a second run at 2 ps with the usual start gave 8.26 mV as well (see the next note). The deck stays at 1 ps.

**A trim can move by one code with the search's history.** Seed 2's odd_up at tt has a step of 8.5 mV from code −15 to −16, as with the two-bank cells. The trip at −16 was −0.29 mV in the run of the steering cells and 1.21 mV in the run with source stepping, both at 1 ps along the same search, so the decision at zero input at −16 follows the slicer's recent decisions. When the table run reaches −16 from −14, it decides like code 0, the turn lies between −16 and −17 and the trim is −16. When the table run reaches −16 from −17, as it did with a start taken from the model case's DAC step (2.16 mV at tt) and in the 2 ps run, the trim is −15 and the residual is 8.26 mV. The worst residual at tt is therefore 4.20 or 8.26 mV, depending on the history of one decision. A start at the model case's step would have saved 4 cycles a seed at tt, but it moved four of the 20 trims by one code, so the code search keeps its start at 2.5 mV a code. In the lane, noise and the logic's walk from code 0 decide which code is kept. The noiseless dither's rounding to the upper code (earlier note) makes the larger side the likely one.

**The operating point took a third of a raw run.** In the raw run of seed 1 at tt (`rusage all` added to a copy, schematic), direct Newton iteration failed and dynamic gmin stepping took 1766 iterations, 13.8 of the run's 42.2 CPU seconds. The operating point of the table run took 781 iterations. Source stepping alone took 222 and 245 iterations on the same decks, about 2 CPU seconds each. Its node voltages agree with those of gmin stepping within 0.3 mV (vbn_dac), except for one SR latch whose state at the start is free and is set by the first decision. A .nodeset of the same run's solution converged in 5 iterations, but with the codes of another run gmin stepping started again, because the DAC's nodes follow the code, so no .nodeset is used.

**The stop loop costs nothing that can be measured.** The same raw deck run as one transient without stops took 24.2 ms a time point (1318 points), against 23.4 ms with a stop every cycle (1207 points). The time goes into the device models. Matrix load takes 85% of the analysis time, the deck holds 1649 equations and about 600 BSIM-CMG devices (416 of them in the five DACs), and every time point takes about 3 Newton iterations at the 1 ps step.

**CPU time is still over the budget.** On seeds 1 to 4 the bench takes 467 to 532 CPU seconds a corner with source stepping and the pooled step, against 572 to 746 s before those changes (runs of section 3, load average 10 to 21). The sign-off budget is 300 s. A seed runs about 38 cycles and five operating points, and a cycle costs about 3.4 CPU seconds at that load, operating points included. Each probe gives one decision a slicer, and the five runs need about 33 probes a seed at 0.5 mV. A 2 ps step and a start of the code search at the model's step would bring the bench near 300 s, but each changes figures beyond the search's resolution (earlier notes). Running trim, plus and minus at once on three instances of each seed's slicers was weighed from the counts and not taken: the deck holds 486 transistors with one set of slicers and 1416 with three, so about 7 cycles at 2.9 times the cost would replace 16 cycles and two operating points. Reading the StrongARM outputs (outp, outn) before regeneration as an analog value, so that two probes place a search near its trip, is the remaining way to fewer probes. `--seeds 1-4` runs seeds 1 to 4, and the full 20 seeds stay the default of the script. The runs with seeds 1 to 4 below used the walk and the first cells (`signoff sim` of the offset bench with `python3 benches/offset.py --seeds 1-4`, schematic). The mean step is taken over the run's own seeds.

| Figure | tt | ss |
|---|---|---|
| raw_mv | 47.25 (seed 1, odd_up) | 46.25 (seed 1, odd_up) |
| residual_mv | 9.13 (seed 4, even_up) | 5.38 (seed 1, odd_up) |
| trim_h1_error_mv | 11.09 (seed 2, even_up) | 14.72 (seed 3, odd_lo) |
| thr_step_mv, err_step_mv | 2.95, 2.73 | 2.14, 1.67 |
| CPU time (s) | 385.5 | 375.9 |

**Fewer runs and fewer time points do not meet the budget.** The runs of seeds 1 to 4 listed below were made with `python3 benches/offset.py --corner CORNER --seeds 1-4` on a copy of commit 28879d4 (schematic, two corners at a time, load average 7 to 9). Their residual and trim ± h1 figures equal those of the sign-off run of a clean clone of commit 35f44d0, whose bench took 483.7, 300.4, 545.2 and 450.9 CPU s at tt, ss, ff and ff_hot.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| raw_mv | 34.75 | 33.25 | 36.75 | 39.75 |
| residual_mv | 4.81 | 3.68 | 5.90 | 4.03 |
| trim_h1_error_mv | 5.32 | 0.00 | 10.65 | 5.46 |
| cycles a seed | 36.0 | 23.0 | 39.0 | 34.0 |
| CPU time (s) | 419.9 | 254.2 | 475.8 | 366.1 |

The same bench under `signoff sim` of the offset bench, one corner at a time right after, printed the same figures, and its bench totals were 418.6, 261.6, 511.5 and 438.9 CPU s at tt, ss, ff and ff_hot (load average 5 to 11).

A cycle costs 2.8 to 3.1 CPU s there, operating points included, so the bench stays under 300 s at ff only with about 25 cycles a seed. Raw, table and trim alone take 23 cycles at ss, where h1 is 0 and the runs at trim ± h1 are skipped.

An operating point is cheap against a cycle. The operating point alone of seed 1's raw and trim decks took 1.21 and 1.09 CPU s at tt (222 and 224 iterations) and 1.05 and 0.89 s at ff (145 and 149), solved by source stepping as in the bench. A deck that carries on to the next search must change codes, and the decision in the cycle after a code change is passed over (see the note on code changes above), so the next search reads its first decision 250 ps after the change. A new run reads its first decision 80 ps after its operating point. Carrying on therefore adds about 170 ps of simulation, about 4 CPU s, to save about 1 s.

A variant that runs each slicer through its searches on its own was built and run at ff (scratch copy of the bench, schematic, not committed). Raw and table ran in one deck, and trim, plus and minus in a second, as successive searches a probe a clock, in the way the model stage's trip deck runs its codes. A slicer passed over one decision after a code change and two after a sign change. It took 476.4 CPU s against 475.8 s and 43.0 cycles a seed against 39.0, because the passed decisions outweighed the three operating points saved. It also changed what is measured, because a slicer that was still searching read its trips while the others changed codes. Seed 3's even_up needed 7 probes at its trim (−15), while the other four slicers finished in 3 and moved to their codes at trim + h1, and its residual came out at 7.89 mV against 5.90 mV. Its raw trip moved from 35.75 to 35.25 mV in the same way, and two of the 20 trims moved by a code or more (seed 3's even_lo from −4 to −2 and seed 4's err from 1 to 2). The worst residual at ff rose from 5.90 to 7.89 mV. The bench therefore keeps every slicer of a run in the same search, with a run for each.

A longer time step still stops at ff or moves a turn. The raw and table decks of seed 1 (copies of the bench's decks, schematic) stopped at ff with a time step too small at node ck, at 176 ps and 428 ps, when run at 2 ps with abstol at 10 pA and itl4 at 40. At 2 ps with Gear integration the raw deck stopped in the same way at 299 ps. At 1.5 ps with abstol at 10 pA both ff decks ran, but the turn of odd_lo moved from codes −5 and −6 to −6 and −7. At 2 ps with abstol at 10 pA both tt decks ran, and the turn of odd_up moved from codes 13 and 14 to 14 and 15. The raw trips stayed within 0.5 mV at both corners. Each of these would move a trim. A 2 ps step took 0.56 to 0.59 of the CPU time of 1 ps on the two decks of the variant above at tt, seed 1.

## 5 CPU time

### 5.1 Cost of a cycle

Every deck of a seed holds 1713 equations and about 600 BSIM-CMG devices. The counts below belong to the raw and trim runs of seed 1 at tt, read with `rusage all` added to a copy of the bench at commit 2a5cb01 that was driven with the corner files of the sign-off run (schematic, not committed, load average near 5).

| Figure | Raw run | Trim run |
|---|---|---|
| Cycles | 9 | 3 |
| Accepted time points | 1207 | 373 |
| Newton iterations of the transient | 3659 | 1190 |
| Newton iterations of the operating point | 127 | 216 |
| CPU time (s) | 23.8 | 8.0 |

A cycle takes about 130 time points, one a picosecond plus the cuts at the clock's four corners and at the read, and about 400 Newton iterations. The device models' load takes 87 % of the time. A cycle costs 2.5 to 3.5 CPU s and an operating point 1.1 to 2.1 s, as the machine's load varies. Over the whole bench at tt the 20 operating points take 3088 of 61,904 Newton iterations, so a new operating point for each run costs little against the cycles. Each run reads its first decision 80 ps after its operating point, and only the table run passes over a decision after each code change.

### 5.2 Quiet stretch

ngspice holds the step to the time step of `tran` when no maximum step is given, and it reads that limit again at every resume. `set nostepsizelimit` lifts the limit to a fiftieth of the run. The bench lifts it from 40 ps after each read to 55 ps before the next read, 2.5 ps before the next rising edge starts, and there the truncation error alone sets the step. With the 10 ps edges of the runs below, the stretch ended 5 ps before that edge.

A longer stretch moves decisions. One that began at the read stopped the table run of seed 1 at tt with a time step too small 6 ps after a read, where the codes had just been altered. One that began 10 ps after the read took in the falling edge. The SR latches' keeper nodes (kqp, kqn, kbp and kbn, each between two devices in series) discharge after that edge, and their charge lies below the truncation error's floor (chgtol, 10 fC), so the step doubled up to 16 ps through the discharge and xsr_err.kbp fell to −31 mV where the 1 ps run holds 182 mV. These nodes load the StrongARM outputs through the latch's input devices and carry over from one decision to the next, so they are part of the slicer's memory. Two of the five trips of the trim run of seed 1 at tt moved by 0.5 mV.

The deviations below were read on the raw run of seed 1 at tt with every node saved, in which the five trips came out equal in every variant. A probe's deviation is the change in the StrongARM's output differential 10 ps after the clock crossing divided by that differential's slope against the input, over the four probes nearest each trip. The table gives the smallest and the largest of the five slicers.

| Variant | Newton iterations | From the 0.5 ps run (µV) | From the 1 ps run (µV) |
|---|---|---|---|
| 0.5 ps | 6362 | | 43 to 215 |
| 1 ps, as before | 3659 | 43 to 215 | |
| 1 ps, chgtol 0.1 fC | 3818 | 29 to 82 | 9 to 141 |
| Quiet from 40 ps after the read, as kept | 3324 | 48 to 213 | 2.0 to 5.4 |
| Quiet from 30 ps after the read | 3120 | 57 to 209 | 4.5 to 15 |
| Quiet from 10 ps after the read | 2683 | 121 to 238 | 73 to 166 |
| Quiet from 10 ps after the read, chgtol 1 fC | 2855 | 51 to 141 | 9 to 74 |
| 2 ps, chgtol 0.1 fC | 2558 | 76 to 568 | 32 to 412 |

The 1 ps step itself lies up to 0.2 mV from the 0.5 ps run. A probe nearer its trip than that decides by the integration, and where such a decision ends a search it moves the result by a whole bracket or moves a table's turn. A change of method can therefore pass the comparisons of section 5.3 only if it stays far below the 1 ps step's own error.

### 5.3 Comparisons

A change of method is kept when, at every corner against the run before it, raw_mv and trim_h1_error_mv lie within 0.5 mV, residual_mv within 0.25 mV and the two steps within 0.05 mV, every worst case names the same seed, slicer, trim, turn and code, and each of the 80 trims and turns is the same.

The quiet stretch was compared in the runs listed below, `signoff sim` of the offset bench at each corner on commit 2a5cb01 before and on commit 4c00562 after (schematic, seeds 1 to 4). A cell with one value is equal before and after. The Newton iterations come from `rusage all` in copies of the two methods' decks, driven by a copy of the bench with the corner files of the same runs, and their figures equal those of the sign-off runs.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| raw_mv | 35.25 (seed 1, even_lo) | 33.25 (seed 3, even_up) | 36.75 (seed 1, even_lo) | 40.25 (seed 3, even_up) |
| residual_mv | 4.82 (seed 3, even_up, trim −15, turn −15 to −16) | 3.68 (seed 2, odd_up, trim −15, turn −15 to −16) | 5.90 (seed 3, even_up, trim −15, turn −15 to −16) | 4.55 (seed 3, even_up, trim −15, turn −15 to −16) |
| trim_h1_error_mv | 5.34 (seed 2, odd_up, code −15) | 0.00 | 10.72, after 10.75 (seed 1, even_up, code −19) | 5.42 (seed 1, odd_lo, code −7) |
| h1_thr_mv, h1_err_mv | 2.22, 2.12 | 0.00, 0.00 | 23.12, 21.70 | 20.56, 21.45 |
| thr_step_mv, err_step_mv | 2.571, 1.805 | | 1.932, 1.965, after 1.929, 1.961 | 2.353, 2.423 |
| Trims and turns moved, of 20 | 0 | 0 | 0 | 0 |
| Other trips moved | none | residual of seed 1's even_up, 2.83 to 3.33 mV | raw trip of seed 3's odd_lo, 14.25 to 13.75 mV, with that slicer's residual by 0.03 mV and, through the pooled step, every trip at trim ± h1 by up to 0.06 mV | none |
| Newton iterations | 61,904, after 56,706 | 39,204, after 35,349 | 69,088, after 63,685 | 60,229, after 55,178 |
| CPU time (s) | 495.6, after 359.9 | 307.0, after 256.2 | 542.5, after 352.5 | 424.4, after 304.4 |

The machine is shared, and the CPU time of one run changes with the other work on it by up to a factor of two. A later `signoff sim` of commit 2a5cb01 at tt printed the same figures in 273.2 CPU s against 495.6 s in the run above. The Newton iterations therefore give the saving (8 to 10 %) more closely than the CPU time. Run side by side, commits 2a5cb01 and 4c00562 took 273.2 and 254.4 CPU s at tt and 338.6 and 316.3 s at ff, with the figures of the table. The residual of seed 1's even_up at ss is printed in the line of the worst trim ± h1 error, because h1 is 0 there. The raw trip of seed 3's odd_lo at ff moved with the slightest change of the integration tried and is not a worst case.

The attempts below were compared in the same way, with copies of the bench at commit 2a5cb01 driven with the corner files of the sign-off runs above (schematic, not committed), and none was kept.

| Attempt | Newton iterations against before | Outcome |
|---|---|---|
| Quiet from 10 ps after the read, chgtol 1 fC | 20 % fewer at every corner | worst residual at ff_hot 4.05 mV in place of 4.55 mV, and seed 1's odd_up at ss trimmed to 16 in place of 15, where its threshold at code 15 lies 0.19 mV from zero |
| Quiet from 30 ps after the read | 13 to 14 % fewer at tt, ss and ff | seed 2's odd_lo at tt trimmed to −5 in place of −6, seed 4's err at ss to 2 in place of 3 |
| Table without its settling cycle | 13 to 16 % fewer at tt, ss and ff | ff unchanged, seed 4's even_lo at tt trimmed to −8 in place of −7 and seed 4's err at ss to 2 in place of 3, each at a code reached across a carry (−6 to −8, 1 to 2) and read in the first cycle after it |

Further variants were run on single decks of seed 1 (copies of the bench's decks, schematic) and dropped. With the quiet stretch from 10 ps after the read and chgtol at 0.1 fC, a 2 ps step elsewhere moved two raw trips at tt by 0.5 mV and stopped at ff with a time step too small at node ck, and a 1.5 ps step moved two raw trips at ff by 0.5 and 1.0 mV. With no limit on the step at all and chgtol at 0.1 fC, two raw trips at tt moved by 0.5 mV, and with chgtol at 1 fC the trim run took 25 time points over its whole length, so its decisions meant nothing. An operating point started from the raw run's node voltages (.nodeset, with direct Newton iteration allowed) met a singular matrix at StrongARM internal nodes and fell back to source stepping, so it took as long as before. The trim and plus searches carried on in one transient, with one cycle passed over after the code change, took 10 cycles and 4313 Newton iterations of the transient, against 3 and 6 cycles and 1190 and 2516 iterations in two runs, to save one operating point of 222 iterations. One of its five trips at trim + h1 moved by 0.5 mV.

### 5.4 Budget

The bench may take 250 CPU s a corner under `signoff sim` alone. With the quiet stretch it came to 254 to 360 CPU s at tt and 316 to 353 s at ff in the runs of section 5.3, a cycle costing 1.8 to 2.5 CPU s with the operating points included. At the slower rate 250 s allows about 25 cycles a seed, against 35.5 at tt and 39 at ff. The levers left all remove cycles (a table without its settling cycle, a table start nearer the turn, tighter guesses for the trip searches, runs carried on through a code change), and each changes the history of the searches. Those tried moved trims (section 5.3 and the note on a trim's history in section 4), so the bench stays over its share.
