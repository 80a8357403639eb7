# Threshold DACs and their bias

## 1 Design

Every slicer's threshold is set by a current DAC on the StrongARM's integrating nodes (injp, injn). The four data slicers use thr_dac (sign and 6-bit magnitude) and the error slicer uses err_dac (sign and 7-bit magnitude). Both are built from one unit: a 4-fin nmos_slvt source over 250 kΩ × rscale. All five DACs take their gate bias from the single line vbn_dac, which rx_bias makes.

### 1.1 Shared bias

The input-referred step is the unit current over the input device's transconductance during integration, so the unit current must follow that transconductance over process, supply and temperature. rx_bias holds a replica of the StrongARM input device (16-fin nmos_slvt) with its gate at vcm, which is the CTLE output's common mode, and its source on a 16-fin tail held on, as the clocked tail is during evaluation. Its drain current (about 240 µA at tt) feeds a 72-fin pmos_slvt diode, and a 16-fin copy sources 16/72 of it into the vbn_dac reference. The reference is 32 DAC units drawn as one diode (128 fins over 7.8125 kΩ × rscale), so every unit in every DAC carries 1/32 of the reference (47 µA at tt). Every device of the bias has 16 fins or more. The bench reference iref now only terminates in its 8-fin diode.

Two replica schemes were measured before the choice (section 6.1). A unit current set by the replica's current follows the integrating gain within −12% to +13% over the corners, one set by the replica's gm (which a pair at vcm ± ΔV would deliver as its difference current) within −17% to +8%. The single replica was chosen because it needs no subtraction of two large currents, whose mismatch would set the gain.

### 1.2 DAC cell

Each DAC has two identical banks of sources, one on injp and one on injn. Every source steers its current through one of two PMOS switches: the output switch to its integrating node when its bit is set, or the dump switch to vdd when it is clear. The same enable drives the switches of both banks, so the integrating nodes carry the same switches and the same drain capacitance at every code, and code 0 has no systematic offset. Because a source conducts at every code, its drain never collapses to its rail and never floats, and a code change moves only which switch carries the current.

The switches are sized with the source, at 1 fin per 4 units (a 16-unit segment has 4 fins, the 8-unit source 2 fins and the 4-unit source 1 fin). Every source from 4 units up then sees the same switch drop and sits at the same drain voltage, so the weights hold their ratio even where the units leave saturation (section 6.8). The 2-unit and 1-unit sources keep one fin each and weigh about 1.5% more per unit. Series stacks of 1-fin devices would match them, but the inner node of an open stack floats, and the lane's operating point failed with them. In err_dac, switches of 1 fin per 2 units made the error carries at ss fall further and stopped the mismatch bench (section 6.11), so err_dac keeps 1 fin per 4 units.

In err_dac each output switch is a transmission gate. An nmos_lvt of 1 fin per unit sits beside the PMOS, and its gate takes the true level of the bit. During evaluation injp and injn fall from vdd to about 0.3 V within 10 ps of the clock edge and to about 0.1 V by the decision, where a PMOS with its gate at 0 V nears cut-off. The source's charge then depended on its switch's threshold, and the error DAC's carries fell in transient (section 6.11). The NMOS conducts where the PMOS does not, and at 1 fin per unit every source sees the same switch resistance per unit down to the decision. The units then leave saturation and act as their resistors, which every weight does alike. In DC at ss with the node held at 0.3 V, one σ on the switches moves a source's current by about 0.5% at most, against 23% for the 4-unit source behind its lone PMOS fin.

The unit gates of both banks sit on vbn_dac at all times. The sign picks a bank through its rail: the resistors of each bank return to a rail that an inverter drives, a 64-fin (thr_dac) or 128-fin (err_dac) nmos_lvt to vss for the active bank and a 4-fin pmos_lvt to vdd for the idle one. On the idle rail the sources sit at vdd and the units are off. A positive code (s = 0) grounds railn and draws current from injn, which raises the threshold. The bias line never switches, and the sources of the two banks swing in opposite directions on a sign change, so vbn_dac sees little charge from it. The active rail carries the full-scale current at every code, so its drop no longer moves with the code.

The upper magnitude bits are thermometer-coded. thr_dac has two unary bits (m5, m4: three segments of 16 units) and four binary bits (8, 4, 2 and 1 unit). err_dac has three unary bits (m6 to m4: seven segments of 16 units) and the same four binary bits. Each DAC decodes its own unary bits with static CMOS gates of lvt devices and inverts its binary bits, since the output switches need the complements. One more inverter per segment gives the true level for the segment's dump switches. In thr_dac the dump switches of the binary sources take the code bits directly.

The swing of injp and injn couples into the switch gates through the switches themselves, so err_dac drives every switch gate from a gate sized to its load. Each true level has an inverter of one fin per about 2.5 gate fins it drives: 16 fins for a segment (two NMOS of 16 fins and two dump switches of 4), and 8, 4, 2 and 1 fin for the binary bits, which now take their true level from an inverter of the complement rather than from the port. The decoder gates and the complements of the binary bits have 4 fins. With 1-fin drivers the NMOS gates drooped as the nodes fell, and a segment weighed about one unit less than the 15 binary units in transient (section 6.11).

A source of weight w is one device of 4w fins over 250 kΩ/w in thr_dac and over 287.5 kΩ/w in err_dac. In thr_dac the unit carries 1.47 µA at tt (1.1 µA at ss, 2.0 µA at ff_hot), so 0.33 to 0.40 V lies across its resistor. The NMOS halves raised the error step by about 15%, and err_dac's larger resistor takes it back, so its unit carries 1.26 µA at tt (0.95 µA at ss, 1.70 µA at ff and ff_hot) with 0.33 to 0.39 V across the resistor (code +127, injp and injn held at 0.7 vdd, scratch DC deck, schematic). Against a threshold spread of 15 mV on a 4-fin device this gives each unit a current spread near 4%. The worst carry, one 16-unit segment against 15 binary units, then has a spread of √31 × 4% ≈ 0.22 units, which keeps its step rising by about 4.5 σ over the 20 seeds of the mismatch run. Resistors are ideal and carry no mismatch.

## 2 Ports

The ports are those of the symbols, unchanged, in netlist order.

| Cell | Ports |
|---|---|
| rx_bias | iref vbn_ctle vbn_dac vcm vdd vss |
| thr_dac | s m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss |
| err_dac | s m6 m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss |

vbn_dac is a gate line. rx_bias drives it from a degenerated diode (about 8 kΩ) with 1 pF × cscale, and each DAC adds 1 pF × cscale of its own.

## 3 Sizes

The devices of the bias and of one source are listed below.

| Cell | Device | Size |
|---|---|---|
| rx_bias | replica input device M5, nmos_slvt, gate vcm | 16 fins |
| rx_bias | replica tail M6, nmos_slvt, gate vdd | 16 fins |
| rx_bias | PMOS diode M7, mirror output M9, pmos_slvt | 72, 16 fins |
| rx_bias | vbn_dac reference M8, nmos_slvt diode, and R3 | 128 fins, 7.8125 kΩ × rscale |
| rx_bias | vbn_dac decoupling C3 | 1 pF × cscale |
| thr_dac | unit source, nmos_slvt, and its resistor | 4 fins, 250 kΩ × rscale per unit |
| err_dac | unit source, nmos_slvt, and its resistor | 4 fins, 287.5 kΩ × rscale per unit |
| thr_dac, err_dac | output and dump switch, pmos_lvt | 1 fin per 4 units, at least 1 |
| err_dac | NMOS half of the output switch, nmos_lvt, gate on the true level | 1 fin per unit |
| thr_dac, err_dac | rail pull-down (nmos_lvt) and pull-up (pmos_lvt) | 64 (thr) or 128 (err), 4 fins |
| thr_dac | decoder and inverters | 1 fin each |
| err_dac | decoder gates and complements of the binary bits | 4 fins each |
| err_dac | true-level inverters of the segments | 16 fins |
| err_dac | true-level inverters of m3, m2, m1, m0 | 8, 4, 2, 1 fins |
| err_dac | sign inverter | 1 fin |
| thr_dac, err_dac | vbn_dac decoupling | 1 pF × cscale |

thr_dac has 72 transistors, 14 resistors and 1 capacitor, and err_dac 158, 22 and 1. The CTLE tail reference and the vcm replica of rx_bias are unchanged.

## 4 Results

The figures below are from the schematic. Each trip is the DAC step deck (benches/dac_step.sp) at the corner: the slicer is driven from rx_bias's vcm through 50 Ω a side, a coarse ramp finds the trip and a fine ramp up and down reads it. The data step is (trip(+16) − trip(−16))/32 and the error step (trip(+64) − trip(−64))/128, as the model stage reads them.

The figures of the steering cells are listed below. They come from the model bench (benches/lane.py model, bench model) at each corner, schematic, which runs the DAC step deck at codes ±16 and ±63 (data) and ±64 and ±127 (error) and the settle deck.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Data trip, code +16 / −16 (mV) | 34.54 / −34.64 | 35.45 / −35.33 | 36.80 / −37.15 | 42.03 / −41.92 |
| Data step (mV) | 2.162 | 2.212 | 2.311 | 2.623 |
| Data step against tt | | +2.3% | +6.9% | +21.3% |
| Data reach, code ±63, smaller sign (mV) | 130.8 | 140.7 | 135.9 | 164.0 |
| Error trip, code +64 / −64 (mV) | 135.06 / −135.07 | 144.29 / −144.35 | 140.29 / −141.05 | 168.69 / −168.13 |
| Error step (mV) | 2.110 | 2.255 | 2.198 | 2.631 |
| Error step against tt | | +6.9% | +4.2% | +24.7% |
| Error reach, code ±127, smaller sign (mV) | 311.8 | 411.7 | 311.8 | 413.6 |
| Sign-change settling (ns) | 0.070 | 0.195 | 0.070 | 0.070 |
| Logic's training time (word clocks) | 4767 | 6174 | 4234 | 3772 |

Every step is at least 2.05 mV and within 25% of tt, and the error reach is at least 260 mV at every corner. The error step at ff_hot, 24.7% above tt, has the least margin. The error rows of this table are those of err_dac with PMOS output switches alone. The cell as built, with the NMOS halves, is measured in section 6.11, where the error step at ff_hot lies 26.7% above tt.

The same bench on the two-bank cells, run in the same session at tt and ss, is compared below.

| Figure | tt, two-bank | tt, steering | ss, two-bank | ss, steering |
|---|---|---|---|---|
| Data step (mV) | 2.297 | 2.162 | 2.424 | 2.212 |
| Error step (mV) | 2.208 | 2.110 | 2.699 | 2.255 |
| Error step against tt | | | +22.2% | +6.9% |
| Data reach, code ±63 (mV) | 134.6 | 130.8 | 164.7 | 140.7 |
| Error reach, code ±127 (mV) | 334.1 | 311.8 | 423.4 | 411.7 |
| Sign-change settling (ns) | 0.195 | 0.070 | 0.195 | 0.195 |

The steps fell by 4 to 17%, because the two-bank cells' heavy sources weighed more per unit in transient than the light ones (section 6.8), and the steering cells' step now follows the DC currents. The lane's codes move with the steps, so the code table that the block benches load must be written again by `make cases` with the new cells. Against the committed table the logic trained h1 to −19 and dLev to 66 at tt (table −18 and 63) and h1 to −13 and dLev to 61 at ss (table −12 and 52), a code table distance of 3 and 9.

Steering draws each active bank's full-scale current at every code, 63 units in thr_dac and 127 in err_dac. At tt with the integrating nodes held at 0.7 vdd (scratch DC deck, schematic) thr_dac draws 91.6 µA at code 0, all of it into vdd through the dump switches, and 89.5 µA at code 63, and err_dac 184.6 and 180.3 µA. The lane's four thr_dac and one err_dac thus draw 551 µA whatever their codes, where the two-bank cells drew only their codes' share. At most this adds 0.39 mW, or 0.024 pJ a bit at 16 Gb/s, to the lane's 0.202 pJ a bit at tt (lane bench, tt, schematic, two-bank cells, as the datasheet gives it). At the codes the logic trains at tt (h1 −19, error code 47) the dumped share is 0.25 mW, or 0.016 pJ a bit.

On the two-bank cells, at ss with −20 °C (ss devices, 0.665 V, passives × 1.2), which is not a locked corner, the DAC step deck was run on its own (schematic). The data slicer tripped at +37.26 and −37.14 mV at codes ±16, a step of 2.325 mV (−11.4% against tt), and the error slicer at +137.00 and −137.05 mV at codes ±64, a step of 2.141 mV (−9.6%). The trips at codes ±63 and ±127 are not measured there, because the operating point fails (section 6.6).

On the two-bank cells at tt the data slicer tripped at 36.59 mV at code 15 and the error slicer at 145.18 mV at code 63 (DAC step deck, schematic), so both major carries rose by about two steps (section 6.8).

The trip grows faster than the code at large error codes (at ss the trip at code 127 is 1.19 times 127 error steps). The DAC current is drawn through the StrongARM's reset PMOS during reset, and in a scratch deck at ss with the larger units of section 6.5 and the error DAC at full code injn started evaluation 74 mV below injp. The reach only gains from it, and the model stage reads the trips themselves.

The settle deck (benches/settle.sp) drives a data slicer from rx_bias's vcm two steps below its code-63 trip and changes the code from −63 to +63. The decisions turn to 0 at the first clock edge after the change at every corner (table above), because the sign only swaps the two rails and the unit gates stay on vbn_dac. The first DAC, which moved its bias from one bank to the other, took 4.7 to 8.2 ns.

## 5 Unit devices

The unit sources are listed below by instance, as the netlists name them, so that the mismatch bench can report per unit. In each pair the first device is in the injp bank (rail railp) and the second in the injn bank (railn).

| Cell | Source | Weight (units) | Devices |
|---|---|---|---|
| thr_dac | segment t1 (m5 or m4) | 16 | NM22, NM24 |
| thr_dac | segment m5 | 16 | NM26, NM28 |
| thr_dac | segment t3 (m5 and m4) | 16 | NM30, NM32 |
| thr_dac | m3, m2, m1, m0 | 8, 4, 2, 1 | NM34, NM36; NM38, NM40; NM42, NM44; NM46, NM48 |
| err_dac | segments t1 to t7 (t4 is m6) | 16 each | NM46 to NM72, even numbers, in order |
| err_dac | m3, m2, m1, m0 | 8, 4, 2, 1 | NM74, NM76; NM78, NM80; NM82, NM84; NM86, NM88 |
| rx_bias | replica, mirror, reference | | NM5, NM6, NM7, NM9, NM8 |

## 6 Design notes

### 6.1 Choice of replica

A bare StrongARM with an ideal 20 µA on injn tripped at 54.2 mV at tt, 67.5 mV at ss, 44.1 mV at ff, 40.9 mV at ff_hot and 67.6 mV at ss with −20 °C (scratch deck, schematic, rx_bias's vcm), so its integrating gain moves from 0.80 to 1.33 times its typical value. At the same corners a 16-fin replica at vcm with a 16-fin tail carried 240, 170, 335, 301 and 187 µA, and its small-signal gm was 1.01, 0.72, 1.34, 1.11 and 0.87 mS (operating point, schematic). A unit current set by the replica current then leaves the step between 0.89 and 1.13 of tt, and one set by gm between 0.84 and 1.08, so neither has an advantage and the simpler single replica was built.

### 6.2 Steering one unit between injp and injn

The first cell steered each source to injp, injn or vdd, with one source per weight. Its enabled switch hung the source's drain on one integrating node only. With 16 units (16 µA) on injn the slicer tripped at −1.7 mV where an ideal current gave +43 mV, and a single 1 µA source behind a 1-fin switch moved the trip by −9 mV (scratch deck, tt, schematic). The capacitance of the one conducting switch and its drain outweighed the current. The fix is two banks with the same switches on, as in the first DAC, and the sign moved to the bank rails.

### 6.3 Bank bias switched in each DAC

With the sign switching each bank's gate line through a 4-fin pass device from vbn_dac, the drains of the enabled units coupled into the bank line and lifted it 16 mV above vbn_dac at the start of evaluation at code 63 (scratch deck, tt, schematic). The step grew with the number of enabled units. Grounding the resistors' rail instead leaves every gate on the shared vbn_dac, whose kick was about 12 mV peak to peak with both DACs at full code, the 8-fin units of section 6.5 and 1 pF at each DAC (scratch deck, tt, schematic).

### 6.4 NMOS switches made the binary bits heavier

With NMOS switches, each a cascode at its own current density, the binary bits weighed more per unit than the segments. thr_dac tripped at 41.1 mV at code 15 and 29.8 mV at code 16 (DAC step deck, tt, schematic), a falling step. A PMOS switch in triode was meant to hold every unit's drain at the integrating node whatever its weight. At one fin per 8 units it did not (section 6.8).

### 6.5 Large units recharged the integrating nodes

With 8-fin units over 200 kΩ, the unit drains swung with injp and injn and had to be recharged through the reset PMOS every cycle. At ss the step at code 63 was 1.35 times and the error trip at code 127 1.31 times that at tt (DAC step deck, schematic). Halving the unit to 4 fins and raising the resistor so that about 0.3 V lies across it kept the same matching and brought the data step at ss to within 5% of tt.

### 6.6 Operating point at ss and −20 °C

At ss with −20 °C the operating point of the DAC step deck fails at codes (63, 127): dynamic gmin, true gmin and source stepping fail, and the transient operating point then stops on a time step too small. err_dac alone with rx_bias and its integrating nodes held at vdd fails the same way at code +127 and −127 and converges at codes 0, 63 and 64. With the error slicer attached it fails at code 64 as well. With gmin raised to 1e-10 it converges at once, and the data slicer at code 63 converges with the default. The cause is not found yet. This corner is not locked, and the case is open.

### 6.7 A shorter DAC step deck

To cut the model bench's time, the DAC step deck was tried with 16 coarse and 12 fine cycles at a 1 ps step. At tt every trip lay within 1.6 mV of the 24 and 20 cycle deck at 0.5 ps, but at ss the error slicer at code −64 tripped inside the fine sweep's two-cycle guard at the window's end, and the deck stopped (model bench, ss, schematic). The guard is a larger share of a shorter ramp. The deck keeps 24 coarse and 20 fine cycles and runs at a 1 ps step, which moved no trip by more than 0.7 mV against 0.5 ps at tt (DAC step deck, tt, schematic) and takes about a quarter less time.

### 6.8 Switch drop starved the 8-unit source and the segments

In the two-bank cells each source had one PMOS switch fin per 8 units, at least one, so the 8-unit source and the 16-unit segments ran their switches at 8 units a fin while the smaller sources ran at 1 to 4. In DC at ss with injp and injn held at 0.7 vdd (scratch deck of thr_dac and rx_bias, schematic), the switch of the 8-unit source dropped 183 mV. Its drain sat at 0.283 V over a source at 0.272 V, and the source carried 7.24 µA, 6.55 units. The 1-unit source, whose switch dropped 20 mV, carried 1.105 µA with 115 mV across it. The segments lost the same share, so the DC current fell at every carry into the 8-unit source and into a segment (code 7 to 8: 7.61 to 7.24 µA, code 15 to 16: 14.82 to 14.46 µA). These are the 14 falling steps of the dac bench at ss (DAC mismatch bench, section 3).

The transient trips did not follow the DC currents. The DAC sweep at ss on seeds 1 and 2 (benches/dac.py sweep, codes 7, 8, 15, 16, 31 and 32, schematic) found every data carry rising, by 1 to 5 steps (seed 2: 17.3 to 27.0 mV from code 7 to 8, 40.9 to 50.9 mV from 15 to 16), and the swept trips differed from the DC-derived ones by up to 12.8 mV (data) and 39.8 mV (error). The integrating nodes start every evaluation at vdd, where the switches drop little, so in transient the heavy sources weighed more per unit than the light ones instead of less. Both errors come from a switch drop that depends on the source's weight.

Steering fixes the cause. The switches now carry 4 units a fin from the 4-unit source up, and every enabled drain of thr_dac sits at 0.382 V over a source at 0.325 V in the same DC deck. The 2- and 1-unit sources keep one fin, with a drain at 0.447 V, and weigh 1.5% more per unit. The DC current now rises at every carry (code 7 to 8: 7.45 to 8.45 µA, 15 to 16: 15.91 to 16.90 µA), and the nominal cells of the dac bench at ss have no falling step in either DAC (their data steps lie between 1.015 and 1.158 µA).

The attempts on the falling steps (row dac_monotonic) are listed below.

1. Two-bank cells, one switch fin per 8 units: 14 falling data steps and 29 falling error steps, reach 149.67 mV (dac bench, ss, seeds 1 to 4, schematic). The DAC sweep at ss confirmed none of them in transient, where the carries rose by 1 to 5 steps.
2. Steering cells, 1 fin per 4 units, with 2 and 4 one-fin devices in series for the 2- and 1-unit sources: no falling step in DC at ss (nominal cells of the dac bench). The lane's pulse deck at tt then failed its operating point (timestep too small, model bench, tt). The inner node of an open series stack floats, which is the likely cause. The stacks were dropped, and the same bench then ran at tt.
3. Steering cells, 1 fin per 4 units, at least one fin: no falling step in either DAC at ss, reach 124.64 mV, worst INL 0.53 LSB (data) and 0.98 LSB (error) (dac bench, ss, seeds 1 to 4, schematic). At ff_hot: no falling step, reach 144.93 mV, worst INL 0.91 and 0.73 LSB (dac bench, ff_hot, seeds 1 to 4, schematic). At ff the first run counted one falling step, a false operating point of seed 3 at data code 53 (DAC mismatch bench, section 5). With such codes solved again: no falling step, reach 118.67 mV, worst INL 0.47 and 0.57 LSB (dac bench, ff, seeds 1 to 4, schematic). In transient the DAC sweep at ss (seeds 1 and 2) put the data trips within 3.75 mV of the DC-derived ones, but still found data carries rising by up to 3 steps, two negative data carries falling by less than the search's resolution and two negative error carries falling by 3.0 and 3.9 mV, so the transient carries remain open (DAC mismatch bench, section 4).
4. pmos_slvt switches in place of pmos_lvt (scratch DC deck, ss): the switch drop fell from 83 to 65 mV and the full-scale current rose by 0.7%, but code 0 leaked 0.2 µA through the idle bank's open switches. Not adopted.

### 6.9 Settling of a code change

The DAC settling bench (benches/dac_settle.py) holds one data slicer for each fixed input, each with its own thr_dac, rx_bias and SR latch, near the trip of a new code, changes the code in the middle of a precharge and counts the decisions until every one follows the new code. The inputs lie 0.25, 0.5 and 0.75 of a step from the new trip on the side of the old code, with one more on the far side as a check. The steady trips are found first by the same slicers at fixed inputs. The changes are 15 to 16 and 16 to 15 (a segment carry) and 6 to 16 and 16 to 6 (ten codes through the carry).

On the two-bank cells at ss (bench dac_settle, signoff sim, schematic) the steady trips were 13.52 mV at code 6, 33.94 mV at code 15 and 37.80 mV at code 16. After the change from 15 to 16 the inputs on the old side decided 0 from the first decision, but the input 0.25 step above the new trip (38.76 mV) still decided 0 after 100 cycles (12.5 ns), and in a shorter run the input 0.5 step above it (39.72 mV) after 30 cycles. The trip reached after the change thus lay more than a quarter of a step above the steady trip of code 16 for longer than 12.5 ns. That run stopped at this change, so the other three were not measured on these cells. The cause was not separated by a run. In the two-bank cells a code change moves a unit between saturation and a collapsed drain, which changes the charge on its gate, and vbn_dac recovers through rx_bias's diode of about 8 kΩ with 2 pF in this bench (a time constant near 16 ns). Nodes behind open switches of the idle bank float as well.

On the steering cells at ss (same bench, schematic) the steady trips were 13.23 mV at code 6, 31.97 mV at code 15 and 35.28 mV at code 16. The decisions after each change are counted below, 1 being the first decision after the change. A dash marks an input that still decided the old way after 30 cycles.

| Change | 0.75 step, old side | 0.5 step, old side | 0.25 step, old side | 0.25 and 0.5 step, new side |
|---|---|---|---|---|
| 15 to 16 | 1 | 1 | 3 | 1 |
| 16 to 15 | 1 | 2 | – | 1 |
| 6 to 16 | 1 | 2 | – | 1 |
| 16 to 6 | 2 | 3 | – | 1 |

Every change settles to half a step within 3 cycles, and no input beyond the new trip decides wrong at any time, so the overshoot of the two-bank cells is gone. Within a quarter of a step three changes still decided the old way after 30 cycles. The cause was not separated by a run. A slow tail of the DAC current of less than half a step would do it, and so would a decision hysteresis of the slicer of 0.55 to 0.83 mV (a quarter step of these changes), which a fixed input near its trip does not cross. The transient step from code 15 to 16 was 3.31 mV against a mean of 2.21 mV from 6 to 16 (1.5 mean steps), where the DC currents of the same cells give 0.94 of a mean step (scratch DC deck, ss). The carry is monotonic in both, and the excess in transient was not traced.

### 6.10 Error reach under the halved-unit fault at ss
With the error DAC's unit sources halved (the planted fault) the DAC step deck stopped at ss at codes −63 and −127: the error slicer's trip lay above its fine window, its rising decision came 0.86 ns before the ramp's turn against a guard of two cycles, and the deck printed no trip. A deck that stops catches nothing, and the fault then read as a crash. The coarse reading had put the trip a whole increment low. The fine sweep now moves a window that misses by half its width towards the trip and runs again, at most three sweeps in all, and prints fine_sweeps. Under the fault the error reach at ss is then 146.5 mV after two sweeps. Without the fault the reaches are unchanged at 130.82 / 311.75 mV at tt and 140.65 / 411.72 mV at ss, each in one sweep (reach bench, `signoff sim`, schematic).

### 6.11 Falling error carries in transient

The dac bench found error carries falling in transient on the cell with PMOS output switches alone: seed 1 at −32 to −31 and −16 to −15 at ss and ff, and seed 3 at +15 to +16 at ss, ff and ff_hot (DAC mismatch bench, sections 3 and 5). Seed 1's falls came from the threshold mismatch of the output switches near cut-off.

A scratch DC deck at ss (one source of each weight with its switches, rx_bias for vbn_dac, schematic devices) shows how far the PMOS switch sets the current. The node voltage below is the one at which the source and its switch are held, and σ is 30 mV/√fins on every switch of the source. Each current per unit is given against that of the 16-unit source of the same switch scheme.

| Node (V) | 0.25 | 0.30 | 0.35 | 0.40 | 0.45 |
|---|---|---|---|---|---|
| 4-unit source behind its 1-fin PMOS, change for 1 σ | 40% | 23% | 12% | 5.2% | 1.5% |
| 1-unit source behind its 1-fin PMOS, current per unit against the 16-unit source | +140% | +69% | +35% | +15% | +3.8% |
| 4-unit source with the NMOS of 1 fin per unit, change for 1 σ | 0.24% | 0.33% | 0.38% | 0.31% | 0.21% |
| 1-unit source with the NMOS of 1 fin per unit, current per unit against the 16-unit source | +0.4% | +0.7% | +0.9% | +0.8% | +0.6% |

In the slicer the nodes spend most of the evaluation in this range. In a transient of attempt 1's error slicer at ss near its trip at code −16 (scratch trip deck, schematic), injp fell from 0.66 V at the clock edge to 0.29 V 10 ps later, 0.13 V after 20 ps and 0.09 V after 30 ps, and the decision came 22 to 48 ps after the edge.

The attempts are listed below. Each figure names its run. The scratch trip deck is the model stage's trip deck (benches/dac_trips.py) run outside signoff on the nominal cells at the corner, with err_dac's netlist replaced. Its error step is (trip(+64) − trip(−64))/128, as the model stage reads it, and the slope above 64 is the mean of (trip(±127) − trip(±64))/63 over both signs. On the cell with PMOS switches alone it gives a step of 2.115 mV and a slope of 2.803 mV a code at tt, and steps of 2.246 and 2.627 mV at ss and ff_hot.

1. NMOS half of 1 fin per unit beside every output switch, gate on the true level, decoder and inverters at 1 fin, 250 kΩ a unit (schematic of the working tree before commit 48c6753, not committed). The dac bench at ss (`signoff sim`, seeds 1 to 4) stopped on seed 2, whose error trip at −127 lay beyond the search's 0.6 V. Seed 2 had already tripped at −491.33 mV at code −112 and −496.65 mV at −111. Seeds 1 and 3, searched before it stopped, ranked carries into the seventh and sixth segments weakest, and four fell: seed 1 from −112 to −111 by 4.99 mV and from −96 to −95 by 2.09 mV, seed 3 from +111 to +112 by 3.83 mV and from +95 to +96 by 1.81 mV. The reach bench gave 382.85 mV at tt (`signoff sim`, 41.6 CPU s), and the scratch trip deck a step of 2.334 mV and a slope above 64 of 3.718 mV a code at tt, and a step 27.8% above tt at ff_hot. The cell without mismatch fell from 15 to 16 at ss by 2.0 to 2.4 mV of either sign (scratch trip deck, the two codes searched in both orders), so the fall was systematic. With every decoder and inverter device at 16 fins the same carry rose by 3.8 mV, and at 4 fins by 0.6 to 1.0 mV. The NMOS gates, driven by 1-fin inverters, drooped as injp and injn fell, and a segment's NMOS with them.
2. As 1, with every switch gate driven by a gate sized to its load (section 1.2), the binary true levels from their own inverters, and 287.5 kΩ a unit to take back the step that the NMOS halves added (commit 48c6753). The runs are listed in the table below. No carry below the seventh segment falls in these runs. The dac bench with every carry searched (`benches/dac.py --corner ss --seeds 1,3 --carries all`, outside signoff, 879.7 CPU s, schematic) found seed 1's carries from −16 to −15 and −32 to −31 rising by 0.90 and 0.81 mV, where the earlier cell fell by 3.00 and 2.77 mV, and seed 3's carry from +15 to +16 rising by 0.37 mV, where it fell by 3.53 mV. Of the 40 error carries of the two seeds only seed 1's from −112 to −111 fell, by 2.58 mV. In the sign-off's searches at ss it fell by 2.60 mV, and seed 3's from +111 to +112 by 1.79 mV, a carry that rose by 0.73 mV in the run with every carry, whose searches came in another order. Seed 1's carry from −112 to −111 fell on the earlier cell as well, by 5.08 mV at ss, where the guide ranked it lower (DAC mismatch bench, section 1). With the mismatch of the 22 PMOS halves removed, seed 1's carry fell by only 0.59 mV, and with that of the NMOS halves, the unit sources, the decoder or the error slicer removed it still fell by 2.55 to 2.60 mV (DAC mismatch bench, section 5), so the PMOS halves of 1 fin per 4 units still set part of the charge at these codes. Above code 64 the error trip grows 1.2 to 1.7 times faster than below it, so a unit's error costs more millivolts at these carries than at code 16. The error step at ff_hot lies 26.7% above tt, beyond the 25% it should keep.

The figures of attempt 2 are listed below. The dac bench figures are its `signoff sim` runs, seeds 1 to 4, and the reach figures the reach bench's `signoff sim` runs, all on commit 48c6753, schematic, on a machine shared with other simulations. The steps come from the scratch trip deck, whose err_dac netlist differs from the commit's only by four wire capacitances of 0.15 fF; at tt the model bench (`signoff sim`) gave the same 2.119 mV.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| err_nonmonotonic_steps (dac bench) | | 1 | 0 | 0 |
| err_carry_min_mv (dac bench) | | −2.60 | +1.90 | +1.23 |
| range_mv (dac bench) | | 131.32 | 125.20 | 156.27 |
| nonmonotonic_steps (dac bench) | | 0 | 0 | 0 |
| err_reach_mv (dac bench) | | 294.52 | 250.48 | 324.43 |
| err_need_mv (dac bench) | | 258.94 | 197.99 | 190.85 |
| dac bench CPU s | | 581.3 | 526.5 | 667.6 |
| err_reach_mv (reach bench) | 314.10 | 391.48 | 305.23 | 412.60 |
| reach bench CPU s | 40.2 | 42.4 | 28.1 | 42.7 |
| Error step (mV) | 2.119 | 2.297 | 2.170 | 2.684 |
| Error step against tt | | +8.4% | +2.4% | +26.7% |
| Slope above code 64 (mV a code) | 2.841 | 3.881 | 2.649 | 3.834 |

At tt the step and the slope above 64 are those of the earlier cell within 1% (2.11 and 2.83 mV in the model bench), and at ss the slope above 64 fell from 4.372 to 3.881 mV a code. The model bench at tt ran (`signoff sim`, 249.5 CPU s) and gave an error step of 2.119 mV, an error reach of 314.16 mV, an error code of 70 and a code table distance of 0. The data DAC's rows still hold. Its range is unchanged at ss and ff_hot (131.32 and 156.27 mV) and moved from 124.21 to 125.20 mV at ff, and its smallest carry moved from 0.19 to 0.192 mV at ss, from 0.59 to 0.586 mV at ff and from 1.35 to 1.09 mV at ff_hot, because both DACs of a seed share one bias copy and one transient. The dac bench took 581.3, 526.5 and 667.6 CPU s at ss, ff and ff_hot, against 455.1, 457.6 and 472.2 s before (load average 2 to 3 now, 5 to 7 then). Its searches took 105 to 151 clocks a seed at ff_hot, against 99 to 127 before, and each clock costs more with the larger cell.

The error slicer decides later with the NMOS halves, because the unit drains now follow injp and injn down to the decision. The delay from the clock's mid-swing to the first StrongARM output below vdd/2 at ss, with the input 2 mV either side of the trip, is listed below (scratch deck of the trip circuit at fixed inputs, cells without mismatch, schematic).

| Error code | 0 | 64 | 127 |
|---|---|---|---|
| PMOS switches alone (ps) | 22 to 37 | 28 to 29 | 28 to 47 |
| As built (ps) | 24 | 39 | 43 to 48 |

Every decision falls inside the 62.5 ps of the evaluation phase. The lane bench was not run on the new cell.

The NMOS halves add no leakage at code 0, where every output switch of both banks is open. With injp and injn held at 0.7 and 0.35 vdd at ff_hot (scratch DC deck, schematic), the two nodes' currents at code 0 differ by 80 and 105 nA, in the direction set by the sign, against 85 and 111 nA on the cell with PMOS switches alone, about 0.06 of a unit. At tt the difference is 2 to 3 nA. The model bench at tt put the mean of the error trips at ±64, which it takes for the code-0 trip, at −0.31 mV.

Other sizes were measured on the way to attempt 2 with the scratch trip deck, cells without mismatch, and are listed below. None of those with NMOS halves brought the error step at ff_hot within 25% of tt.

| Variant | Step at tt (mV) | Slope above 64 at tt (mV a code) | Step at ff_hot against tt |
|---|---|---|---|
| PMOS switches alone (the earlier cell) | 2.115 | 2.803 | +24.2% |
| PMOS switches alone, decoder and inverters at 16 fins | 1.994 | 2.497 | +23.2% |
| Attempt 1 | 2.334 | 3.718 | +27.8% |
| Attempt 2 with 250 kΩ a unit | 2.447 | 3.593 | +27.0% |
| NMOS halves, every decoder and inverter device at 16 fins, binary true levels from the ports, 287.5 kΩ | 2.100 | 2.827 | +27.0% |
| As the row above, with PMOS output and dump switches of 1 fin per unit | 2.029 | 3.040 | +26.2% |
| Attempt 2 with NMOS halves of 1 fin per 2 units | 2.035 | 2.695 | +26.2% |
| Attempt 2 with nmos_rvt halves | 1.971 | 2.696 | +28.3% |
| Attempt 2 with PMOS output and dump switches of 1 fin per 2 units | 2.078 | 2.865 | +25.5% |

A stronger switch raises the step and bends the curve above 64 further, and a larger unit resistor straightens it again at the cost of the step. The step at ff_hot lay between 23.2% and 28.3% above tt in all of these, and only the cells without the NMOS halves stayed within 25%. The last row, measured after the runs of attempt 2, would cut the threshold spread of the PMOS halves of the 4-unit and larger sources by √2, which set most of seed 1's remaining fall, but it bends the curve above 64 slightly more than the earlier cell and leaves the step at tt 1.4% above 2.05 mV. It was run on the dac bench as attempt 3. The cause of the difference was not separated by a run.

3. As 2, with the PMOS output and dump switches at 1 fin per 2 units, at least 1 (8 fins for a segment, 4 for the 8-unit source and 2 for the 4-unit source), and 287.5 kΩ a unit (schematic of the working tree after commit e43a9f9, not committed). The PMOS halves set most of seed 1's remaining fall, and the larger halves cut their threshold spread by √2 on the 4-unit and larger sources. The dac bench at ss (`signoff sim`, seeds 1 to 4, 400.3 CPU s to the stop) stopped on seed 2, whose error trip at −127 lay beyond the search's 0.6 V, as on attempt 1. On attempt 2 the same trip lay at −567.71 mV. Before the stop, seed 1's carry from −112 to −111 fell by 10.53 mV (trips −294.24 and −304.77 mV), four times attempt 2's 2.60 mV, and seed 2's by 3.64 mV (−424.06 and −427.71 mV), where attempt 2's rose by 0.21 mV. Seed 3's error carries rose by 0.21 to 3.23 mV. Because err_nonmonotonic_steps was not measured at ss, the dac bench was not run at ff and ff_hot. The cell without mismatch at ss moves far more with the search's history than attempt 2 did. Its carry from −112 to −111 fell by 4.52 mV with −111 searched first and rose by 10.23 mV with −112 first (scratch trip deck, the two codes in both orders, 47 CPU s each), so the first code searched reads about 7 mV further out, against about 2.5 mV on attempt 2. The doubled switches put twice the PMOS drain capacitance on injp and injn, and the reset must recharge it after every decision. This is the likely cause, but it was not separated by a run. The slope above 64 at ss rose from 3.881 to 4.162 mV a code.

The figures of attempt 3 are listed below. The dac bench and reach figures are `signoff sim` runs of the working tree of attempt 3, schematic, and the steps come from the scratch trip deck with the same err_dac netlist.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| err_nonmonotonic_steps (dac bench) | | not measured, stopped on seed 2 | not run | not run |
| Falling error carries before the stop (dac bench) | | seed 1 −112 to −111 by 10.53 mV, seed 2 −112 to −111 by 3.64 mV | | |
| range_mv, err_reach_mv (dac bench) | | not printed | | |
| dac bench CPU s | | 400.3 | | |
| err_reach_mv (reach bench) | 313.23 | 403.48 | 302.48 | 412.73 |
| reach bench CPU s | 38.2 | 45.2 | 38.2 | 45.1 |
| Error step (mV) | 2.078 | 2.242 | 2.125 | 2.608 |
| Error step against tt | | +7.9% | +2.3% | +25.5% |
| Slope above code 64 (mV a code) | 2.865 | 4.162 | 2.656 | 3.916 |

The model bench at tt ran on attempt 3 (`signoff sim`, 292.0 CPU s) and gave an error step of 2.078 mV, an error reach of 312.70 mV, an error code of 71 and a code table distance of 1, where attempt 2 gave 0. The row timing_margin printed no value on either attempt, because the model's statistical eye is not built yet.

Attempt 2 is the cell left committed. It measures at every corner of the sign-off, and its one falling carry (seed 1 at ss, 2.60 mV) is a quarter of attempt 3's fall on the same seed, and attempt 3 stops the bench at ss. Both keep the step within 25% of tt at ss and ff (+8.4% and +2.4% against +7.9% and +2.3%). The ff_hot step, 26.7% above tt on attempt 2 and 25.5% on attempt 3, was not the deciding figure. With the switches back at 1 fin per 4 units the reach bench at tt gave attempt 2's 314.10 mV again (`signoff sim`, 38.8 CPU s). err_nonmonotonic_steps stays missed at ss after three recorded attempts.
