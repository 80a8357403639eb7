# DFE loop

## 1 Design

The DFE is loop-unrolled with one tap and runs at half rate. Each phase (dfe_phase) has two slicers, one at +h1 and one at −h1, and a mux_latch that picks one of them with the other phase's decision and then holds the result while the other phase uses it. The level dfe places the even phase on ck0, the odd phase on ck180 and the error slicer on ck0. It also adds the long-net loads of the slicer inputs and of the four decision nets.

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

The level dfe adds 3 fF on each of inp and inn ({cw_slicer_in*wire_all*cscale}) and 1 fF on each of d_even, d_evenb, d_odd and d_oddb ({cw_decision*wire_loop*cscale}). The 4 fF on ck0 and ck180 belongs to the level above.

## 4 Use

sel and selb must be complementary. As a plain latch, for the deserialiser, a and b are tied together, sel is tied to vdd and selb to vss.

q was sized for the other phase's sel input, one deserialiser latch (a and b tied) and 1 fF of wire. qb drives the other phase's selb and 1 fF. The clock input is 4 NMOS and 2 PMOS fins, against the 4 and 4 that the clock buffer's load table assumes.

When data arrive at the set-up limit, q crosses mid-rail up to 20 ps after clk falls (section 5). The other phase's mux-latch still has two thirds of its half period to pass the new select.

## 5 Loop bench

The loop bench (loop.sp) measures the critical loop at 10 mV of overdrive for both phases, both slicers of a phase and both decision edges, eight cases in all. The bench clock is the lane's (0 to vdd, 15 ps edges, 50 Ω a side) into clk_buf, with the 4 fF clock wire and the 2 fF deserialiser clock wire on each phase.

The first part runs the whole dfe once on the unchanged clock. The input comes from PWL sources through 330 Ω and the 4.7 fF a side that the second CTLE stage has at its output. Every data code is zero and the error slicer is at +60. The deserialiser's retiming latches load the decisions and the clocks. This run gives each case's StrongARM delay (ck0 or ck180 at vdd/2 to the falling output at vdd/2) and SR latch delay (that output to the slicer's q at vdd/2), and it fails if any decision is wrong.

The second part searches the mux-latch set-up on a separate circuit built with circbyline. It has the same bench clock and clk_buf, five StrongARMs as the slicers' clock load, and for each phase and select one mux_latch with its real loads (the other phase's mux_latch, a deserialiser latch and both decision wires). Its input comes from an sr_latch whose inputs fall with the slowest StrongARM edge of the first part. An anchor run and four halvings move that edge against the falling clock. A case holds when q is past mid-rail 20 ps after the clock falls and within 10% of its rail at the next rising edge, and when q was still at its old value as the input crossed.

The set-up is the time from the input's vdd/2 crossing to the clock's, at the last held point. A case's slack is 62.5 ps less the sum of its three delays, and the bench prints the worst case.

| Figure | Meaning |
|---|---|
| slack_ps | 62.5 ps less StrongARM, SR latch and mux-latch set-up, worst case |
| strongarm_ps | StrongARM delay of the worst case |
| sr_latch_ps | SR latch delay of the worst case |
| mux_latch_ps | mux-latch set-up of the worst case |
| mux_data_to_q_ps | mux-latch delay from a to q while transparent, worst case |

A corner takes about 3 CPU minutes (loop.sp at tt and ss, schematic), which is over the 2 minutes that the architecture allows a block bench.

## 6 Results

### 6.1 Loop

The loop figures are listed below (loop.sp, schematic). The worst case at tt and ss is the odd phase, −h1 slicer, falling decision.

| Corner | slack_ps | strongarm_ps | sr_latch_ps | mux_latch_ps | mux_data_to_q_ps |
|---|---|---|---|---|---|
| tt | 42.9 | 13.6 | 4.0 | 2.0 | 14.0 |
| ss | 35.1 | 17.2 | 4.6 | 5.7 | 19.3 |
| ff | fails at 10 mV | | | | |
| ff, 12 mV overdrive | 47.3 | 11.8 | 2.7 | 0.7 | 11.2 |

At ff the odd −h1 slicer decides wrong at 10 mV (section 7.4). With 12 mV instead, in a variant of loop.sp, every case passes. The largest mux-latch set-up over all cases is 2.0 ps at tt, 5.7 ps at ss and 0.7 ps at ff with 12 mV (loop.sp, schematic), against the 14 ps budget at ss. Rising decisions have negative set-ups down to −4.3 ps at tt, because the n branch closes after the NAND and the inverter.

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

With the input behind 330 Ω and only the 3 fF slicer wire, the odd slicers decided wrong at 10 mV at tt when the even slicers had just decided the same way. The even slicers reset on the odd sampling edge and kicked the input by about 15 mV against the even decision (loop.sp without the CTLE capacitance, tt, schematic). The second CTLE stage has 4.7 fF of its own at each output (AC run of ctle_stage, tt, schematic), and with it every case passes at tt and ss. At ff the odd −h1 slicer still fails at 10 mV and passes at 12 mV (loop.sp, ff, schematic). Because the kick follows the previous decision, it acts like part of h1 and the adapted thresholds take it up in the lane, but the slicer's 10 mV decision at ff depends on it.

### 7.5 Comparison in the ngspice control language

The first functional run reported no errors even with every code at zero. The check used `!=`, which the control language does not know, so every comparison came out false. The decks use `<>`.
