# DFE select bench

## 1 Design

In each dfe_phase the mux_latch passes its a input (the up slicer, at +h1) while sel is high and its b input (the lo slicer, at −h1) while sel is low. The even phase takes d_odd and d_oddb as sel and selb, and the odd phase takes d_even and d_evenb. At the lane's h1 both slicers of a phase decide alike on every sample, so neither the lane nor the loop bench shows which slicer the select picks. The select bench (select.sp) makes the two slicers disagree and checks that each phase follows the one its select picks.

The bench runs the whole dfe level with its slicers, DACs, mux-latches and the error slicer. The up slicers of both phases are at +20 codes and the lo slicers at −20 codes, about ±49 mV at the typical data step of 2.465 mV. The error slicer is at +60. A 0 mV input therefore reads 0 through the up slicer and 1 through the lo slicer. rx_bias gives vbn_dac and vcm. The differential input sits at vcm, the CTLE output's common mode, and reaches the slicers through 330 Ω (× rscale) and 4.7 fF a side, as in the loop bench. The clock comes from a bench clock (0 to vdd, 15 ps edges, 50 Ω a side) through clk_buf, with the clock and deserialiser clock wires on ck0 and ck180. The first deserialiser latch of each decision and of the error slicer loads the outputs.

The bench clock has a period of 320 ps. A decision has 160 ps to reach the other phase's select, against the 62.5 ps of the loop at 16 Gb/s, so the bench does not depend on the loop's timing. Each input slot lasts half a period and changes 80 ps away from its sampling edge with a 20 ps ramp. A strong slot is ±150 mV.

The slots are listed below. Even slots are sampled by ck0 and odd slots by ck180.

| Slot | Phase | Input (mV) | Role |
|---|---|---|---|
| 0, 1 | even, odd | −150 | warm-up |
| 2 | even | +150 | even decision 1 |
| 3 | odd | +150 | select 1 |
| 4 | even | 0 | check 1, up slicer, reads 0 |
| 5 | odd | +150 | odd decision 1 |
| 6 | even | +150 | select 1 |
| 7 | odd | 0 | check 2, up slicer, reads 0 |
| 8 | even | −150 | even decision 0 |
| 9 | odd | −150 | select 0 |
| 10 | even | 0 | check 3, lo slicer, reads 1 |
| 11 | odd | −150 | odd decision 0 |
| 12 | even | −150 | select 0 |
| 13 | odd | 0 | check 4, lo slicer, reads 1 |
| 14 | even | −150 | tail |

Each checked phase decided the other value one period earlier, so a mux-latch that never passes its input also reads wrong. A decision is read from q and qb three quarters of a period after its clock crosses vdd/2, while its mux-latch holds. A read that is not a full-swing q and qb pair is no decision, and the run then fails, as it does when a measure finds no clock edge. A wrong decision is only counted.

## 2 Figures

The bench prints the figures below.

| Figure | Meaning |
|---|---|
| select_errors | checks whose decision does not follow the slicer the select picks |
| select_checks | checks that found a decision, always 4 in a run that ends |

The row held at every corner is select_errors at most 0.

The transient runs with a largest step of 2 ps and saves only the seven nets that the checks read. Against the earlier 1 ps, which ngspice takes by default from the deck's 1 ps print step, every decision stayed and every select voltage moved by 0.11 mV or less at each corner (select.sp at both steps, every corner, schematic). At 4 ps the run stalled 141 ps in (tt).

## 3 Results

The figures at each corner are listed below (`signoff sim` of the select bench at each corner, schematic).

| Corner | select_errors | select_checks | CPU (s) |
|---|---|---|---|
| tt | 0 | 4 | 66.1 |
| ss | 0 | 4 | 58.5 |
| ff | 0 | 4 | 58.7 |
| ff_hot | 0 | 4 | 58.8 |

The CPU times above were taken while the machine ran 15 to 20 simulations on its 8 cores. On the same machine and load the deck at the 1 ps step with every net saved took 113, 110, 105 and 108 s (block.py select at each corner, schematic), so the bench now takes 42 to 47% less. Before the unary DAC cells it took 37 to 45 s a corner at 1 ps on a quieter machine. With those cells the bench stopped in its operating point at ff, which `.options rshunt=1e10` mends (see the operating point note).

At tt the input sits at 464 mV, and the input at each 0 mV sampling edge lies within 0.4 mV of zero (select.sp with its waveforms written, tt, schematic).

## 4 Planted fault

tests/faults/select_swap.patch swaps sel and selb of the even phase in the dfe level, so that phase passes its lo slicer after a one and its up slicer after a zero. Checks 1 and 3 then read wrong, and the odd phase's checks still hold. The results on a patched copy are listed below (block.py select on a patched copy of the tree, each corner, schematic, with the 2 ps step). Every run exits 0.

| Corner | select_errors | select_checks |
|---|---|---|
| tt | 2 | 4 |
| ss | 2 | 4 |
| ff | 2 | 4 |
| ff_hot | 2 | 4 |

With the signs of the codes reversed (up at −20, lo at +20), which is what a swap of the up and lo code buses does to a phase, all four checks read wrong (select.sp variant, tt, schematic).

## 5 Design notes

### 5.1 A comparison in a let

The first run counted all four checks as wrong although every decision was right, and it wrote a file named vmid into the run folder. ngspice's control language takes `>` in a `let` line as an output redirection, so `let got = q > vmid` assigned q. The deck makes the comparison in an `if`, where `>` is an operator.
