# DFE loop

## 1 Design

The DFE is loop-unrolled with one tap and runs at half rate. Each phase (dfe_phase) has two slicers, one at +h1 and one at −h1, and a mux_latch that picks one of them with the other phase's decision and then holds the result while the other phase uses it. The level dfe places the even phase on ck0, the odd phase on ck180 and the error slicer on ck0. It also adds the long-net loads of the slicer inputs and of the four decision nets.

A dummy error slicer (xdummy, an err_slicer) sits on ck180 with its inputs on the slicer input nets. Each clock then carries three StrongARMs with their DACs and SR latches, and the CTLE output sees the same load and the same reset kick on both edges, so the error slicer no longer adapts against a kick that the odd phase does not see. The dummy's DAC is held at code zero with its bias pin grounded, so it draws no current and puts no load on vbn_dac. Its q and qb are left open.

mux_latch merges the 2:1 mux with the decision latch. Each data input drives its own branch of two devices in series on each side, with the data device next to the storage node x and the branch enable next to the rail. The enables are formed ahead of the stack. A NAND of clk and sel gives gab, and an inverter gives ga (likewise gbb and gb from selb). While clk is low all four enables are off, so a select that changes during the hold never reaches x. An inverter makes q from x, and a second inverter makes qb from q.

A keeper of 1-fin devices, three in series on each side, holds x while both branches are off. It is gated by the same four enables, so it is off whenever a branch is on and never fights a branch.

The branches close late on purpose. The p branch closes when gab rises through a 1-fin pull-up, and the n branch one inverter later. Both borrow from the hold time, which is large because a mux-latch that opens changes its output only after its NAND, a branch and the output inverter (section 6.4).

Every device is SLVT. The cell needs no bias.

## 2 Ports

The mux_latch ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| a | in | data chosen while sel is 1 (the +h1 slicer's q) |
| b | in | data chosen while sel is 0 (the −h1 slicer's q) |
| sel | in | select, the other phase's q |
| selb | in | complement of sel, the other phase's qb |
| clk | in | transparent while high, holding while low |
| q | out | decision |
| qb | out | complement of q |
| vdd | inout | supply |
| vss | inout | ground |

The ports of the two levels are listed below in netlist order, with the code buses grouped.

| Level | Ports |
|---|---|
| dfe_phase | inp inn clk up_s up_m5..up_m0 lo_s lo_m5..lo_m0 sel selb q qb vbn_dac vdd vss |
| dfe | inp inn ck0 ck180 even_up6..0 even_lo6..0 odd_up6..0 odd_lo6..0 err7..0 d_even d_evenb d_odd d_oddb e_even e_evenb vbn_dac vdd vss |

In dfe the top code bit is the sign, 1 meaning negative. The even mux-latch takes d_odd and d_oddb as its select and the odd one takes d_even and d_evenb. e_even and e_evenb are the q and qb of the error slicer's SR latch.

## 3 Sizes

The mux_latch devices are listed below. The cell has 30 devices.

| Group | Gate | NMOS fins | PMOS fins |
|---|---|---|---|
| Data devices, one per branch and side | a, b | 4 | 4 |
| Branch enables | ga, gb (n), gab, gbb (p) | 4 | 4 |
| Enable NANDs, series NMOS, parallel PMOS | clk, sel or selb | 2 | 1 |
| Enable inverters | gab, gbb | 2 | 2 |
| Output inverter | x | 6 | 6 |
| qb inverter | q | 3 | 3 |
| Keeper, three in series a side | q and the four enables | 1 | 1 |

The level dfe adds 3 fF on each of inp and inn ({cw_slicer_in*wire_all*cscale}) and 1 fF on each of d_even, d_evenb, d_odd and d_oddb ({cw_decision*wire_loop*cscale}). The 4 fF on ck0 and ck180 belongs to the level above. The dummy error slicer is the same cell set as the error slicer (strongarm, err_dac, sr_latch).

## 4 Use

sel and selb must be complementary. As a plain latch, for the deserialiser, a and b are tied together, sel is tied to vdd and selb to vss.

q was sized for the other phase's sel input, one deserialiser latch (a and b tied) and 1 fF of wire. qb drives the other phase's selb and 1 fF. The clock input is 4 NMOS and 2 PMOS fins, against the 4 and 4 that the clock buffer's load table assumes.

When data arrive at the set-up limit, q crosses mid-rail up to 20 ps after clk falls (section 5). The other phase's mux-latch still has two thirds of its half period to pass the new select.

## 5 Loop bench

The loop bench (benches/loop.py, with the set-up deck benches/loop.sp) measures the critical loop at 10 mV of overdrive beyond each slicer's own trip point, for both phases, both slicers of a phase and both decision edges, eight cases in all, at every corner. The bench clock is the lane's (0 to vdd, 15 ps edges, 50 Ω a side) into clk_buf, with the 4 fF clock wire and the 2 fF deserialiser clock wire on each phase. The deserialiser's retiming latches load the decisions and the clocks.

The slicers are driven by a second ctle_stage, biased by rx_bias as in the lane. The stage's input comes from an ideal differential source at the output common mode of a first ctle_stage whose inputs sit at vcm. A lag network, (1 + sτ)/(1 + skτ), shapes the source so that the stage's own peaking is undone (section 7.6). τ and k are fitted at each corner to the stage's step response, as the values that leave it flattest from 20 ps to 250 ps after the step. The up slicers of both phases take the lane's h1 code, the lo slicers −h1 and the error slicer its err code, read at run time from the lane's code table (tests/cases/lane_codes.json) at the bench's corner. Every trim is zero.

Each case follows two strong slots (±100 mV at the source): one on its own phase with the opposite decision, so both slicers of the phase and its mux-latch start from the other value, and one on the other phase that sets the select. The phases take turns, three slots a case.

The trip search and the timing of all eight cases share one transient. ngspice takes its commands through a pipe, and the bench pauses the run after each case, reads it and sets the level of the next case on the same phase. Cases follow one another three slots each with the phases in turn, and each three slots of a phase go to the next case of that phase that still has a trip point to find or a timing to take. A phase with nothing left runs a case again as a filler while the other phase finishes. The source is a sum of twelve DC levels, each applied through its own window to every twelfth slot with 20 ps ramps, so that a level can be altered between the end of one of its slots and the start of the next.

The trip point of each slicer is searched on that pattern, so each is found with its own select history and kick. The slicer input is read 4 ps ahead of the sampling clock's mid-rail crossing, before that edge's own kick arrives. The first probe of an up slicer goes to its code times 2.2 mV, and that of a lo slicer to the up slicer's trip point mirrored, once that is bracketed. Until the decisions turn, later probes step beyond the outermost one, twice by 1.6 mV and then by steps that double, and afterwards they halve the bracket until it is 2 mV wide or less. A single step of 1.6 mV leaves room for a probe to land 0.4 mV off its target and still close the search. The trip point is the middle of the bracket. The two cases of a slicer differ in their own previous decision, and the bracket pools both. Where the previous decision moves the trip, 0 decisions of one case lie above 1 decisions of the other. The bench prints the largest such overlap as trip_overlap_mv, and a single case's overdrive may lie up to that much off 10 mV. Once a slicer's trip point is found, its cases are timed 10 mV beyond it. A source level comes from the stage's pulse response and what the case's last test added to that prediction (for a first test, the last test of the same slicer), and a case is timed once more if its overdrive lands more than 0.4 mV off.

Each timed case gives the StrongARM delay (the sampling clock at vdd/2 to the falling output at vdd/2) and the SR latch delay (that output to the slicer's q at vdd/2). A case decides wrong when an edge is missing within the phase, when the decision had its new value before the slicer's q, or when the decision or q fails to hold to the next clock. A wrong case is counted in wrong_decisions and left out of the slack, which is that of the worst case that resolved, or −62.5 ps when none did. Once every case is timed, the run ends with two strong slots and five slots at zero input, and the kick is the peak-to-peak differential at the CTLE output over the last four of them, with every slicer at its code. The bench prints the cases in the order they were read, each marked p (probe), t (timing) or f (filler).

The mux-latch set-up is searched on a separate circuit (loop.sp). It has the same bench clock and clk_buf, six StrongARMs as the slicers' clock load (three on each phase, as the dummy balances them), and for each phase and select one mux_latch with its real loads (the other phase's mux_latch, a deserialiser latch and both decision wires). Its input comes from an sr_latch whose inputs fall with the slowest StrongARM output of the timed cases. Every 250 ps each sr_latch sets and then resets, and each of those edges is one probe of a case, so one transient of 1.42 ns holds an anchor probe and four halvings for all eight cases. The bench pauses after each probe is read and moves that case's next edge against the falling clock by altering its source. The anchor places the bracket from −8 ps to +12 ps of set-up, and the halvings close it to 1.25 ps. A case holds when q is past mid-rail 20 ps after the clock falls and within 10% of its rail at the next rising edge, and when q was still at its old value as the input crossed. The set-up is the time from the input's vdd/2 crossing to the clock's, at the last held point.

A case's slack is 62.5 ps less the sum of its StrongARM delay, SR latch delay and mux-latch set-up, and the bench prints the worst case. Its figures are listed below.

| Figure | Meaning |
|---|---|
| slack_ps | 62.5 ps less StrongARM, SR latch and mux-latch set-up, worst case that resolved |
| wrong_decisions | cases that decided wrong or did not resolve within the phase |
| kick_mv | peak-to-peak differential at the CTLE output with no data, slicers at their codes |
| strongarm_ps | StrongARM delay of the worst case |
| sr_latch_ps | SR latch delay of the worst case |
| mux_latch_ps | mux-latch set-up of the worst case |
| mux_data_to_q_ps | mux-latch delay from a to q while transparent, worst case |
| worst_case | number of the worst case, 1 to 4 on the even phase and 5 to 8 on the odd, each in the order up rising, up falling, lo rising, lo falling |
| overdrive_min_mv, overdrive_max_mv | overdrive of the timed cases, read as the trip point is |
| trip_PHASE_SLICER_mv | trip point of each slicer, read 4 ps ahead of the sampling edge with its own history |
| trip_overlap_mv | largest overlap of the two cases' decisions in a slicer's search |
| lag_tau_ps, lag_ratio, lag_rms_mv | the fitted lag and the rms flatness it leaves on the stage's step response |

With --kick the bench runs only the kick: two strong slots, then ten at zero input, and the peak-to-peak differential over the last eight. --alike CODE puts every data slicer at CODE, so that all four decide alike and their kicks add.

The loop run uses gear integration with a largest time step of 2 ps (section 7.8 gives the exception). Against 1 ps this moved the slack by 0.4 ps, the StrongARM delay by 0.3 ps and the trip points by up to 0.8 mV at tt (loop.py, tt, schematic, with the source unshaped), and it halves the run time. Larger steps stall. A search deck stopped 251 ps in at 3 ps and 21 ps in at 4 ps (loop.py's third search deck, tt, schematic), and section 7.8 has the later cases. A pause sets no time point, so a paused run takes the steps of an unpaused one.

The bench as it stood before ran each search round, the timing and the set-up search as runs of their own (the earlier bench). Its two search runs simulated 24 slots each and its timing run 31, each from its own operating point, with a third search run where a first guess missed, and its set-up deck ran an operating point and five runs of 357.5 ps. The one transient runs 17 to 19 cases (51 to 57 slots) and the kick's seven slots, and the set-up transient is 1.42 ns long. The CPU time and the figures of both are listed below. Each corner of the earlier bench (loop.py of commit 28879d4, schematic) and of this one (`signoff sim` of the loop bench at commit 419ab23, schematic) ran alone while other work kept the machine's load average between 1 and 5. The earlier bench's CPU time is that of its Python process with every ngspice run, and this one's is the bench total.

| Corner | CPU before (s) | CPU after (s) | Cases | slack_ps before | slack_ps after | kick_mv before | kick_mv after | mux_latch_ps before | mux_latch_ps after |
|---|---|---|---|---|---|---|---|---|---|
| tt | 160.7 | 97.6 | 19 | 45.39 | 45.45 | 0.71 | 1.13 | 2.02 | 2.09 |
| ss | 166.3 | 86.5 | 17 | 36.30 | 36.29 | 0.69 | 0.99 | 5.78 | 5.81 |
| ff | 241.8 | 121.0 | 19 | 49.55 | 49.71 | 0.95 | 0.78 | 0.60 | 0.67 |
| ff_hot | 164.0 | 130.0 | 19 | 46.22 | 46.46 | 0.83 | 0.79 | 1.89 | 1.96 |

Run side by side at a load average of 5 to 5.5, the earlier bench's ngspice runs took 175, 170, 286 and 188 s at tt, ss, ff and ff_hot, and this bench took 148, 129, 179 and 148 s as it stood at commit 92ce5a7, when a lo trip point 1.5 to 4.5 mV off its guess took four probes and the run 21 cases (the same runs, schematic). The CI check of a clean clone of commit 35f44d0 took 231.6, 220.2, 344.4 and 229.0 s with the earlier bench. No CI check has run this bench yet.

No case decided wrong before or after. The earlier bench at ff stalled (time step too small) 193.5 ps into its first search run at 2 ps and 247 ps into a late run of its set-up deck, so it ran the rest of the corner at 1.5 ps, and its kick there is the finer step's. The one-transient bench ran through at 2 ps at every corner. The set-up circuit's one transient gave the even-phase rising cases 1 and 3 set-ups of −1.66 and −1.70 ps at tt against −4.19 and −2.97 ps from the five runs, and the other six cases within 0.03 ps of theirs (loop.py's set-up search alone with the earlier timing run's ramp of 23.7 ps, tt, schematic). In the five runs the even rising edges came in the first clock period after time zero, and in the one transient only their anchor does. The worst set-ups are those of falling decisions, so the slack moved by 0.25 ps or less.

## 6 Results

### 6.1 Loop

The loop figures are listed below (`signoff sim` of the loop bench at each corner at commit 419ab23, schematic). The CPU time is the bench total of the corner, and the cases are those that the one transient ran.

| Corner | slack_ps | wrong_decisions | kick_mv | strongarm_ps | sr_latch_ps | mux_latch_ps | mux_data_to_q_ps | Worst case | Cases | CPU (s) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 45.5 | 0 | 1.13 | 10.6 | 4.3 | 2.1 | 13.9 | 8, odd lo falling | 19 | 97.6 |
| ss | 36.3 | 0 | 0.99 | 15.0 | 5.4 | 5.8 | 19.3 | 8, odd lo falling | 17 | 86.5 |
| ff | 49.7 | 0 | 0.78 | 9.0 | 3.1 | 0.7 | 10.9 | 4, even lo falling | 19 | 121.0 |
| ff_hot | 46.5 | 0 | 0.79 | 11.2 | 2.8 | 2.0 | 12.6 | 8, odd lo falling | 19 | 130.0 |

Every case decides right at every corner, and the slack at ss meets the 13 ps target of the timing budget. The largest StrongARM delay, SR latch delay and mux-latch set-up over all eight cases at ss are 15.0, 5.7 and 5.8 ps, against budgets of 24, 11 and 14 ps. Rising decisions have negative set-ups, because the n branch closes after the NAND and the inverter.

The kick at the loop run's 2 ps step still reads below the finer steps'. The timing deck of the earlier bench gave 0.708, 1.063 and 1.128 mV at 2, 1.5 and 1 ps at tt, and 0.954 mV at 1.5 ps at ff (loop.py's timing deck of commit 28879d4, tt and ff, schematic). At tt the one transient reads the 1 ps figure, but its waveform peaks on other edges than the 1 ps run's, so the match is not taken as a finer reading. At ff it reads 18% below the 1.5 ps figure.

The trip points that the bench found are listed below, read 4 ps ahead of the sampling edge with each slicer's own history (`signoff sim` of the loop bench at commit 419ab23, schematic). The lane's h1 is 1, 0, 10 and 8 codes at tt, ss, ff and ff_hot, so up and lo sit that many codes either side of zero. Every bracket is 1.88 mV wide or less, and no case's decisions overlap.

| Corner | even up | even lo | odd up | odd lo |
|---|---|---|---|---|
| tt | 2.45 | −4.31 | 2.54 | −4.41 |
| ss | 0.68 | 0.23 | 0.77 | 0.17 |
| ff | 22.92 | −22.24 | 22.93 | −25.45 |
| ff_hot | 18.89 | −21.85 | 18.87 | −21.77 |

The earlier bench found each lo trip point within 0.1 mV of its up partner's mirrored at ss, ff and ff_hot and 1.9 mV beyond it at tt (loop.py of commit 28879d4, schematic). The one transient finds the lo trip points from 0.9 mV inside to 3.0 mV beyond the mirrored up ones. Two runs of this bench at ss whose lo searches started from the up trip point as it was and mirrored found the lo trip points 1.7 mV apart (loop.py, ss, schematic). A trip point therefore depends on the levels of the other tests around it by more than its bracket, as the earlier bench's runs with other search paths showed by up to 3 mV. Each overdrive is referred to the trip point found in the same run, and no case decided wrong in any of those runs.

### 6.2 Power

The mux-latch power at 8 GHz is listed below. The deck drives a cross-coupled pair through clk_buf from the bench clock, with random decisions on both inputs of both phases, the deserialiser latches and the decision wires as load, and the pair on its own supply (mux-latch power deck, schematic).

| Corner | Power of one mux_latch (µW) |
|---|---|
| tt | 11.3 |
| ss | 9.9 |
| ff | 14.7 |

The two mux-latches of the lane take 23 µW at tt, within the 0.5 mW of the SR latches and mux-latches.

### 6.3 Loop on an ISI pattern

The whole dfe with codes was run on 40 bits of PRBS7 with a first post-cursor larger than the main cursor, v_k = 40 mV × b_k + 60 mV × b_k−1 (b = ±1), through the same source as the loop bench. The data codes were +24 and −24 (60 mV at the nominal 2.5 mV step) and the error code +32 (80 mV). All 38 compared decisions, the 19 error samples (1 only for v = +100 mV) and the 36 values held by the deserialiser's first latches were right (functional deck, tt, schematic). With every data code at zero the same run gave 18 errors, one at each change of the bit.

### 6.4 Hold into the deserialiser

A mux_latch that opens can change q on its rising clock edge, which is also the edge on which the deserialiser latch of the other phase closes. With the select flipped during the hold and a different from b, q moved 16.6 ps after ck180 fell at ff, and the deserialiser latch kept its value within 7 mV of the rail (hold deck, ff, schematic). Skewing the bench clocks by 14 ps against the latch reduced this to 11.1 ps (same deck, ff, schematic), because clk_buf pulls ck0 and ck180 back together.

## 7 Design notes

### 7.1 Three-high stacks with a local clkb

The first cut put clk and a local clkb on devices in series with sel and the data, three high on each side, with a clocked keeper. The set-up was 11.8 ps at ss and q crossed mid-rail up to 19.7 ps after the clock fell, and a to q took 19 ps to 23 ps while transparent (stand-alone set-up deck with inverter-driven inputs, ss, schematic). Forming the enables ahead of the stack made the stacks two high and kept sel out of x during the hold. The worst set-up fell to 8.2 ps (same deck, ss, schematic).

### 7.2 Falling decisions set up later

With 2-fin NAND pull-ups the falling decisions needed 8.2 ps of set-up and the rising ones 0.5 ps, because the p branch closed one gate after clk and the n branch two. A 2-fin keeper made it worse (9.3 ps), since it fights x at the moment of closing. A 1-fin NAND pull-up closes the p branch later and gave 3.8 ps (stand-alone set-up deck, ss, schematic). The hold margin of section 6.4 stayed above 16 ps at ff.

### 7.3 Shortening the clock phase in the loop bench

The first loop bench moved the clock's falling edge against the real slicer output by shortening the tested phase in the whole dfe. At tt the set-up limit needs a high phase near 16 ps, narrower than the bench clock's 15 ps edges, so the PWL times fell out of order. The other phase's StrongARMs then had only that short phase to reset, and one case read a stale decision as a pass (first loop.sp, tt, schematic). The bench now keeps the clock unchanged and moves the mux-latch input instead, on a separate circuit. Every case also checks that q still held its old value when the input crossed.

### 7.4 Kickback at 10 mV

Each phase's StrongARMs reset on the other phase's sampling edge, and their integrating nodes kicked the slicer input through the input pair's gate-drain capacitance. With the input behind 330 Ω and only the 3 fF slicer wire, the odd slicers decided wrong at 10 mV at tt when the even slicers had just decided the same way, with about 15 mV of kick against the even decision (first loop.sp without the CTLE capacitance, tt, schematic). With the 4.7 fF of the second CTLE stage added, the odd −h1 slicer still decided wrong at 10 mV at ff, and at ff_hot one of that bench's measures found no edge (loop.sp, ff and ff_hot, schematic). ck0 carried three StrongARMs and ck180 two, so the error slicer adapted against a kick that the odd phase did not see.

The fix has two parts. Each StrongARM has neutralising devices on its input pair (slicer note, section 6.8), and the dfe level has a dummy error slicer on ck180 (section 1). The kick at the CTLE output with no data and the slicers at the lane's codes is listed below, for the cells and dfe level before the fix and after it (loop.py --kick, schematic).

| Kick, peak to peak (mV) | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Before | 6.65 | 3.17 | 6.82 | 5.08 |
| After | 0.50 | 0.48 | 0.61 | 0.42 |

With every data slicer at code 20, so that all four decide alike and their kicks add, the kick fell from 15.0, 10.4, 21.8 and 16.6 mV to 0.88, 0.78, 1.00 and 1.01 mV at tt, ss, ff and ff_hot (loop.py --kick --alike 20, schematic). The sampling edges of ck0 and ck180 lie within 0.5 ps of each other behind the bench clock at tt and ff (the timing run of loop.py, schematic).

### 7.5 Comparison in the ngspice control language

The first functional run reported no errors even with every code at zero. The check used `!=`, which the control language does not know, so every comparison came out false. The decks use `<>`.

### 7.6 Peaking of the loop bench's source

With the second CTLE stage fed straight from an ideal source, its peaking overshot each strong slot by up to 70 mV, and at the sampling edge its output was still moving by about 1.7 mV/ps (loop.py without the lag, tt, schematic). The trip point then depended on the instant it was read at. Read 4 ps ahead of the edge, the up and lo slicers at codes −2 and +2 tripped at −19 and +21 mV. The source now passes through a lag network that undoes the stage's own zero and pole. A first fit, which extrapolated one exponential back to the step, overcorrected and left the stage's output creeping by about 10 mV of a 90 mV step over the next 70 ps (the stage alone, tt, schematic). The bench now fits τ and k for the flattest step response instead: τ = 11.0 ps and k = 3.27 at tt, τ = 6.5 ps and k = 3.54 at ff (loop.py, schematic), which leave the step within 0.04 mV and 0.02 mV rms of its final value from 20 ps to 250 ps (lag_rms_mv).

### 7.7 Tests that shared their history

A first version of the new bench ran the four tests of a phase back to back, each test being the next one's previous decision. At ff_hot, with h1 at 7 codes, the lo slicer had already decided 1 on the up slicer's falling test, so its lo rising test had no slicer edge to time and counted as wrong twice (loop.py, ff_hot, schematic), although every decision was right. Each test now follows a strong slot on its own phase with the opposite decision.

### 7.8 Time step and integration

At ff, gear integration with a largest time step of 2 ps stalled (time step too small) in the loop runs, and the set-up deck stalled at its first run (loop.py and loop.sp, ff, schematic). Trapezoidal integration ran through, but in the loop runs it flipped a decision 3 mV from the trip point against gear at 1 ps, so the loop run keeps gear and, after a stall, runs again from the start with a largest step of 1.5 ps, then 1 ps. The set-up circuit, whose figure is a set-up time only, uses the trapezoidal rule. It too stalled once at ff, on the cells before the fix (loop.py, ff, schematic), and a stall there is run again the same way.

With the current cells the stalls came late in a run, so each cost most of a run before the rerun. At ff a third search run stopped 1.131 ns in, a timing run 1.381 ns in (both 28.5 ps after an odd-phase sampling edge) and the set-up deck 247 ps into its fifth run (loop.py, ff, schematic). ngspice named node ckp each time, although nothing moves on ckp at those instants. Both decks now run with an absolute current tolerance (abstol) of 10 pA instead of the default 1 pA. The stalled timing deck and set-up deck then ran through at 2 ps at ff. At tt the timing deck gave the same time points and every probed voltage within 0.5 µV, and the set-up deck the same set-ups within 0.1 fs (loop.py's timing and set-up decks, tt and ff, schematic).

With abstol at 10 pA the earlier bench still stalled at ff, in the CI check of commit 35f44d0 and on this machine. Its first search run stopped 193.5 ps in at 2 ps, after warnings of a singular matrix at the slicer inputs and internal device nodes, and its set-up deck 247 ps into a late run (loop.py of commit 28879d4, ff, schematic). The point of a stall moved with the largest step. The first search deck ran past that point at 2.1 ps but stalled 122 ps in at 1.9 ps and 199 ps in at 2.5 ps, and at tt it stalled 127 ps in at 3 ps and 25 ps in at 4 ps (the same deck, schematic), so no larger step is taken. The one-transient runs of section 5 ran through at 2 ps at every corner.

### 7.9 Doubled wire loads

With the loop's wire loads doubled (wire_loop = 2) the slack at ss falls from 36.2 to 28.7 ps, most of it in the mux-latch, whose set-up share grows from 5.8 to 10.6 ps, and at ff from 49.7 to 46.9 ps (make wireloads on commit 6aa136e). With every load doubled at ss the bench stopped: the set-up search of case 1 found the mux-latch's limit outside the −8 to +12 ps bracket that its anchor probe places. The anchor moves with the doubled clock loads, so the bracket needs to be placed from a first probe at the new clock arrival, or widened, before the slack there can be read. The eye and the decisions of the lane at that setting were clean (0 errors of 272 bits, inner eye 259.9 mV), so the loop itself still resolved; its margin there is not measured.
