# Front end: termination, calibration short, CTLE and bias

## 1 Design

The pads are terminated by 50 Ω a side to vcm and loaded by 150 fF of pad and ESD each. A 10 Ω series resistor a side separates the pad node from the CTLE gates, so that the gates sit behind a secondary ESD resistor. With about 30 fF at the CTLE input its pole lies above 300 GHz. The calibration short is a transmission gate across the CTLE input and makes its own calb.

The equaliser is two identical source-degenerated CML stages with a split tail. Each side has its own tail device, and Rs and Cs sit between the two sources, so the tails carry no signal current at DC. The input devices are large (192 fins) so that they run near weak inversion, at a gm/Id of about 16 (operating point of the CTLE bench, tt). This gives the high-frequency gain that sets the peaking, and it leaves about 0.2 V across the tails.

Rs (350 Ω) and Cs (120 fF) put the zero near 3.8 GHz at tt. The passives move it to 2.6 GHz at ss (both at +20%) and to 5.9 GHz at ff (both at −20%). The two stages peak by 11.0 dB at ss and 9.8 dB at tt. The CTLE leaves the first post-cursor to the DFE, so h1 stays positive at tt, ff and ff_hot and only slightly negative at ss. Because the zero lies well inside the band, the +44% of Rs × Cs at ss raises the peaking there above tt's, which is what keeps the 10 dB at ss while tt stays under-equalised. A 2.5 kΩ resistor across the outputs sets the differential gain and so the main cursor. It carries no DC current, so the common mode is still set by the loads and the tail current alone, and both resistors follow rscale together.

The tail current is set by a resistor, not by iref. The reference branch is a 4.4 kΩ resistor from vdd into a diode-connected 16-fin device, so the current is (vdd − VGS)/R. The load drop I × RL is then a ratio of two resistors of the same kind and does not move with rscale. vcm comes from a one-eighth replica of a stage-1 half circuit (2640 Ω load, 24-fin input device with its gate on its drain, 16-fin tail). Its tail sees the same VDS as the real tails, so vcm equals the CTLE's own output common mode and every stage of the cascade, the termination included, sits at one common mode.

vbn_dac, the bias of all five DACs, comes from a replica of the StrongARM input device: a 16-fin nmos_slvt with its gate at vcm over a 16-fin tail held on. A 72-fin pmos_slvt diode takes its current, and a 16-fin copy sources 16/72 of it into the reference, a 128-fin nmos_slvt diode over 7.8125 kΩ × rscale that stands for 32 DAC units. The design note "Threshold DACs and their bias" gives the reasons. iref meets only an 8-fin nmos_lvt diode, which nothing mirrors, so no bias of the lane depends on it.

## 2 Ports

The cells and the SPICE level have the ports below, in netlist order.

| Cell | Ports |
|---|---|
| rx_term | padp padn inp inn vcm vss |
| cal_short | inp inn cal calb vdd vss |
| ctle_stage | inp inn outp outn vbn vdd vss |
| rx_bias | iref vbn_ctle vbn_dac vcm vdd vss |
| frontend | padp padn outp outn cal calb iref vbn_dac vcm vdd vss |

cal is an input (1 shorts the CTLE input) and calb is an output driven by the cell's own inverter. Only the 8-fin diode loads iref, and no bias depends on it. The benches source 20 µA into it. vbn_dac is the gate of the 128-fin reference diode.

## 3 Sizes

The devices and passives are listed below. Every resistor scales with rscale and every capacitor with cscale.

| Cell | Item | Size |
|---|---|---|
| rx_term | termination | 2 × 50 Ω to vcm |
| rx_term | pad and ESD | 150 fF a side |
| rx_term | series resistor | 10 Ω a side |
| rx_term | vcm decoupling | 2 pF |
| cal_short | PMOS switch | pmos_slvt, 560 fins |
| cal_short | NMOS switch | nmos_slvt, 120 fins |
| cal_short | calb inverter | pmos_slvt and nmos_slvt, 4 fins each |
| ctle_stage | loads | 330 Ω a side |
| ctle_stage | input pair | nmos_slvt, 192 fins each |
| ctle_stage | tails | nmos_slvt, 128 fins each |
| ctle_stage | degeneration | Rs 350 Ω, Cs 120 fF |
| ctle_stage | output shunt | 2.5 kΩ, outp to outn |
| rx_bias | tail reference | 4.4 kΩ into nmos_slvt 16-fin diode, 1 pF |
| rx_bias | vcm replica | 2640 Ω, nmos_slvt 24 and 16 fins, 1 pF |
| rx_bias | DAC bias | replica nmos_slvt 16 fins at vcm over a 16-fin tail, pmos_slvt diode 72 and copy 16 fins, nmos_slvt 128-fin diode over 7.8125 kΩ, 1 pF |
| rx_bias | iref load | nmos_lvt 8-fin diode, mirrored by nothing |

## 4 Results

The figures below were made by the CTLE bench (ctle.sp) on the schematic netlists. The drive is a differential source of 50 Ω a side returned to vcm. The load is the 3 fF slicer wire and the five StrongARM cells, held in reset (clk low) on their own supply. DC gain is read at 1 MHz and the noise is integrated from 1 MHz to 16 GHz.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Peaking, 8 GHz over DC (dB) | 9.81 | 11.04 | 6.62 | 6.01 |
| DC gain (dB) | −5.9 | −6.4 | −6.2 | −7.8 |
| Gain at 8 GHz (dB) | 3.9 | 4.6 | 0.4 | −1.8 |
| Output common mode (V) | 0.464 | 0.445 | 0.482 | 0.471 |
| Tail VDS, stage 2 (V) | 0.206 | 0.199 | 0.215 | 0.226 |
| CTLE power, both stages (mW) | 2.00 | 1.48 | 2.82 | 2.94 |
| Bias power (mW) | 0.339 | 0.242 | 0.482 | 0.467 |
| Output noise (mV rms) | 1.29 | 1.42 | 1.03 | 1.06 |

The peaking at the slow devices (0.665 V, 105 °C) with each direction of the passives is given below (CTLE bench at ss with rscale and cscale swept, schematic). The common mode follows rscale only, and is 0.466 V with R at −20% and 0.445 V with R at +20%.

| rscale, cscale | 0.8, 0.8 | 0.8, 1.2 | 1.2, 0.8 | 1.2, 1.2 |
|---|---|---|---|---|
| Peaking, 8 GHz over DC (dB) | 5.3 | 7.7 | 8.7 | 11.0 |
| DC gain (dB) | −9.9 | −9.9 | −6.4 | −6.4 |
| Gain at 8 GHz (dB) | −4.6 | −2.3 | 2.3 | 4.6 |

Only the locked pairing (both at +20%, the ss corner itself) reaches 10 dB. The own stretch row ctle_peaking_passives, which asks for 10.5 dB at all four pairings, misses at 5.3 dB. A fixed CTLE that met it would over-peak the ss pairing by about 5 dB again, as the earlier sizes did (11.3 dB to 16.7 dB over the pairings), so the passive spread is left to a boost trim.

The cursors at the CTLE output come from the pulse response that the model stage of the lane bench simulates through the lane's driver and channel (14 dB at 8 GHz), read at the instant that the model chooses (schematic, `benches/lane.py model` at each corner). The residual ISI is the sum of |c| over every cursor from −2 to +24 UI except h0 and h1. The logic's bring-up on these models ended ready with no flag at every corner. On the logic's codes the transistor lane gave 0 errors in 272 bits at every corner, an inner eye of 237.8, 267.1, 151.3 and 122.7 mV and a model eye within 4.7 % to 7.6 % of it at tt, ss, ff and ff_hot (schematic, lane bench in the sign-off run of the CI check of commit 35f44d0).

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| h0 (mV) | 144.3 | 151.0 | 114.1 | 91.1 |
| h1 (mV) | 3.1 | −2.9 | 21.9 | 21.9 |
| h2 (mV) | 9.4 | −1.0 | 13.8 | 12.0 |
| h1/h0 | 0.022 | −0.019 | 0.192 | 0.240 |
| Residual ISI beyond h1 (mV) | 51.7 | 38.0 | 57.8 | 48.7 |
| Model inner eye, PRBS7 (mV) | 220.1 | 252.4 | 148.1 | 114.6 |
| h1 code, dLev code found by the logic | 1, 67 | −1, 66 | 10, 52 | 9, 34 |

The CTLE now leaves h1 to the DFE at tt, ff and ff_hot and overshoots only slightly at ss, and h2 at ss fell from −30.0 mV to −1.0 mV. The largest error code the logic found, dLev + |h1|, is 68 of 127 (tt). The under-equalised corners carry a longer tail instead. The residual ISI rose from 29.8 mV to 51.7 mV at tt and from 21.7 mV to 57.8 mV at ff, and the model inner eye fell from 247.5 mV to 220.1 mV at tt and from 186.4 mV to 148.1 mV at ff, while at ss it rose from 217.8 mV to 252.4 mV (earlier figures from the committed model cases, which were made on the earlier sizes). The lane bench's figures on the earlier sizes were an inner eye of 243.1, 226.5 and 174.3 mV at tt, ss and ff, with no bit error in 304. `make cases` then wrote the model cases and the code table again on these sizes.

On the earlier sizes, with the slicers clocked at 8 GHz (three on ck0, two on ck180), their kickback at the CTLE output was 7.0 mV, 5.1 mV and 8.8 mV peak to peak differential at tt, ss and ff with no data. The decisions added spikes of up to 15 mV, about 10 ps wide and 6 ps to 21 ps after each sampling edge. Outside 25 ps after each edge the pulse response was unchanged within 3 mV (tt, schematic). This was not repeated with the shunt, which lowers the output impedance the kickback works against.

With the temperatures swapped (ss at −20 °C, and ff at 105 °C, which is ff_hot) the CTLE bench gives 12.6 dB and 6.0 dB of peaking and a common mode of 0.457 V and 0.471 V (schematic, ctle.sp with the ss header at −20 °C). The earlier sizes gave 19.0 dB at ss and −20 °C. The lane bench's model stage has no corner at ss and −20 °C. A front-end-only pulse deck (driver, channel, frontend and the five slicers held in reset, ss models at −20 °C, schematic) gives h0 196.5 mV, h1 −24.8 mV and h1/h0 −0.13 there, so the cold slow corner is the one that over-equalises most.

The calibration short measures 23.6 Ω at ss with both inputs at 0.445 V, 15.7 Ω at tt and 11.1 Ω at ff near their own common modes (schematic, DC sweep of the cell alone).

## 5 Design notes

**Peaking too low with small input devices.** The first cut had 64-fin input devices at 744 µA a side. They ran at a gm/Id of 8, so gm × RL was only 1.8 and the two stages gave 7.2 dB of peaking and −0.4 dB at 8 GHz (ctle.sp on the first-cut netlist, tt, schematic). Peaking is capped by the undegenerated gain, not by the output pole, because five slicer pairs load the output with only about 3 fF. Raising the input devices to 192 fins moved them towards weak inversion (gm/Id near 12) and gave 12.7 dB at tt from the same tail reference. The larger pair also drops less VGS, which lifted the tail VDS from 0.12 V to 0.2 V.

**Common mode drifting with rscale.** A tail current mirrored from the fixed iref keeps I constant while RL moves by ±20%. With the final sizes and 93 µA forced into the tail reference, the output common mode was 0.407 V at ss and 0.538 V at ff (ctle.sp on the draft netlist, schematic), and the ss tails kept only 0.15 V. The tail reference was changed to a resistor into a diode, so the load drop is a resistor ratio. The common mode is now 0.445 V to 0.482 V over the corners.

**vbn_dac 8% high.** With LVT PMOS in the 1:1 mirror, the vbn_dac diode carried 10.8 µA at tt instead of 10 µA (ctle.sp on the first-cut netlist, tt, schematic), because both mirror outputs ran at about 0.1 V more VDS than their diodes. RVT PMOS raise VSG by about that much, which matches the VDS of the NMOS copy to the iref diode, and the current fell to 10.23 µA at tt. The replica bias later replaced this mirror.

**Calibration short just over 25 Ω.** A 520-fin PMOS with a 120-fin NMOS measured 25.1 Ω at ss with the inputs at 0.45 V (DC sweep of the cell alone, ss, schematic). At that common mode the NMOS has under 0.22 V of VGS and adds little. The PMOS was raised to 560 fins, giving 23.6 Ω at the ss common mode of 0.445 V.

**Over-equalised on the lane channel.** The first degeneration (Rs 450 Ω, Cs 120 fF) gave 13.4 dB of peaking at ss, but on the lane channel the main cursor was 214 mV at ss and 154 mV at ff, with h1 at −34 mV at ss (pulse-response deck, schematic). A stand-in RC ladder channel, used before the lane channel existed, had hidden this at ff (129 mV), because it loses more at 4 GHz (10.2 dB against 8.6 dB). Rs was raised to 600 Ω for about 1.5 dB less DC gain a stage and Cs lowered to 70 fF. This keeps 13.0 dB of peaking at ss and puts the main cursor at 149 mV at ss and 93 mV at ff.

**Peaking at ss rested on the passive pairing.** With Rs 600 Ω and Cs 70 fF the two stages gave 13.0 dB at ss, but at the same slow devices only 5.7 dB with R and C both at −20%, 8.8 dB with R at −20% and C at +20%, and 9.6 dB with R at +20% and C at −20% (CTLE bench at ss with rscale and cscale swept, schematic). The zero sat near 3.8 GHz at tt, so 8 GHz lay on its rising slope and the peaking followed Rs × Cs. A lower rscale also raises the tail current, which lowers gm/Id, so gm × Rs shrinks with Rs. Cs alone moved the worst pairing to 9.3 dB at 110 fF and 10.7 dB at 130 fF (ctle.sp on draft netlists, ss, schematic), too close to 10.5 dB. A 384-fin input pair lowered the common mode by 5 mV and widened the spread across the pairings (10.7 dB to 18.0 dB at Rs 600 Ω and Cs 110 fF). Rs 500 Ω with Cs 180 fF gives 11.3 dB to 16.7 dB over the four pairings. Because the zero moves by a factor of 2.25 with the passives, a spread of about 5 dB remains.

**Gain too high after the lower zero.** With the zero near 1.8 GHz the gain at 8 GHz at ss rose from 5.2 dB to 10.3 dB (ctle.sp on the draft netlist without the shunt, ss, schematic), which raises the main cursor and h1 at ss together, while dLev plus |h1| must stay inside the error DAC's reach (263.7 mV at ss). The gain was not lowered through the loads or the tails, because the common mode rests on the load drop. Instead a 1.8 kΩ resistor across each stage's outputs was added, which brings the gain at 8 GHz back to 5.5 dB at ss and leaves the common mode where it was (0.464 V at tt).

**Over-equalised at every corner.** With Rs 500 Ω, Cs 180 fF and the 1.8 kΩ shunt the two stages peaked by 17.0 dB at tt and 16.7 dB at ss, and the model cases gave h1/h0 of −0.33, −0.25, −0.21 and −0.14 at tt, ss, ff and ff_hot. At ss h2 was −30.0 mV, which no tap cancels, and which split each of the error slicer's conditions in two, so the sign-sign loop had a dead band of 15 codes. The CTLE should stop short of the first post-cursor and leave it to the DFE, while the two stages still peak by at least 10 dB at ss.

The sizes were explored on a front-end-only pulse deck: the lane's driver and channel, the frontend and the five slicers held in reset, with the model's choice of instant (schematic, one run about 17 CPU seconds against about 800 for the model stage). On the earlier sizes it gave h0 154.3 mV and h1 −39.9 mV at ss against the model stage's 154.0 mV and −38.7 mV. Rs was swept from 150 Ω to 580 Ω and Cs from 60 fF to 500 fF at tt and ss. Whatever the Cs, h1 crossed zero at about 10.1 dB to 10.9 dB of peaking at tt and 10.5 dB to 11.4 dB at ss, so with a margin over 10 dB at ss, tt must peak less than ss. With the zero low (Cs 180 fF or more) the boost is set by gm × Rs, the slow devices cancel the larger Rs, and tt peaked within 0.4 dB of ss (Rs 275 Ω, Cs 180 fF: 10.6 dB at ss, 10.2 dB at tt), or above it with 300 fF and more. With the zero near 8 GHz (Cs 90 fF or less) the peaking follows Rs × Cs, which is 44% larger at ss, and tt fell 1.6 dB to 2.6 dB below ss, but the gain fell with it (h0 of 63 mV at ff_hot with Rs 420 Ω, Cs 90 fF and the 1.8 kΩ shunt). Rs 350 Ω with Cs 120 fF lies between. Its gain was raised by the shunt, from 1.8 kΩ to 2.5 kΩ, which put the main cursor at 151 mV at ss and 114 mV at ff without moving the common mode. The loads, tails and input devices were left as they were, so the rx_bias replica still matches one eighth of a stage-1 half circuit.

One size was taken to the model stage at every corner (Rs 350 Ω, Cs 120 fF, shunt 2.5 kΩ). It peaks by 11.04 dB at ss and gives h1/h0 of 0.022, −0.019, 0.192 and 0.240 at tt, ss, ff and ff_hot (section 4). The margins are small at both ends. tt keeps 3.1 mV of h1, and ss keeps 1.0 dB over its 10 dB.

Two costs remain, and both come from the fixed CTLE spanning the corners. First, the peaking spreads from 11.0 dB at ss to 6.0 dB at ff_hot, because the passives move Rs × Cs by a factor of 2.25 between ss and ff, and the fast corners are left under-equalised. Their long positive tail (h2 12 mV to 14 mV, then decaying over 20 UI) raises the residual ISI to 49 mV to 58 mV and lowers their inner eye. On the exploration deck every size that kept h1 ≥ 0 at tt and 10 dB at ss left a residual of 0.30 h0 to 0.40 h0 at tt, against 0.20 h0 on the earlier, over-equalised sizes. The lowest (Rs 275 Ω with Cs 180 fF) kept only 0.56 dB over the 10 dB at ss, so the size with 1 dB of margin was taken. A smaller Cs with a larger shunt buys more h1 at tt for the same peaking at ss (Rs 520 Ω, Cs 66 fF, shunt 6 kΩ: 11.0 dB at ss, h1/h0 0.089 at tt), but its residual at tt rises to 0.42 h0 and its main cursor at ff_hot falls to 69 mV (exploration deck). Second, the own stretch row ctle_peaking_passives drops to 5.3 dB at ss with both passives at −20%. Both are for the boost trim that the logic is to set, which can add peaking where the passives or the process leave too little.

**Bench figures lost between analyses.** In the first version of ctle.sp the DC gain, stored after the first AC analysis, was not found when the peaking was computed after the second, and the deck printed no figure. Each ngspice analysis opens a new plot. The deck now names every result by its plot (ac1, ac2, op1) and prints the figures only when every one exists, and it exits with code 1 otherwise.
