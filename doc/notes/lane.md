# Lane integration

## 1 Design

The lane bench and the model bench are one script, benches/lane.py, run at one corner. Its stages are listed below.

| Command | Runs | Prints |
|---|---|---|
| `lane.py model` | the block benches, the pulse response, the model and the data step on the offset deck | the model's figures, the block figures of section 2 and step_drive_error_pct |
| `lane.py model --write-case PATH` | the same | the same, and writes the corner's model case (section 7) |
| `lane.py lane` | the model stage, then the whole transistor lane with PRBS7 | the model's figures, then the lane's |
| `lane.py code-delay` | the whole transistor lane with the input shorted and every code stepped | the delay from a code change to the words (section 6) |
| `lane.py reach` | the error run alone at codes ±127 (section 2.1) | err_reach_mv, from the same deck as in the model stage |
| `lane.py lane --reference` | the lane stage at the reference time steps and run lengths, in a folder of its own (section 10) | as `lane.py lane` |

Each stage runs in its own folder, build/lane/CORNER/STAGE, or in SIGNOFF_DIR under signoff. A run with behavioural views (`--behavioural`) uses a folder of its own with the suffix _behavioural, and prints no block figure of a block that is behavioural. A case and the code delay are made on transistors only.

Every deck that the script reads a file from names that file, and the file is deleted before the run. A run that ends without writing it fails.

Every stage appends the CPU seconds of each ngspice run, of the logic's training and of the script itself to cpu_seconds.txt in its folder.

## 2 Model stage

The model stage runs the block benches in the order below, each at the stage's corner, and then the two pulse runs. The model bench (`lane.py model`) then runs the offset bench's deck as well, and the lane stage does not.

| Run | Deck | Figures taken |
|---|---|---|
| CTLE | benches/ctle.sp | output common mode (out_cm_v), output noise from 1 MHz to 16 GHz |
| Clock | benches/clock.sp | clock-path delay and ck0 delay |
| DAC trips, data run | benches/dac_trips.py with benches/ctle_trips.spice, even_up at 16, even_lo at −16, odd_up at 63 and odd_lo at −63 | data trips (section 2.1) |
| DAC trips, error run | the same deck, the error slicer at 64, 127, −127 and −64 | error trips (section 2.1) |
| Settle | benches/settle.sp | settle_ns |
| Pulse, two runs | lane deck up to the DFE | pulse response at the CTLE output |
| Offset deck, model bench only | benches/offset/offset_deck.spice with nominal copies of its cells | offset_deck_step_mv and step_drive_error_pct |

Both trip runs and the settle bench sit behind the lane's own front end and CTLE, with the input quiet and the calibration short open (sections 2.1 and 4). Every trip is therefore read at the CTLE output's common mode and with the CTLE as the slicers' drive.

A trip run searches several slicers at once, a probe a clock. At each 8 GHz clock the control block reads each slicer's decision 50 ps after the clock's rising crossing and sets its next differential input. From a guess a search steps away from its first decision, doubling the step from 2 mV, until the decision turns, and then halves the bracket down to the run's resolution. The trip is the bracket's middle. A slicer then takes its next code and passes over its decisions for 2 clocks, 4 after a sign change. The guess is the opposite code's trip mirrored where that was searched, with a first step of 1 mV, and otherwise the last trip extrapolated along the slope found so far. The first guess places the code on a nominal curve of 2.0 mV a code, 1.4 times as steep above error code 64, which decides no figure. A probe is held at 0.6 V at most, and a search that has not turned there fails the run, as does one that runs out of its 28 probes.

On the earlier trip deck, which drove the data and error slicers from an ideal source behind 50 Ω, every trip of the search lay within 0.92 mV of the four DAC step runs at tt (ramps up and down, each trip the mean of the two crossings). The search read both trips at ±16 about 0.9 mV further out, so its data step was 2.3 % larger (2.211 against 2.162 mV). The ramps cancel the slicer's memory of its last decision by averaging the two directions, while a search's last probes follow its own path, and the slicer's memory is 0.55 to 0.83 mV (DAC settle bench). That run cost 78 CPU s at tt on a loaded machine, against 239 s for the four DAC step runs on the same machine.

The data step is the trip at +16 less the trip at −16, over 32, and the error step the same between ±64, over 128. Each reach is the smaller magnitude of the trips at the full codes (±63 and ±127). The stage prints these figures beside the model's own (h0_mv, h1_mv, model_instant_ps and the rest), and the figures below.

| Figure | Definition |
|---|---|
| data_dac_offset_mv | mean of even_up's trip at code +16 and even_lo's at −16 |
| err_dac_offset_mv | mean of the error slicer's trips at codes +64 and −64 |
| ctle_noise_mv | CTLE output noise, rms, differential |
| settle_ns | code sign change to the first clock edge from which the decisions are settled (section 4) |
| deser_latency_ns | sampling of a word's last bit to the edge that launches the word (section 5) |
| offset_deck_step_mv | data step on the offset bench's deck, model bench only |
| step_drive_error_pct | the model's data step against offset_deck_step_mv, in % of the latter, model bench only |

The offsets resolve to the searches' brackets, 0.25 mV for the data DAC and 0.5 mV for the error DAC.

The stage also prints h2_mv, h1_ratio (h1 over h0), residual_isi_mv (the sum of |c| over every cursor but h0 and h1), the width of the sign-sign loop's equilibrium in error codes (lms_band_above_codes, lms_band_below_codes and the wider, lms_band_codes, from kiebitz.lanemodel's error_ranges on the stage's own case) and h1_error_steps, the distance in data steps between the pulse's h1 and the h1 that the data slicers' thresholds give at the logic's codes, both read on the model's DAC curve.

The offset deck (Offset bench, section 1) runs on nominal copies of its cells, with its input shorted and its own decision loads. It holds even_up at +16, even_lo at −16, odd_up at −16, odd_lo at +16 and the error slicer at 0, and searches all five to 0.25 mV. offset_deck_step_mv is the mean of the two trips at +16 less the mean of the two at −16, over 32. The own row step_drive holds step_drive_error_pct at 5 % or less at every corner, so that the offset bench's threshold at trim ± h1 and the model rest on one DAC curve.

The figures at the four corners are listed below (schematic, `make cases` on commit fca4a9f, which runs `lane.py model` at each corner, the four side by side).

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| h0, h1, h2 (mV) | 143.92, 4.02, 9.35 | 150.99, −2.86, −1.00 | 113.42, 23.15, 14.09 | 91.53, 20.64, 11.77 |
| h1 / h0 | 0.028 | −0.019 | 0.204 | 0.226 |
| Residual ISI (mV) | 51.43 | 37.98 | 57.39 | 49.42 |
| Sign-sign loop's equilibrium (codes) | 0.80 | 0.44 | 0.60 | 0.67 |
| Clock path (ps) | 25.00 | 31.25 | 20.34 | 22.65 |
| Data DAC step, reach (mV) | 1.867, 116.4 | 1.969, 128.4 | 1.867, 118.1 | 2.211, 147.9 |
| Error DAC step, reach (mV) | 1.939, 295.5 | 2.162, 379.6 | 1.932, 280.8 | 2.471, 391.1 |
| Settle time (ns) | 0.070 | 0.070 | 0.070 | 0.070 |
| Offset deck's data step (mV) | 1.844 | 1.977 | 1.906 | 2.258 |
| step_drive_error_pct | 1.27 | 0.40 | 2.05 | 2.08 |
| h1, dLev found by the logic (codes) | 1, 71 | −1, 67 | 12, 58 | 8, 37 |
| Training (word clocks) | 4794 | 4873 | 4824 | 4142 |
| Model eye at the logic's codes (mV) | 222.4 | 252.1 | 147.0 | 116.7 |
| h1_error_steps | 1.15 | 0.45 | 0.40 | 1.34 |

The cases before, with the trips read from an ideal source behind 50 Ω, are listed below (schematic, `make cases` on commit 1f630dd).

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Data DAC step, reach (mV) | 2.218, 130.9 | 2.288, 140.1 | 2.312, 136.3 | 2.570, 163.6 |
| Error DAC step, reach (mV) | 2.119, 314.2 | 2.297, 391.2 | 2.170, 305.4 | 2.682, 413.2 |
| Settle time (ns) | 0.070 | 0.195 | 0.070 | 0.070 |
| h1, dLev found by the logic (codes) | 1, 67 | 0, 65 | 10, 53 | 8, 34 |

Behind the CTLE the data step is 16 %, 14 %, 19 % and 14 % smaller at tt, ss, ff and ff_hot. The steps near zero then lie below the 2.05 mV that the fix of finding S4 of the design review assumed (a step of at least 2.05 mV, so that 127 steps reach 260 mV), for both DACs at tt and ff and for the data DAC at ss. The error reach that S4 protects is still 280.8 mV or more, because the error DAC is steeper above code 64, at 1.94 mV a code up to 64 and 2.72 mV a code from 64 to 127 at tt.

### 2.1 Trips behind the CTLE

The trip deck (benches/ctle_trips.spice) holds the lane's front end as in the frontend level, with its input quiet (50 Ω a side returned to vcm) and the calibration short open, the CTLE output wire and the lane's five slicers. Each slicer takes the CTLE output through its own pair of series sources, as in the offset deck, so a probe moves one slicer's input and no other. The slicers carry the lane's loads: both mux-latches with their selects crossed, the error slicer's odd-phase dummy, the decision wires and the deserialiser's input latches of the pulse runs (section 3). One ideal clock with 15 ps edges, behind 20 Ω and twice the clock wire, clocks every slicer and latch.

The trips are read in the two runs listed below. A slicer that searches nothing is held at code 0 with a fixed input, away from its trip, because a slicer that sits on its trip goes metastable every clock.

| Run | Searched | Held at code 0 | Resolution |
|---|---|---|---|
| Data | even_up at +16, even_lo at −16, odd_up at +63, odd_lo at −63 | err at +20 mV | 0.25 mV |
| Error | err at 64, 127, −127 and −64, in that order | even_up and odd_up at +20 mV, even_lo and odd_lo at −20 mV | 0.5 mV |

The slicers share the CTLE output, and a slicer's kick on it moves every other slicer's trip by about 1.1 % of that slicer's own threshold (section 11.9). In the lane the +h1 and −h1 slicers of a phase sample together at mirrored thresholds. The data run therefore places the data slicers in mirrored pairs, and no two kinds search at once. `lane.py reach` runs the error run alone at 127 and −127.

The clock's edge matches clk_buf's. At the slicers the clock's 20 to 80 % rise is 9.1 ps with 15 ps edges behind 20 Ω, 8.8 ps from clk_buf's ck0 (fall 7.7 ps) and 6.1 ps with 10 ps edges (scratch transients, tt, schematic). The data run read ±16 at 29.875 / −29.875 mV and ±63 at 116.375 / −118.125 mV with 15 ps edges, and the same to the last digit with clk_buf itself driving the slicers' clock. With 10 ps edges it read 29.125 / −28.125 mV and 111.875 / −111.875 mV (scratch runs of the data run, tt, schematic).

KLU took 54.5 CPU s on the data run against 60.7 s with Sparse, with the same trips, and `.options noopiter gminsteps=0` took 58.9 s (scratch runs, tt, schematic). Neither is used, because KLU stalled the offset deck at the start of a run (Offset bench, section 4) and the option saves little.

## 3 Pulse runs

The two pulse runs carry a one-UI pulse of each sign through the channel and the front end, and their difference is the pulse response at the CTLE output. The runs end 32 UI after the pulse, because the model reads the cursors up to 24 UI after an instant within half a UI of the peak, and the peak lies 5 to 6 UI after the launch. They simulate the front end, the clock buffer and the DFE with every code at zero. The deserialiser is replaced by its input stage alone (benches/deser_load.spice), which keeps the three input mux-latches and the 2 fF deserialiser clock wire on ck0 and ck180. The DFE outputs therefore see the same mux-latch inputs as in the lane, while the 29 flip-flops and both dividers are left out. The lane stage runs the whole deserialiser.

The effect was checked at tt with `lane.py model --corner tt` before and after the change (schematic).

| Figure | Whole lane | Deserialiser input stage |
|---|---|---|
| h0 (mV) | 124.892 | 124.893 |
| h1 (mV) | -3.857 | -3.855 |
| Chosen instant (ps) | 331.0 | 331.0 |
| Two pulse runs (CPU s) | 175 | 81 |

## 4 Code settling

The settle bench (benches/settle.sp) clocks one data slicer (strongarm, thr_dac and sr_latch) at 8 GHz from a 0-to-vdd pulse with 15 ps edges behind 50 ohm and the 4 fF clock wire. It sits behind the lane's own front end, as the trip runs do (section 2.1), with the input quiet (50 ohm a side returned to vcm) and the calibration short open, and the DAC takes the front end's vbn_dac. The slicer's input is a series source between the CTLE output, which carries the 3 fF slicer wire, and the slicer, so the trip at code 63 handed in applies. The slicer's q drives input a of a mux-latch that selects it, as in its DFE phase, and the mux-latch drives the 1 fF decision wire.

The code is held at -63 and its sign changes to +63 at 1 ns, with a 20 ps edge. The series source is held at the trip of code 63 less two data steps, both from the data run of the same stage. The decisions therefore read 1 before the change and turn to 0 only once the threshold is within two codes of its final value.

A decision is read 100 ps after each rising clock edge. settle_ns runs from the code change to the first clock edge from which every decision up to the end of the run is 0. The search takes every edge of the run. It fails, and prints no figure, when a decision before the change is 0, when the last decision is 1, when fewer than 16 edges (2 ns) of zeros end the run, or when a decision lies between a quarter and three quarters of vdd. The run lasts 4 ns after the change, so a change that takes longer than about 2 ns fails the run. Behind the front end settle_ns reads 0.070 ns at every corner, where ss read 0.195 ns with the slicer driven from vcm through 50 ohm a side (section 2).

## 5 Deserialiser latency

The latency is counted from the deserialiser's structure. A word's last bit (dout7) is odd and is sampled on a rising ck180 edge. Its mux-latch on ck0 retimes it one UI later, c4b takes it one UI after that in the middle of its 2-UI window, and the word is launched on the falling clk2g edge that the dividers make from the ck180 edge four UI after the sampling edge. The count is therefore 4 UI (0.25 ns) at every corner, and the dividers' own delay comes on top.

The lane stage reads the same interval off its waveforms for every word it compares and prints the mean as deser_launch_ps. At tt it is 297.3 ps (schematic, `lane.py lane --corner tt`), which is 4 UI and 47.3 ps of divider delay. The model takes code_delay = settle_ns + deser_latency_ns.

## 6 Code delay on the whole lane

`make code-delay` runs the whole transistor lane at tt with cal asserted and the far end quiet. At 4 ns every data code steps from -63 to +63 and the error code from -127 to +127. The words are read at clk2g rising + 25 ps, and the delay runs from the step to the first word from which every word shows the new code (all ones before the step, all zeros after it). The run lasts 16 ns after the step. Its result, a failure included, is recorded in results/code_delay.txt.

The result at tt is listed below (schematic, `make code-delay`).

| Output | Delay (ns) | Word clocks of 2 ns |
|---|---|---|
| dout | 2.579 | 1.289 |
| eout | 2.579 | 1.289 |

With the input shorted, a decision turns as soon as the threshold passes zero, halfway through its swing. This delay is therefore shorter than the settling to within two codes that the settle bench measures (5.695 ns at tt), and it includes the word's latency from sampling to the read.

## 7 Model cases

`make cases` runs `lane.py model --write-case` at tt, ss, ff and ff_hot side by side, one ngspice thread each, and writes tests/cases/lane_CORNER.json and each corner's row of the code table (tests/cases/lane_codes.json). kiebitz.lanemodel reads them. A case holds the keys below, in volts and seconds.

| Key | Content |
|---|---|
| generated | the command that wrote the file |
| corner | the corner's name |
| ui_s | 62.5 ps |
| instant_s | the model's chosen sampling instant after the bit's launch |
| pre_cursors | 2 |
| cursors_v | cursors c-2 to c24 of the pulse response at that instant |
| data_dac_trips_v | data slicer trips at codes -63, -16, 16 and 63 (odd_lo, even_lo, even_up and odd_up, section 2.1) |
| err_dac_trips_v | error slicer trips at codes -127, -64, 64 and 127 |
| ctle_noise_v_rms | CTLE output noise |
| slicer_noise_v_rms | 1 mV, the slicer noise that the voltage budget assumes |
| settle_s | settle time of section 4 |
| deser_latency_s | deserialiser latency of section 5 |

A case is written whole or not at all, and a stage with a behavioural block writes none.

## 8 Logic's bring-up on the model

After the pulse runs every stage writes its own case into its folder (logic_case.json, the keys of section 7) and runs the RTL's bring-up on it through the logic bench's training runner (benches/logic.py, `train`, seed 1, no planted offset, because the transistor slicers carry only their systematic offsets, which the trips hold). A stage with behavioural views takes a CTLE noise of 1.5 mV, a settling of 6 ns and a DAC step of 2.5 mV in their place, and its case says so.

The stage prints training_ready and training_flags, a line flag_NAME = 1 for every STATUS flag that is set, and training_word_clocks with the codes found only when the bring-up ended in READY with no flag. Otherwise it prints that no training time is given and still exits 0, so that a fault in the logic shows as a failing row. The lane stage then forms the lane's codes as rx_codes does in the + epoch (trim + h1 for the up slicers, trim - h1 for the lo slicers, trim_err + dLev + h1 for the error slicer, saturated at 63 and 127) and stops with an error when the bring-up did not end ready with no flag. The model's eye is read again against the thresholds of those codes, each slicer's DAC trip at its code with the two phases averaged, and printed as logic_model_eye_mv. The lane's model_eye_error_pct compares the lane's eye with it.

The bring-ups of the lane runs are listed below (model with the RTL on the corner's schematic figures, `lane.py lane --corner CORNER`).

| Figure | tt | ss | ff |
|---|---|---|---|
| TRAIN_CLOCKS (word clocks) | 4234 | 4738 | 3877 |
| h1, dLev (codes) | -2, 55 | -9, 74 | 7, 35 |
| Trims (codes) | 0 | 0 | 0 |
| Model eye at the logic's codes (mV) | 194.3 | 246.0 | 114.6 |

## 9 Integration steps

The lane was closed first with behavioural views of every block and the generated channel, then each block was swapped for its transistor cells. Every figure below is from `benches/lane.py lane` at tt.

| Step | Transistor blocks | Errors / bits | Inner eye | Source |
|---|---|---|---|---|
| 1 | none | 0 / 304 | 126.7 mV | behavioural views, generated channel |
| 2 | front end | 0 / 312 | 198.7 mV | schematic front end, other blocks behavioural |
| 3 | front end, clock buffer, DFE | 0 / 312 | 188.5 mV | schematic, deserialiser behavioural, DAC step taken as 2.5 mV |
| 4 | every block | 0 / 304 | 178.0 mV | schematic, every block transistors, measured DAC steps |

With the model stage of sections 2 and 3 and the pulse response's codes, the lane at tt gave 0 errors in 304 bits, an inner eye of 177.57 mV, a sampling error of 0.10 ps and a pad offset of 1.646 mV (schematic, `lane.py lane --corner tt`). On the codes that the logic found on each corner's model (section 8) the lanes gave the figures below (schematic, `lane.py lane --corner CORNER`).

| Figure | tt | ss | ff |
|---|---|---|---|
| Errors / bits | 0 / 304 | 0 / 304 | 0 / 304 |
| Inner eye (mV) | 178.13 | 234.56 | 98.75 |
| Model eye against the lane (%) | 9.09 | 4.89 | 16.06 |
| Sampling error (ps) | 0.10 | 0.05 | 0.15 |
| Pad offset (mV) | 1.646 | 1.803 | 1.455 |

The behavioural lane (`lane.py lane --behavioural all`, about 25 s) runs in `make test`, which requires no bit error in at least 254 bits compared and every figure printed.

## 10 Run time

The costs are listed below in CPU seconds, every ngspice run on one thread (schematic, this machine). The same run varied by about a third with the machine's load, so each row names its run.

| Run | CPU s |
|---|---|
| `lane.py model --corner tt`, whole deserialiser in the pulse runs, no CTLE or settle run | 420 |
| `lane.py model --corner tt`, deserialiser input stage in the pulse runs, CTLE and settle runs added | 320 |
| The two pulse runs of the two rows above | 175, 81 |
| `make cases`, tt, ss and ff side by side | 643 |
| `lane.py lane --corner tt`, model stage included, 374 bits | 898 |
| `make code-delay`, 20 ns or 320 bits | 365 |

The lane run alone cost about 1.5 CPU seconds a bit in those runs, and 3.65 to 3.93 in the runs below, with the present DAC cells. The deserialiser's 530 devices are about half of the lane's devices. Nearly all of a run's time goes into the device evaluation at its time points, whose step is held at 1 ps or less, so the cost follows the simulated time and not the operating point (5 s of a pulse run).

Four cuts leave every trip, cursor and lane figure as it was. Each DAC step run, from which the model stage then took its trips, stopped after its last trip, the pulse runs end 32 UI after the pulse (section 3), and the settle run starts its code change at 1 ns. The lane run sends 338 bits after the 4 quiet ones instead of 370. They are 60 to settle, the 270 over which the eye, the energy and the pad offset are read, and 8 that cover the last compared bit's sampling instant and the eye-width sweep. Every word read after the 60 settling bits is still compared, 34 or 35 words depending on the word clock's phase, and 254 bits are required. The runs before and after are compared below (schematic, `signoff sim` of benches model and lane at tt). The runs before the cuts are timed from their log files, one thread each, and those after from cpu_seconds.txt. The machine's load moved the CPU seconds of unchanged runs by up to a quarter, so the table also gives the simulated time and, where both versions of a deck ran side by side, their CPU seconds.

| Run | CPU s before | CPU s after | Side by side, before / after | Work, before / after |
|---|---|---|---|---|
| Clock, unchanged | 72.0 | 82.1 | | 10 runs of 207.5 ps |
| DAC step, codes +16 and +64 | 71.6 | 60.5 | 71.6 / 57.6 | 9.00 / 6.31 ns |
| DAC step, codes -16 and -64 | 67.7 | 51.2 | 65.3 / 49.9 | 9.00 / 6.81 ns |
| DAC step, codes +63 and +127 | 54.6 | 50.5 | 70.5 / 53.3 | 9.00 / 7.07 ns |
| DAC step, codes -63 and -127 | 48.3 | 53.4 | 67.2 / 51.3 | 9.00 / 6.45 ns |
| Settle | 41.9 | 40.5 | 50.2 / 39.9 | 12 / 11 ns |
| Pulse runs, both | 194.0 | 178.0 | 87.2 / 81.0 for one | 11227 / 9349 Newton iterations for one |
| CTLE, training, script and signoff | 9.1 | 13.2 | | |
| Model bench, whole | 559.2 | 529.4 | | |
| Lane run | 1367.6 | 1342.3 | | 26699 / 24400 time points |
| Lane bench, whole | 1905.6 | 1817.0 | | |

Scaled by the side-by-side ratios, the iteration count and the time points, the model bench takes about 470 CPU s and the lane bench about 1700 CPU s at equal load, 16 % and 11 % less. Every figure of both benches was the same before and after, except bits_compared (304 against 272), deser_launch_ps (296.56 against 296.54 ps, the mean over fewer words) and lane_cpu_s_per_bit.

The 60 settling bits were kept then, because the pulse response at tt still carried 0.11 mV 32 UI after the sampling instant and fell by only about 6 % a UI. They were later cut to 32 against a comparison of the whole lane (section 10.1).

`lane.py reach` runs the error run alone at codes ±127 (section 2.1) and prints err_reach_mv as the model stage reads it. It took 179.8, 194.7, 187.8 and 196.0 CPU s at tt, ss, ff and ff_hot in the sign-off run of the CI check of commit f8a144c (schematic). With the CTLE run and the earlier trip deck at ±63 and ±127 it took 42 to 51 CPU s a corner (sign-off run of a clean clone of commit 08fbc25, schematic).

### 10.1 The CI budget

The sign-off holds the lane bench to about 18 CPU minutes a corner and the model bench to 5, so the model stage runs in a quarter of its earlier cost and the lane run at about two thirds. The cuts are listed below.

| Cut | Where | Shown by |
|---|---|---|
| DAC trips of both slicers in one run, a search a clock, instead of four runs of ramps | model stage | section 2, trips within 0.92 mV at tt |
| Pulse and lane decks at a 2 ps maximum step instead of 1 ps, ss's pulse runs at 1 ps, ff's lane and, since the transmission-gate error DAC, its pulse runs at 1.5 ps with abstol at 10 pA | model stage, lane | make timestep (results/timestep.txt, results/timestep_ff.txt) |
| Clock deck at a 1 ps maximum step instead of 0.5 ps, eight runs instead of ten | model stage | make timestep |
| Clock deck's operating point solved once and given to its eight runs as node sets | model stage | the model bench at tt, every figure to the last digit |
| 32 settling bits and 264 compared instead of 60 and 270 | lane | make timestep; from bit 31 on every sample's 24 post-cursors fall on sent bits |
| Settle run of 4 ns after the change instead of 10 ns | model stage | section 4; a slower change fails the run |
| KLU instead of Sparse in the lane and pulse decks, with ff's pulse runs at 1.5 ps | model stage, lane | the lane decks at tt and ff and the lane bench at ss and ff_hot, below |

make timestep runs the lane bench at each corner twice, with the sign-off settings and with the reference ones (1 ps, the clock deck at 0.5 ps, 60 settling and 270 compared bits), each with its own model stage, and holds each figure to a stated tolerance: no change in bit errors, the inner eye within 3 %, the eye width within 0.02 UI, the energy within 2 %, the sampling instant, clock path and chosen instant within 0.5 ps, h0 and h1 within 1 mV, the logic's codes within one code and the model eye at them within 2 %.

Its first run, on commit 4462737 with the earlier CTLE sizes and the clock deck's ten runs (results/timestep_earlier_ctle.txt), kept every figure within its tolerance at tt and ff_hot, with the lane's CPU a bit falling from 4.95 to 3.22 s at tt. At ss the lane's own figures held (inner eye 227.45 against 228.49 mV, 0 errors), but the model chose its instant 2.5 ps earlier (343.0 against 340.5 ps), where h1 read 4.7 mV less, because that CTLE's over-equalised pattern eye was flat at its top. At ff the lane deck stopped at 2 ps with a time step too small in the channel's ladder, so ff keeps the 1 ps step. Its second run, on commit ce6a7d1 with the re-sized CTLE at ss and ff (results/timestep.txt), kept every figure within its tolerance at ff, where both runs use 1 ps and only the clock deck and the run lengths differ. At ss the lane's own figures held again (inner eye 269.28 against 270.00 mV, eye width 0.871 against 0.870 UI, 0 errors), but the model's instant moved by 1.5 ps (339.0 against 337.5 ps) and h1 there by 2.25 mV. ss therefore keeps 1 ps in its pulse runs, and only its lane runs at 2 ps, where its CPU a bit fell from 4.10 to 2.70 s. A third run at ss, with the pulse runs at 1.5 ps (commit ed2b28a, results/timestep_ss.txt), kept the lane's figures again but moved the model's instant by 1.25 ps (337.75 against 339.0 ps) and h1 by 1.85 mV, so ss stays at 1 ps.

At ff the lane deck at 2 ps stops on a time step too small in the channel's ladder or at its line's far end, with abstol at 1 pA (4.83 ns into the run), 10 pA (4.83 ns) and 100 pA (3.08 ns), and with minbreak at 10 fs (scratch runs of the lane deck that make timestep wrote, commit 28879d4, schematic). At 1.5 ps with abstol at 10 pA it ran to the end, and its pulse runs pass at 2 ps with abstol at 10 pA. make timestep at ff on commit 9630291 (results/timestep_ff.txt) kept every figure of those settings within its tolerance of the 1 ps reference: 0 errors, inner eye 152.94 against 152.04 mV, sampled instant 333.90 against 334.39 ps, h1 21.85 against 21.93 mV and the same codes. The lane's CPU a bit fell from 3.95 to 3.19 s there, on a machine shared with other simulations.

The lane deck of the CI check of commit b446a1d at tt, run again with KLU beside a copy with Sparse (scratch runs, one thread each, schematic), took 731.9 against 812.3 CPU s. Both took the same 12329 time points. The pads stayed within 2 µV and the CTLE output within 1 mV of the Sparse run, and the outputs differed only while the deserialiser started, up to 1.77 ns, before the first compared bit at 2.3 ns. The operating points of the lane and pulse decks converged with KLU at tt, ss, ff, ff_hot and ss with −20 °C (scratch runs of the same decks). The lane bench with KLU at ss and ff_hot then printed every figure of that CI check to its last digit, but for a model eye 0.001 mV lower at ff_hot and the CPU a bit, which fell from 2.91 to 2.55 s at ss and from 2.85 to 2.65 s at ff_hot (`signoff sim` of the lane bench, clean clones of commit 0abffcf, schematic). At ff the first pulse run at 2 ps stopped 0.65 ns in, on a time step too small in the channel's ladder. With the error DAC's transmission-gate switches (Threshold DACs and their bias, section 6.11) the same run stopped 0.59 ns in with Sparse, and ran through with KLU at 2 ps (67.7 CPU s) and with either solver at 1.5 ps (77.5 s with KLU, 84.9 s with Sparse; scratch runs of `make cases`' deck at ff, schematic). ff's pulse runs therefore take 1.5 ps, as its lane does, with KLU. make timestep has not run at ff with them; its record at ff holds the pulse runs at 2 ps against the 1 ps reference. ff's lane deck of the same CI check ran through on KLU in 995.8 CPU s (1130.1 s with Sparse in that check, under its load), with the same 15718 time points, and its saved vectors differed from Sparse's only during the first 1.3 ns, before the first compared bit (scratch run, schematic). At ss with −20 °C, which takes the common settings and so KLU, the lane ran clean (0 errors of 272 bits, inner eye 367.76 mV, model against lane 10.88 %, `make crossed BENCHES=lane` on a clean clone of commit dac12a1, schematic). The reference settings of make timestep keep Sparse, so that target compares the solver along with the step. The clock, trip, settle and offset decks keep Sparse, because KLU stopped the clock deck's operating point at ff_hot (section 11.8) and stalled the offset deck at the start of a run (Offset bench, section 4).

The clock deck's eight runs each solved the same operating point by gmin stepping. It is now solved once, in a run of its own, and the others start from it as node sets. At tt every figure of the model bench stayed the same to the last printed digit, and the clock deck took 1.8 + 26.3 CPU s against 55.2 s before (`signoff sim` of the model bench at tt on commit ca2e0da against the CI check of commit 35f44d0, schematic).

### 10.2 Cost of the trips behind the CTLE

The earlier trip deck, with the data and error slicers alone behind 50 Ω from rx_bias's vcm and an inverter as each decision's load, took 42 clocks and 54.9 CPU s at tt, about 1.3 s a clock (`signoff sim` of the model bench at tt on commit ca2e0da, schematic). A scratch deck with the second ctle_stage driven from vcm, the lane's whole DFE, the clock buffer and the pulse runs' deserialiser input stage took 110.2 CPU s for 20 clocks at tt, about 5.5 s a clock, on a machine loaded by other simulations. The earlier deck with both slicers searched at once at five data codes and nine error codes of each sign took 139 clocks and 207.7 CPU s at tt (scratch deck beside a CI run, schematic), and put the error DAC at 2.11 mV a code from 0 to 64 and 2.83 mV a code from 64 to 127.

The runs behind the CTLE cost the figures below (schematic, `make cases` on commit fca4a9f, four model stages side by side with other simulations on the machine).

| Run | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Data run (clocks, CPU s) | 13, 59.2 | 11, 43.8 | 13, 54.6 | 15, 63.1 |
| Error run (clocks, CPU s) | 28, 118.1 | 42, 152.5 | 32, 132.9 | 42, 166.3 |
| Offset deck, model bench only (CPU s) | 12.7 | 7.0 | 11.7 | 15.9 |

The stage therefore costs about 120 to 180 CPU s more a corner than with the earlier deck. In the sign-off run of the CI check of commit f8a144c the model bench took 382.6, 559.1, 514.4 and 573.4 CPU s at tt, ss, ff and ff_hot, 33.8 CPU minutes in all, against 13.3 over the four corners in the check of commit 4f4d87a. The same run took 521.5 to 669.0 CPU s a corner in the check of commit 45eafb4, where the unchanged dac bench also took 1.6 times as long, so these costs move with the machine's state. Nine error codes of each sign would add about 110 clocks or 500 CPU s a model stage, about 65 CPU minutes over the CI's eight model stages (the model and lane benches at four corners), and five data codes of each sign two more data runs, about 120 CPU s a stage. The stage keeps four codes a slicer, and model_dac_codes stays pending. Behind the CTLE the error DAC rises by 1.94 mV a code up to 64 and by 2.72 mV a code from 64 to 127 at tt, and the logic's data-level code lies above 64 at tt and ss (71 and 67), where the model draws a straight line between the trips at 64 and 127.

## 11 Design failures

### 11.1 Behavioural sampler chattered on a quiet input

The first behavioural pulse run had not finished after 11 CPU minutes. The sampler's analog-to-digital bridge had a threshold band of 1 uV around zero, and the CTLE output sits at zero for most of a pulse run, so numerical noise toggled it at almost every time step. The band was widened to 0.5 mV, and the whole behavioural lane now runs in about 25 s.

### 11.2 Clock-path delay seen by the lane

With the transistor front end and a behavioural clock buffer, the lane sampled 2.3 ps after the model's choice. The behavioural clock bench loaded the buffer with its own 30 fF only, while the lane adds the 4 fF clock wire. A clock bench must load ck0 and ck180 as the lane does, which the transistor clock bench (benches/clock.sp) does with the slicers, the mux-latches, the deserialiser latches and both wires.

### 11.3 Over-equalisation at tt

The transistor front end gives h1 = -3.9 mV at tt, so the CTLE's peaking slightly overshoots the channel there and the up slicer's code is negative (-2). The loop-unrolled DFE handles either sign, and the inner eye is read against the code thresholds as they are.

### 11.4 Operating point of the whole lane

The first all-transistor lane run failed in its operating point, although the pulse runs with every code at zero had converged. Two causes were found by bisecting the deck. With the codes applied from t = 0, the StrongARMs of the phase whose clock is high at t = 0 had unequal DAC currents and had to regenerate inside the operating point. The magnitude bits are now loaded 20 ps after the start, while the sign bits stand from t = 0 because a sign change moves the DAC's steering bias, which takes several ns to settle. With the final deserialiser the operating point also failed while ck180 was high at t = 0, even with the dividers' state given by .ic. The bench clock now starts with ckp high, so ck0 is high at the operating point, and the lane converges at tt, ss and ff.

### 11.5 A stale waveform could be read

Every deck of the script wrote waves.txt into the stage's folder, and the script read that file after each run without removing it first. A run that stopped before wrdata while still printing its end marker would have been read as the previous run's waveform, as happened to the deserialiser's level bench. Each deck now writes a file named after its run (lane_waves.txt for the lane), the file is deleted before the run, and a run that does not write it fails.

### 11.6 Pad offset over a window of arbitrary length

The pad offset was averaged over the 270 compared bits, which hold two PRBS7 periods and 16 more bits. The pattern's own mean over those 16 bits moved the figure by about 2 mV, and its sign depended on where the window fell (-0.32 mV against 1.65 mV over whole periods, behavioural lane at tt). The average now runs over the whole periods inside the window (254 bits). Over whole periods PRBS7 carries one more one than zeros, so the figure includes 1/127 of the swing at the pads, 1.65 mV at tt (schematic, `lane.py lane --corner tt`).

### 11.7 DAC trips at another common mode than the settle bench

The settle bench must hold its input within two steps of the code-63 trip, and that trip follows the input common mode. The DAC step bench drives the slicers from 0.47 V, while the CTLE output sits at 0.464 V at tt. At that common mode the data trip at code 63 fell from 152.5 mV to 145.9 mV and the data step from 2.465 mV to 2.377 mV (schematic, DAC step bench, tt). The 6.6 mV shift is larger than the two-step margin of 4.8 mV, so the settle bench could have never seen its decisions turn. The model stage now runs the DAC step bench at the CTLE output's common mode from its own CTLE run, and every DAC figure it prints is taken there. At ss the CTLE output sits at 0.445 V, where the data step is 1.990 mV and the error reach 263.7 mV (schematic, `make cases`), against 2.359 mV and 301.7 mV at 0.47 V. The trips and the settle bench are now read on the CTLE output itself (section 2.1), so the common-mode check is gone.

### 11.8 The clock deck's operating point with KLU

The clock deck's operating point was first solved in its own run with KLU, as the loop bench then solved its own, and written out as node sets for the eight runs of the search. At tt it gave every figure to the last digit, but at ff_hot the run stopped with "Transient op failed, timestep too small", so the model and lane benches printed nothing there (CI check of commit bc13f02, clean clone). The same operating point with ngspice's default solver converged at ff_hot in 4.5 CPU s, and the four corners' clock figures then equalled those of the CI check of commit 35f44d0 (clock_delay_ps 24.995, 31.246, 20.337 and 22.652 ps at tt, ss, ff and ff_hot, scratch runs of the deck). The operating-point run now uses the deck's own solver.

### 11.9 Searches behind one CTLE output moved each other's trips

The first runs of the deck behind the CTLE searched all five slicers at once with codes of both kinds: data codes ±8, ±16, ±32, ±48 and ±63 spread over the four data slicers, and error codes 64, 127, −127 and −64 (scratch runs on the working tree before commit fca4a9f, tt, schematic). The slicers moved each other's trips by several millivolts. odd_lo read 86.46 and −93.59 mV at ±48, against about 90.3 and −88.2 mV on a line through its neighbouring codes, and even_up read 32.93 mV at +16, against 29.43 mV with every other slicer idle at code 0. With the others idle the data slicers read 29.43 / −29.30 mV at ±16 and 88.53 / −88.40 mV at ±48. The error slicer read 124.33 / −124.20 mV at ±64 and 296.27 / −295.90 mV at ±127 with the data slicers idle, against 125.33 / −128.20 and 295.57 / −299.19 mV with them searching.

Every decision kicks the shared CTLE output, and a slicer's kick moves every other slicer's trip by about 1.1 % of that slicer's own threshold. even_up's trip at +16 rose by 3.5 mV while the four others sat near +322 mV in sum. In the lane the +h1 and −h1 slicers of a phase sample together at mirrored thresholds. The data run therefore places the data slicers in mirrored pairs, the error run searches the error slicer with the data slicers held at code 0, and no two kinds search at once (section 2.1).
