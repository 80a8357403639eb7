# Logic bench

## 1 Design

The logic's bench runs rx_logic in Icarus under cocotb and closes both of its loops, offset calibration and the sign-sign LMS, around the UI-rate lane model described in the logic's design note (section 4). The bench drives clk2g with a period of 500 ps. At every falling edge it asks the model for the word launched at that instant, with the simulator's time in seconds, and drives dout and eout with it. The code outputs and cal are registered on clk_word, so they are read at the first falling edge of clk2g after clk_word rises and dated 250 ps back to that rising edge. This saves one awaited trigger per word clock. Every change goes to the model's set_codes, which applies a code after the case's settling time. The code outputs are converted from sign and magnitude and the register fields from two's complement.

Software reaches the registers through an APB3 master of a few lines on clk_word. A transfer starts just after a rising edge, takes a setup and an access cycle, and samples prdata at the edge that ends it. pready is waited on for at most 16 word clocks, and pslverr fails the transfer.

A bring-up runs as follows:
1. rst_n is held low for 8 clk2g cycles and released, and four word clocks pass.
2. CTRL is written with start and freeze. Freeze stops tracking in READY, so the codes read at the end are those on which the adaptation converged, which the lane later uses.
3. STATUS is polled every 16 word clocks. The first poll that finds LIVE_WAIT or a later state marks the end of calibration. The model's far end is quiet until then. From there it sends PRBS7 and CTRL.data_live is written, each after its own delay, which is zero unless a case says otherwise.
4. The bring-up ends at READY or FAILED, and TRAIN_CLOCKS, H1_DLEV and the five TRIM registers are read. A run that reaches neither state within 200,000 word clocks fails its case with no end.

The planted offsets are input-referred and come on top of each case's systematic offsets. They lie inside the 46 mV that three sigma of slicer and CTLE offset can reach, with both signs and unequal values. The model's noise is seeded with 1 (2 in the code-delay cases), so every run repeats exactly.

| Slicer | even_up | even_lo | odd_up | odd_lo | err |
|---|---|---|---|---|---|
| Planted offset (mV) | +31 | −24 | −42 | +13 | +36 |

The bench's files are listed below.

| File | Content |
|---|---|
| benches/logic.py | runner: build, cases, training run, plot |
| benches/logic/logic_lane.py | lane model on the port, APB3 master, bring-up, case scaling |
| benches/logic/logic_cases.py | the cocotb cases, each writing its own result |
| benches/logic/logic_train.py | one traced bring-up for the training run |
| benches/logic/logic_results.py | code conversion, STATUS fields, verdict lines |
| tests/test_logic_bench.py | tests of the runner and one real training run |
| tests/faults/lms_h1_sign.patch | planted logic fault, h1 stepped with the wrong sign |

## 2 Cases

`python3 benches/logic.py cases` builds the RTL into build/logic/cases (or $SIGNOFF_DIR/logic/cases under signoff), runs every case in one simulation and prints one line per case, then `failures = N` and `cases = N`. Each case writes its verdict, figures and misses to its own file, and the runner reads them back. A failed case is counted and the script exits 0. A failed build, a crash of the simulator and a case that left no result exit non-zero, and then no count is printed.

The cases are listed below. A trim is within one code of the best when it differs by at most 1 from the model's equilibrium (the logic's design note, section 4.3) for the planted offsets. h1 and dLev are judged by the two error thresholds they set, trim_err + dLev + h1 and trim_err + dLev − h1. Each must lie within one code of the range of codes between the two middle levels of its condition over one PRBS7 period, because every threshold in that range has as many levels above it as below and is an equilibrium of the sign-sign loop. Where a post-cursor beyond h1 splits a condition into two clusters, the range spans the gap between them, and the median that the best takes is only its middle. At ss the new CTLE leaves such a gap: the + epoch's range runs from code 23.6 to 39.1 and the − epoch's from 47.4 to 63.8 (lane_ss), so the bring-up's dLev of 52 lies 4.8 codes from the best of 56.79 and still at an equilibrium.

| Case | Stimulus | Passes when |
|---|---|---|
| bringup_CORNER | bring-up on the corner's case | READY, no flag, every trim within one code of the best, both error thresholds within one code of their ranges, TRAIN_CLOCKS from 1 to 49,999 |
| cal_out_of_reach | even_up +200 mV | FAILED with cal_timeout_even_up alone |
| force_out_of_reach | odd_lo +200 mV, unforceable while even_up is trimmed | FAILED with force_odd alone |
| err_reach_top | cursors scaled so that trim_err + dLev + h1 is 120 | READY, no flag, every trim within one code of the best, both error thresholds within one code of their ranges |
| err_reach_beyond | cursors scaled so that it is 135 | FAILED with saturation alone, code outputs and registers unchanged for 1,000 word clocks, \|h1\| at most one code above the best |
| late_far_end | data and data_live 5,000 word clocks after calibration | READY, no flag, both error thresholds within one code of their ranges |
| quiet_far_end | data_live at once, far end quiet for 5,000 word clocks | READY, no flag, both error thresholds within one code of their ranges |
| no_far_end | LIVE_LIMIT 2,000, data_live never set | FAILED with live_timeout alone |
| code_delay_CORNER_ORDER_first | bring-up with seed 2, CTRL.minus_first 0 (plus) and 1 (minus) | READY, no flag, both error thresholds within one code of their ranges |
| prbs_loopback | CTRL.loopback, PRBS7 then PRBS31, 500 word clocks each after lock | lock held, no error counted |
| prbs_count | codes by override at the rounded best, far end PRBS7 then PRBS31, 20 dout bits inverted in each | count equal to the inverted bits, a flood of 70,000 reading 65535, 0 after a write |
| registers | reset, two patterns into every RW field, writes to STATUS, TRAIN_CLOCKS, PRBS_ERRORS and 0x40 to 0xFC, then a start and two writes to STATUS | reset values, RW fields read back, read-only fields and unmapped addresses unchanged, start reading 0, STATUS holding CAL |
| code_override | two code sets under CTRL.override, a third without it | outputs follow trim ± h1 and trim_err + dLev ± h1, the third set ignored |

The case err_reach_beyond has no model equilibrium because its + epoch code lies past the error DAC's reach. Its best h1 is taken with the DAC's top segment carried on to code 135. The flood in prbs_count inverts 16 deserialiser words and leaves 8 clean, so no run of eight wrong 32-bit words can make the checker drop its lock.

## 3 Results

Every figure below comes from the lane model with the RTL in Icarus, from one run of `benches/logic.py cases`. The cases bringup and code_delay use the corner cases lane_tt, lane_ss and lane_ff, which the model bench wrote from the schematic netlists, and every other case uses the hand-written case lane_synthetic. Codes are in DAC steps, with the model's best in parentheses. The run passed 20 of 20 cases, on the corner cases that `make cases` wrote from the netlists with the shared DAC bias, the new CTLE and the neutralised StrongARM.

| Case | Verdict | Figures |
|---|---|---|
| bringup_tt | pass | TRAIN_CLOCKS 5623, h1 −20 (−20.44), dLev 65 (65.16), error ranges 28.5 to 28.7 and 69.2 to 69.8, worst trim 0.69 from its best |
| bringup_ss | pass | TRAIN_CLOCKS 6793, h1 −12 (−12.14), dLev 52 (56.79), error ranges 23.6 to 39.1 and 47.4 to 63.8, worst trim 0.48 from its best |
| bringup_ff | pass | TRAIN_CLOCKS 5090, h1 −11 (−10.91), dLev 48 (48.28), error ranges 21.1 to 21.2 and 42.8 to 43.1, worst trim 0.39 from its best |
| code_delay_tt, plus and minus first | pass | h1 −21 and −20 (−20.44), dLev 65 (65.16), settling 0.20 ns, DISCARD 12 |
| code_delay_ss, plus and minus first | pass | h1 −12 and −11 (−12.14), dLev 52 and 51 (56.79), settling 0.20 ns, DISCARD 12 |
| code_delay_ff, plus and minus first | pass | h1 −11 (−10.91), dLev 48 (48.28) in both orders, settling 0.07 ns, DISCARD 12 |
| cal_out_of_reach | pass | FAILED with cal_timeout_even_up after 898 word clocks |
| force_out_of_reach | pass | FAILED with force_odd after 18 word clocks |
| err_reach_top | pass | TRAIN_CLOCKS 6691, cursors × 2.29, + epoch error code 121 (120.00), h1 20 (19.45), dLev 116 (115.42) |
| err_reach_beyond | pass | cursors × 2.54, FAILED with saturation, h1 19 (21.69), dLev 125, code_err 127, frozen for 1,000 word clocks |
| late_far_end | pass | TRAIN_CLOCKS 10181, h1 8 (8.29), dLev 50 (50.00) |
| quiet_far_end | pass | TRAIN_CLOCKS 10080, h1 8 (8.29), dLev 50 (50.00) |
| no_far_end | pass | FAILED with live_timeout after 4082 word clocks |
| prbs_loopback | pass | 0 errors in PRBS7 and in PRBS31 |
| prbs_count | pass | 20 of 20 inverted bits counted in PRBS7 and in PRBS31, a flood of 70,000 read 65535, 0 after a write |
| registers | pass | 16 registers, 16 field writes, 48 unmapped addresses |
| code_override | pass | outputs −42, 37, −12, −39, 58 for the second set |

The delay cases pass with a wide margin. In a run of the bench at ss with DISCARD written to 5 (not committed), calibration ended in force_odd, because the forced codes had not settled when the forced phase was checked, and with 6 the bring-up trained. With the planted fault of tests/faults/lms_h1_sign.patch applied to a copy of the tree, the same command gave failures = 13 and exited 0.

![Training trace at tt with planted offsets, lane model with the RTL](../training_tt.png)

## 4 Training run

`python3 benches/logic.py train --case PATH --out DIR` runs one bring-up as in bringup_CORNER and writes DIR/training.json. `--seed N` sets the model's noise seed (1 by default) and `--planted` plants the offsets of section 1. Without `--planted` the model carries only the case's systematic offsets, as the transistor lane does. The command exits 0 when the bring-up ended at READY or FAILED and non-zero on a crash or no end.

The lane bench's model stage calls the same run from Python, with benches/ on its path:

```
import logic
result = logic.train(case_path, out_dir, seed=1)
```

It returns the content of training.json, builds in out_dir, so that corners can run side by side, and raises logic.LogicBenchError unless the bring-up ended. The keys of training.json are listed below.

| Key | Content |
|---|---|
| generated | the command that wrote the file |
| case, case_generated, corner | the case file, its own generated line and corner |
| seed, planted_offsets_v | noise seed and planted offsets (V) |
| ended, state, ready | whether READY or FAILED was reached, the final state, STATUS.ready |
| flags | every STATUS flag by name |
| train_clocks | TRAIN_CLOCKS as read (0 unless READY with no flag) |
| calibration_end_clock, end_clock | word clocks from start to the polls that saw them |
| codes | trims, h1 and dLev as signed codes |
| best_codes, best_codes_error | the model's equilibrium, or why it has none |
| trace | word clock, h1, dLev and the five trims, read every 14 word clocks |

`make training-plot` runs the training run with planted offsets and plots the trace into doc/training_tt.png.

## 5 Design failures

### 5.1 Clock driven from Python

The first bring-up cost about 0.8 ms of CPU per word clock. cocotb's Clock runs as a Python coroutine unless inertial writes are trusted, which added eight awaited triggers per word clock. The clock is now started with impl="gpi", which toggles clk2g inside the simulator. In a profiling run (not committed) the bench's cost with the far end quiet fell from 0.77 to 0.68 ms per word clock, of which Icarus alone takes 0.1 to 0.2 ms.

### 5.2 Codes moved between the poll and the read

The first bring-up read h1 = 7 and dLev = 52 against a trace that ended at 8 and 51. In READY the LMS goes on tracking, and one update fell between the poll that saw READY and the read of H1_DLEV. CTRL.freeze is now written with start, so the codes read are those on which the adaptation converged.

### 5.3 Early convergence after a quiet far end

On an earlier rx_lms, quiet_far_end ended READY with h1 = 5 and dLev = 42 against 8.29 and 50.00. While the far end was quiet, dLev dithered near zero and both reversal counts reached their target. When data started, the first update that took dLev past DLEV_MIN began the average while dLev was still climbing. rx_lms now clears its reversal counts while dLev is below DLEV_MIN, and the case passes.

### 5.4 Trim one code past the trip

On an earlier rx_offset_cal, bringup on lane_synthetic ended with the error slicer's trim at −16 against a trip at −14.88. The search stopped at its first reversal, and at −15 the slicer sat 0.3 mV below its trip with 1.6 mV of noise, so a word of 16 samples read mostly zeros about two times in five. Training runs with noise seeds 1 to 9 ended there with seeds 1, 2 and 6. rx_offset_cal now dithers about the trip after the first reversal, and every trim of the current runs lies within 0.62 codes of its best.
