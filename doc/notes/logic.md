# Logic

## 1 Design

The logic finds every code of the lane and carries the deserialised data to the core. Its input stage registers the deserialiser's 12 bits on clk2g (2 GHz) and does nothing else there. A two-bit counter on clk2g divides it by four into the 500 MHz word clock, clk_word, which clocks everything after the gearbox, the APB3 register block included. Reset is asserted asynchronously by rst_n and released synchronously to each clock through its own two-flop synchroniser.

The gearbox collects four deserialiser words into one word of 32 data bits and 16 error bits. Bit 0 is the earliest, data bit 2i and error bit i come from the same ck0 sample, and data bit 2i-1 (bit 31 of the previous word for i = 0) is the bit before it. The deserialiser's dividers have no reset, so which bit of the serial stream lands in bit 0 is arbitrary. Nothing in the logic depends on it.

The bring-up is run by rx_sequencer after software sets CTRL.start.

| State | Code | Action | Leaves for | On time-out |
|---|---|---|---|---|
| IDLE | 0 | codes at their trims and h1, nothing adapts | CAL on start | |
| CAL | 1 | cal asserted, the five slicers trimmed one at a time | LIVE_WAIT | FAILED, the slicer's cal time-out or a force flag |
| LIVE_WAIT | 2 | cal released, waits for CTRL.data_live | ADAPT | FAILED, live time-out |
| ADAPT | 3 | sign-sign LMS of h1 and dLev | CHECK when converged | FAILED, adaptation time-out or saturation |
| CHECK | 4 | PRBS checker must lock | READY | FAILED, check time-out |
| READY | 5 | LMS tracks unless CTRL.freeze | FAILED on saturation | |
| FAILED | 6 | codes held, LMS frozen | CAL on start | |

Each wait has its own limit register, counted in word clocks. A new start clears the flags, the trims, h1, dLev and TRAIN_CLOCKS. A start is taken in any state and begins the bring-up again, except while CTRL.override is set, when it is ignored because it would clear the codes that software has written. In FAILED, cal is released and no phase is forced.

On entering CHECK the checker is restarted. It unlocks, seeds itself again and clears PRBS_ERRORS, so that lock and count belong to the codes that adaptation ended on. CTRL.freeze acts in READY only. Set together with start, it holds those codes through READY, and the lane stage takes them as the logic's codes. Without it the LMS goes on stepping both epochs, and h1 and dLev dither by about one code.

### 1.1 Offset calibration

With cal asserted the CTLE input is shorted and the far end is quiet, so each slicer decides on its own offset, the CTLE's included. rx_offset_cal trims one slicer at a time in the order even_up, even_lo, odd_up, odd_lo, err. A slicer decides 1 when its input exceeds code x step plus its offset, so a word whose observed bits are mostly ones steps the trim up by one code and mostly zeros steps it down. Each step reads one word taken after the discard, which holds 16 decisions of the slicer under trim, and more than 8 ones count as mostly ones. The search starts at code 0 and runs until its first reversal of direction. It then goes on stepping for a set number of words, dithering about the trip point, and the trim is set to the rounded mean of the codes at which those words were observed. A step that would leave the range while dithering keeps the code. A search that reaches the end of its range (+-63, +-127 for err) before its first reversal, or runs past CAL_LIMIT, sets that slicer's cal time-out flag.

A data slicer is observed at its own phase's mux-latch. The other phase is forced: both its codes go to -63 (decisions all ones, so its select picks the up slicer) or to +63 (all zeros, so the lo slicer is picked). While a phase is forced its own stream must stay at the forced value in every observed word. A word in which it does not sets that phase's force flag at once, because one of its slicers' offsets is beyond reach, and no other slicer is blamed. A word that both breaks the forced stream and ends the search sets the force flag only. The error slicer is read directly from the error bits.

### 1.2 Adaptation

One error slicer serves both loops. Its code is trim_err + dLev + h1 in the + epoch and trim_err + dLev - h1 in the - epoch, and the epochs alternate after every update. In the + epoch only error samples with d_k = 1 and d_k-1 = 1 are used, in the - epoch those with d_k = 1 and d_k-1 = 0. An update takes the sign of the sum of e (+1 above the threshold, -1 below) over the eligible samples of a window of words, steps dLev by that sign, and steps h1 by that sign in the + epoch and against it in the - epoch. The data slicers follow at once: even_up and odd_up at their trims + h1, even_lo and odd_lo at their trims - h1.

The signs of each word's eligible samples are summed as the word arrives and registered, and the window sum and the update follow a word clock later on the inputs of the clock that sampled the word. The word sampled in the clock of an update is dropped, because its samples were chosen under the old epoch and its settled flag cannot show the new codes yet.

Adaptation converges in two steps. First the threshold of each epoch (dLev + h1 in the + epoch, dLev - h1 in the - epoch) must have reversed its direction a set number of times, counted over the updates of its own epoch. An update that leaves dLev below DLEV_MIN clears both counts, so that reversals on a quiet input are not carried over to a far end that starts late. Reversals of h1 itself are not counted, because h1 reverses at every update while both thresholds still climb. Then a set number of further updates run, and h1 and dLev are set to the rounded means of their values after each of them. If the mean of dLev is at least DLEV_MIN the loop has converged, and otherwise the count of reversals starts again. DLEV_MIN keeps a quiet input from passing for a trained one, because there the LMS settles dLev near zero. When any code that the LMS drives would leave its range (data codes +-63, err +-127), rx_codes saturates it and raises its flag, and the LMS freezes at once, because a saturated threshold makes every error one-signed and h1 would run away.

### 1.3 Discard after a code change

After every code change (a calibration step, forcing, an LMS update, an epoch change, an override) the words of the next DISCARD word clocks are dropped. The delay from a code to the gearbox's output is the DAC's settling (a sign change included), the deserialiser and the gearbox. DISCARD resets to a value that covers the delay measured on the whole lane.

The count starts on the clk_word edge at which the code outputs change, and the first word used is the one that the gearbox presents DISCARD word clocks after that edge. A change of state restarts the count in the same way. A change that leaves every code output as it was (an epoch change while h1 is 0, say) drops nothing.

## 2 Ports

The ports of rx_logic are listed below.

| Port | Direction | Width | Clock | Function |
|---|---|---|---|---|
| clk2g | in | 1 | | 2 GHz clock from the deserialiser |
| rst_n | in | 1 | | reset, active low, asserted asynchronously |
| dout | in | 8 | clk2g | deserialiser data bits, bit 0 earliest, launched on clk2g falling |
| eout | in | 4 | clk2g | error samples, eout i taken with dout 2i |
| clk_word | out | 1 | | 500 MHz word clock, clk2g divided by four |
| rx_data | out | 32 | clk_word | received word, bit 0 earliest |
| prbs_data | out | 32 | clk_word | generator word, PRBS7 or PRBS31 |
| cal | out | 1 | clk_word | shorts the CTLE input |
| code_even_up, code_even_lo, code_odd_up, code_odd_lo | out | 7 | clk_word | data slicer codes, sign (bit 6, 1 negative) and magnitude |
| code_err | out | 8 | clk_word | error slicer code, sign (bit 7) and magnitude |
| psel, penable, pwrite | in | 1 | clk_word | APB3 |
| paddr | in | 8 | clk_word | APB3 byte address |
| pwdata | in | 32 | clk_word | APB3 |
| prdata | out | 32 | clk_word | APB3 |
| pready, pslverr | out | 1 | clk_word | always 1 and 0 |

## 3 Registers

The registers are listed below. Codes in registers are two's complement.

| Offset | Name | Access | Reset | Fields |
|---|---|---|---|---|
| 0x00 | CTRL | RW | 0 | 0 start (write 1, reads 0), 1 prbs31, 2 override, 3 freeze, 4 loopback, 5 data_live, 6 minus_first |
| 0x04 | STATUS | RO | 0 | 2:0 state, 4 ready, 9:5 cal time-out of even_up, even_lo, odd_up, odd_lo, err, 10 force even, 11 force odd, 12 live time-out, 13 adaptation time-out, 14 saturation, 15 check time-out, 16 prbs lock |
| 0x08 | CAL_LIMIT | RW | 4096 | 15:0 word clocks for one slicer's calibration |
| 0x0C | ADAPT_LIMIT | RW | 32768 | 15:0 word clocks for adaptation |
| 0x10 | H1_DLEV | RW under override | 0 | 7:0 h1, 23:16 dLev |
| 0x14 to 0x24 | TRIM0 to TRIM4 | RW under override | 0 | 7:0 trim of even_up, even_lo, odd_up, odd_lo, err |
| 0x28 | PRBS_ERRORS | RO, write clears | 0 | 15:0 bit errors, saturating at 65535 |
| 0x2C | TRAIN_CLOCKS | RO | 0 | 31:0 word clocks from start to ready, 0 unless ready is set and no flag |
| 0x30 | LIVE_LIMIT | RW | 16384 | 15:0 word clocks waiting for data_live |
| 0x34 | DISCARD | RW | 12 | 7:0 words dropped after a code change |
| 0x38 | DLEV_MIN | RW | 16 | 7:0 smallest dLev accepted as converged |
| 0x3C | CHECK_LIMIT | RW | 1024 | 15:0 word clocks for the PRBS checker to lock |

A flag is any of STATUS bits 5 to 15. minus_first starts adaptation with the - epoch. DISCARD's reset value is the parameter DISCARD_RESET of rx_regs, set from the code delay measured on the lane (section 5.2). With override set, rx_codes takes h1, dLev and the trims from the registers and neither loop writes them. loopback feeds the checker from the generator.

## 4 Model of the lane

The cocotb bench and the model bench drive the logic with kiebitz.lanemodel, a UI-rate model of the lane at one corner. The CTLE output at bit k's sampling instant is the transmitted symbols convolved with the measured pulse cursors, y[k] = sum_n c[n] b[k-n], plus CTLE noise common to every slicer. Each slicer adds its own noise and offset and decides against its DAC's threshold for its code, a piecewise-linear curve through the trips that the DAC step bench measured at that corner. The mux-latch of each phase takes the up slicer when the other phase's last decision was 1. Error samples are taken on even bits only. A code takes effect on the first bit sampled a settling time after the logic changed it, and the bits reach dout a deserialiser latency after they were sampled. With cal asserted, or with the far end quiet, y[k] holds only the noise.

### 4.1 Case file

A case holds the measured blocks of one corner as JSON. The model bench writes it and Case.from_json reads it. Its keys are listed below.

| Key | Unit | Content |
|---|---|---|
| generated | | generator and run that wrote the file |
| corner | | corner name |
| ui_s | s | unit interval |
| instant_s | s | sampling instant after the bit's launch, for information |
| pre_cursors | | pre-cursors ahead of h0, 2 |
| cursors_v | V | pulse cursors c[-2] to c[post] at the CTLE output, differential |
| data_dac_trips_v | V | input-referred trips of a data slicer by code, at least at -63, -16, 16 and 63 |
| err_dac_trips_v | V | input-referred trips of the error slicer by code, at least at -127, -64, 64 and 127 |
| ctle_noise_v_rms | V | CTLE output noise, differential |
| slicer_noise_v_rms | V | slicer noise, assumed |
| settle_s | s | settling of a code change in the slicer, a sign change included |
| deser_latency_s | s | from a bit's sampling instant to the deserialiser word that carries it |

Each DAC's threshold is piecewise linear through its trips. The trip at code 0 is the mean of the trips at +-16 for a data slicer and at +-64 for the error slicer, and it is taken as the slicer's systematic offset. The reader refuses a missing or unknown key, a wrong type, a number that is not finite, cursors that stop short of h1, and trips that do not rise with the code.

### 4.2 Calls

The model is driven by the calls below. Times are in seconds on the bench's own time axis.

| Call | Action |
|---|---|
| LaneModel(case, offsets=None, seed=1, alignment=0) | offsets in volts per slicer on top of the systematic offset, noise drawn from a generator seeded with seed |
| set_far_end(time_s, kind) | quiet, prbs7 or prbs31 from the first bit sampled at or after time_s |
| set_codes(time_s, codes, cal) | signed codes of the five slicers, acting from time_s + settle_s, and cal, acting from time_s |
| word(time_s) | (dout, eout) of the word launched at time_s, called every 8 UI |
| best_codes() | trims, h1 and dLev at which the loops settle, as real numbers |

Bit j of the word launched at t was sampled at t - deser_latency_s - (7 - j + 2a) UI, where a is the alignment. Alignment 0 is the measured lane. The other three start each word 2a bits earlier in the stream, as the deserialiser can after power-up. Cal acts without the DAC's settling, because the short and the CTLE settle within the pulse's span. The CTLE noise is drawn once a bit and shared by the slicers of that bit, while every slicer draws its own noise for each decision. Before the first call every code is 0, cal is released and the far end is quiet, and the decision before the first bit is 0. A change that would reach a bit already decided, a word off the 8-UI grid and a code beyond its DAC's range raise an error.

### 4.3 Equilibrium

The trim of a slicer is the real code at which its threshold plus its offset is zero. A and B are the error codes at which the error threshold plus its offset equals the median of the noise-free y[k] over one PRBS7 period, over the bits with (d_k, d_k-1) = (1, 1) for A and (1, 0) for B, the previous bits as sent. The LMS then settles at the codes below.

| Code | Value |
|---|---|
| dLev | (A + B)/2 - trim_err |
| h1 | (A - B)/2 |

### 4.4 PRBS31 cost

The first PRBS31 source regenerated the whole pattern from its seed, at twice the length, whenever it ran out. The project's PRBS generator steps one bit at a time in Python, so word() then cost about three times as much with PRBS31 as with PRBS7 (40,000 calls on the synthetic case, a timing run that is not committed). The pattern now grows in blocks of 1024 bits, each seeded with the last 31 bits, and is kept for every model of the process. The word cost test of the lane model prints both costs as information.

## 5 Implementation

The RTL is in rtl/, one module a file. rx_logic holds the gearbox, the register block, the sequencer, both loops, rx_codes and the PRBS generator and checker. rx_reset_sync releases rst_n to each clock through two flip-flops, and rx_prbs_next forms the next PRBS word for both the generator and the checker.

### 5.1 Gearbox and clocks

A deserialiser word launched on a clk2g falling edge is registered on the next rising edge and shifted into a collection of three words. On the rising edge at which the divide-by-four counter wraps, which is the edge at which clk_word falls, the newest word and the three collected ones move into a holding register. clk_word (bit 1 of the counter) rises two clk2g cycles later and takes the holding register into rx_data, with the earliest word in bits 7 to 0. The holding register is the only clk2g register that the word domain reads, and it changes 1 ns away from the clk_word rising edge on either side.

The latencies that follow from this are listed below, from the clk2g falling edge that launches a deserialiser word to the clk_word rising edge at which it appears on rx_data.

| Word in rx_data | Latency |
|---|---|
| newest (bits 31 to 24) | 3.5 clk2g cycles, 1.75 ns |
| oldest (bits 7 to 0) | 6.5 clk2g cycles, 3.25 ns |

### 5.2 Numbers of the loops and the checker

The numbers that the RTL fixes are listed below with their reasons.

| Item | Value | Reason |
|---|---|---|
| LMS window | 8 words | 128 error samples on even bits step through every position of the 127-bit PRBS7 period, so an update weighs the whole pattern whatever DISCARD is |
| Reversals for convergence | 8 for each epoch's threshold | the threshold then dithers about its median, where the loop's sign is balanced |
| Average | 64 updates, dLev one code higher from the 33rd | an update moves one epoch's threshold by two codes, so each threshold keeps its parity, and the extra code lets the mean cover both parities |
| Calibration step | one word, ones above 8 of 16 | a word holds 16 decisions of the slicer under trim |
| Calibration dither | 16 words after the first reversal | a code next to the trip decides ones only about half the time, so the first reversal can land a code beyond it, while the mean of the dither lies within a fraction of a code |
| Checker lock | 16 error-free words | 512 bits, four PRBS7 periods, from a seeded history |
| Checker unlock | 8 words in a row with an error | a slipped pattern errs on almost every word, while a bit error rate of 1e-3 gives such a run about once in 1e12 words |
| Word sum register | one word clock before the window sum | the adder tree and the update do not fit one word clock together at ss (section 7.7) |
| DISCARD reset | 12 word clocks | see below |

The first word used after a code change was presented DISCARD word clocks after the change, and its earliest bit left the deserialiser 3.25 ns before that. That bit was therefore sampled 2 ns x DISCARD - 3.25 ns - 7 UI - the deserialiser latency after the change. With DISCARD at 12 and the deserialiser's latency of 4 UI (0.25 ns) a code may take up to 20.1 ns to settle. A sign change of a data code from -63 to +63 settles to within two codes in 4.6 ns at ff, 5.7 ns at tt and 7.6 ns at ss (settle bench of the model stage, schematic), and on the whole lane at tt the words follow a step of every code 2.6 ns after it (make code-delay, schematic), so 12 holds about twice the delay.

A calibration step costs a word, a discard and the edge of the change, 14 word clocks, so a slicer whose trip lies n codes from 0 takes about 14 x (n + 17) word clocks. An LMS update costs a window instead of a word and one clock more for the word sum's register, 22 word clocks. From h1 = dLev = 0 a threshold climbs two codes an update, so a main cursor of 60 codes takes about 60 updates, and convergence and the average add about 85 more. The bring-up on the lane model with the unit tests' linear case (built in tests/rtl/drivers.py: h0 = 120 mV, h1 = 20 mV, steps of 2.4 mV, 1.5 mV rms of noise, offsets from -20 to 30 mV) took 4,831 word clocks from start to ready. It ended with h1 and dLev within 0.33 and 0.17 codes of the loop's equilibrium and every trim within one code of its trip (register level in Icarus, tests/rtl/bring_up_cases.py, case trains_to_the_equilibrium, run with pytest -s on commit 189b84f).

### 5.3 Saturation and limits

rx_codes saturates every code it drives and raises one flag for each of the five. The LMS freezes and sets the saturation flag when any flag is raised while it runs, or when an update would take h1 or dLev beyond +-127. While calibrating, h1 and dLev are held at 0 in the sums, so the slicer under trim sees its trim alone.

## 6 Verification

`make rtl` reads rtl/*.sv with Yosys's read_slang at every warning, synthesises rx_logic with `synth`, runs `check -assert` and fails on any slang warning, latch, logic loop, second driver or undriven net. slang ties a signal that nothing drives to x, which `check` does not report, so the target also searches the elaborated netlist for named nets that carry x or z. It then compiles the same sources in Icarus with -g2012 -Wall and fails on any message. The design synthesises to 4,984 generic cells (Yosys `stat`, `make rtl` on commit 189b84f).

The tests are listed below. Each cocotb module runs in Icarus through tests/test_rtl.py.

| Test | Checks |
|---|---|
| tests/rtl/gearbox_cases.py | bit order, error bit i with data bit 2i, the previous word's last bit, both latencies of section 5.1, clk_word at clk2g / 4 |
| tests/rtl/prbs_cases.py | generator words against kiebitz.prbs from reset, after a switch to PRBS31 and back |
| tests/rtl/check_cases.py | lock after exactly 16 clean words, planted errors counted exactly, clear, loss of lock after 8 bad words, saturation at 65535, no lock on a quiet input, PRBS31 from any bit, restart |
| tests/rtl/codes_cases.py | sums, saturation flags in both directions, sign and magnitude, trims alone while calibrating, forcing, the discard's first used word |
| tests/rtl/regs_cases.py | reset values, unmapped reads, field widths, start reading 0, read-only registers, codes writable under override only, start ignored under override, PRBS_ERRORS counting and write clear |
| tests/rtl/bring_up_cases.py | bring-up to ready on the lane model with a linear case, force flag of an unforceable phase, calibration time-out, live time-out, a quiet far end ending in the adaptation time-out, an error threshold beyond reach ending in the saturation flag, TRAIN_CLOCKS at 0 after every failure |
| tests/test_reset.py | the reset bench's log parser on clean, unknown, garbled and empty logs, and one run of the bench |

benches/reset.py compiles rtl/*.sv with benches/reset_tb.sv in Icarus, holds rst_n low for 16 clk2g cycles with every input known, runs 64 word clocks and reads every mapped register over APB. It prints unknown_outputs, the count of output and register bits that are X or Z, and exits non-zero when the compile or the run fails or its log cannot be parsed.

## 7 Design failures

### 7.1 Enumerated state in Icarus

A probe module with its state in an enum compiled in slang, but Icarus 13 refused a conditional expression assigned to the state ("This assignment requires an explicit cast"). The states are localparam codes of three bits, which both tools read without casts.

### 7.2 Vector written and read in one always_comb

The first PRBS step unrolled the recurrence in an always_comb block that wrote and read the same vector. Icarus warned that constant selects in always_* processes are not fully supported and made the block sensitive to its own output. The recurrence now sits in a function with a local vector.

### 7.3 Undriven nets passed the synthesis check

In a copy of the sources with a wire that was read but never assigned, `make rtl` passed, because slang drives such a wire with x and `check` sees a driver. The target now writes the elaborated netlist as JSON and fails on any named net that carries x or z, and the same copy then failed.

### 7.4 Codes read while tracking

The first bring-up on the lane model read h1 and dLev after READY without CTRL.freeze and found dLev further from its equilibrium than the average leaves it. In READY the LMS keeps stepping, so each threshold dithers by two codes and a read can land on either side. The bring-up cases now set freeze with start and read the codes that adaptation ended on.

### 7.5 Trims one code past the trip

The first offset search ended at its first reversal, on the code whose decisions were ones. On the logic bench's synthetic case the error slicer's trim ended 1.12 codes from its trip, and the error code of the case near the top of the error DAC's reach took dLev 1.58 codes from its equilibrium with it (benches/logic.py cases, register level). At the code next to a trip the slicer decides ones about half the time, so noise can turn the majority of a word and carry the search one code further. The search now dithers for 16 words after its first reversal and takes the rounded mean of the codes observed, and both cases then ended within 0.62 codes.

### 7.6 Reversals carried over from a quiet input

The first convergence rule counted reversals whatever dLev was. With data_live set and the far end quiet, both thresholds dither about zero and complete their counts, so when the data started the average would have begun as soon as dLev passed DLEV_MIN, while the thresholds were still climbing. An update that leaves dLev below DLEV_MIN now clears the counts. The logic bench's quiet and late far-end cases end within one code of the equilibrium (benches/logic.py cases).

### 7.7 LMS path longer than a word clock

The first rx_lms summed each word's error samples in two serial popcounts, above and below the threshold, and took the window sum, the direction, the reversal counts and the mean in the same word clock. rx_logic was synthesised to the RVT cells with the SS NLDM Liberty (Yosys with read_slang, dfflibmap and abc) and timed in OpenSTA with ideal clocks, clk_word at 2,000 ps, 100 ps input delays and a late derate of 1.05, by a script that is not committed. On commit 6276015 the path from the epoch register to the average's counter arrived at 3,040 ps, a setup slack of -1,079 ps, and the h1 and dLev registers of rx_regs missed by 779 ps through lms_write.

rx_lms now sums the signs of a word's eligible samples in one adder tree and registers the sum, so that the update acts a word clock later. Every value that follows an update is formed for the steps -1, 0 and +1 while the window sum is added, so that only a select follows the direction, and the average's sums are held at 0 outside AVERAGING, which keeps the direction off their enables. The same run on commit 189b84f, on the synthesised netlist, put rx_lms's longest internal path at 1,271 ps, the word sum at 1,173 ps and the path through lms_write into rx_regs at 1,362 ps, so rx_regs was left as it was. The longest path that ends in rx_lms, 1,547 ps, starts at the sequencer's state and runs through rx_codes's compare of the codes into the settled flag.

The added clock moves every later window onto other words. The training runs below are `benches/logic.py train` on each corner's case, model with the RTL.

| Corner | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| TRAIN_CLOCKS, commit 6276015 | 4431 | 4389 | 4297 | 4255 |
| TRAIN_CLOCKS, commit 189b84f | 4696 | 4638 | 4440 | 4264 |
| LMS updates, 6276015 and 189b84f | 150, 157 | 148, 152 | 143, 143 | 141, 135 |
| h1, dLev, 6276015 | 1, 67 | 0, 65 | 10, 53 | 8, 34 |
| h1, dLev, 189b84f | 0, 67 | 0, 65 | 10, 53 | 8, 34 |

The trims were 0 in every run. At tt the model's best h1 lies at 0.58, between the two codes found. A copy of the earlier rx_lms (not committed) was given one more word clock of discard after its own updates and dropped the word after each update, so that it used the words that the new rx_lms uses. It found the codes of commit 189b84f at all four corners, one word clock sooner. The updates were counted in copies that print each update (not committed).
