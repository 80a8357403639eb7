# Front end: termination, calibration short, CTLE and bias

## 1 Design

The pads are terminated by 50 Ω a side to vcm and loaded by 150 fF of pad and ESD each. A 10 Ω series resistor a side separates the pad node from the CTLE gates, so that the gates sit behind a secondary ESD resistor. With about 30 fF at the CTLE input its pole lies above 300 GHz. The calibration short is a transmission gate across the CTLE input and makes its own calb.

The equaliser is two identical source-degenerated CML stages with a split tail. Each side has its own tail device, and Rs and Cs sit between the two sources, so the tails carry no signal current at DC. The input devices are large (192 fins) so that they run near weak inversion, at a gm/Id of about 16 (operating point of the CTLE bench, tt). This gives the high-frequency gain that sets the peaking, and it leaves about 0.2 V across the tails.

Rs (500 Ω) and Cs (180 fF) put the zero near 1.8 GHz at tt. The passives move the zero from 1.2 GHz (both at +20%) to 2.8 GHz (both at −20%), and 8 GHz must stay well above it in the second case, because there the slow devices also give the least gm × Rs. A 1.8 kΩ resistor across the outputs sets the differential gain and so the main cursor. It carries no DC current, so the common mode is still set by the loads and the tail current alone, and both resistors follow rscale together.

The tail current is set by a resistor, not by iref. The reference branch is a 4.4 kΩ resistor from vdd into a diode-connected 16-fin device, so the current is (vdd − VGS)/R. The load drop I × RL is then a ratio of two resistors of the same kind and does not move with rscale. vcm comes from a one-eighth replica of a stage-1 half circuit (2640 Ω load, 24-fin input device with its gate on its drain, 16-fin tail). Its tail sees the same VDS as the real tails, so vcm equals the CTLE's own output common mode and every stage of the cascade, the termination included, sits at one common mode.

The DAC reference is mirrored from iref. The bench sources 20 µA into iref, which feeds an 8-fin nmos_lvt diode. A 4-fin copy sinks 10 µA from an RVT PMOS mirror, which sources it into the vbn_dac diode (nmos_lvt, 4 fins). The RVT PMOS has a higher VSG than LVT would, which brings the VDS of the NMOS copy close to that of the iref diode.

## 2 Ports

The cells and the SPICE level have the ports below, in netlist order.

| Cell | Ports |
|---|---|
| rx_term | padp padn inp inn vcm vss |
| cal_short | inp inn cal calb vdd vss |
| ctle_stage | inp inn outp outn vbn vdd vss |
| rx_bias | iref vbn_ctle vbn_dac vcm vdd vss |
| frontend | padp padn outp outn cal calb iref vbn_dac vcm vdd vss |

cal is an input (1 shorts the CTLE input) and calb is an output driven by the cell's own inverter. iref expects a current of 20 µA sourced into the pin. vbn_dac is the gate of a diode-connected nmos_lvt with 4 fins carrying 10 µA at tt.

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
| ctle_stage | degeneration | Rs 500 Ω, Cs 180 fF |
| ctle_stage | output shunt | 1.8 kΩ, outp to outn |
| rx_bias | tail reference | 4.4 kΩ into nmos_slvt 16-fin diode, 1 pF |
| rx_bias | vcm replica | 2640 Ω, nmos_slvt 24 and 16 fins, 1 pF |
| rx_bias | DAC reference | nmos_lvt 8-fin diode, nmos_lvt 4, pmos_rvt 4 + 4, nmos_lvt 4-fin diode, 500 fF |

## 4 Results

The figures below were made by the CTLE bench (ctle.sp) on the schematic netlists. The drive is a differential source of 50 Ω a side returned to vcm. The load is the 3 fF slicer wire and the five StrongARM cells, held in reset (clk low) on their own supply. DC gain is read at 1 MHz and the noise is integrated from 1 MHz to 16 GHz.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Peaking, 8 GHz over DC (dB) | 17.0 | 16.7 | 14.3 | 12.9 |
| DC gain (dB) | −11.0 | −11.2 | −11.5 | −12.6 |
| Gain at 8 GHz (dB) | 6.0 | 5.5 | 2.8 | 0.3 |
| Output common mode (V) | 0.464 | 0.445 | 0.482 | 0.471 |
| Tail VDS, stage 2 (V) | 0.206 | 0.199 | 0.215 | 0.226 |
| vbn_dac diode current (µA) | 10.23 | 10.02 | 10.67 | 11.47 |
| CTLE power, both stages (mW) | 2.00 | 1.48 | 2.82 | 2.94 |
| Bias power (mW) | 0.156 | 0.121 | 0.210 | 0.218 |
| Output noise (mV rms) | 1.31 | 1.39 | 1.08 | 1.08 |

The peaking at the slow devices (0.665 V, 105 °C) with each direction of the passives is given below (CTLE bench at ss with rscale and cscale swept, schematic). The common mode follows rscale only, and is 0.466 V with R at −20% and 0.445 V with R at +20%.

| rscale, cscale | 0.8, 0.8 | 0.8, 1.2 | 1.2, 0.8 | 1.2, 1.2 |
|---|---|---|---|---|
| Peaking, 8 GHz over DC (dB) | 11.3 | 13.4 | 15.2 | 16.7 |
| DC gain (dB) | −14.4 | −14.4 | −11.2 | −11.2 |
| Gain at 8 GHz (dB) | −3.1 | −1.0 | 4.0 | 5.5 |

The cursors at the CTLE output come from the pulse response that the model stage of the lane bench simulates through the lane's driver and channel (14 dB at 8 GHz), read at the instant that the model chooses (schematic). The lane figures are from the same bench's transistor lane on the codes that the logic found. At ff_hot the model stage stops at the DAC step bench, so no cursor is given there.

| Figure | tt | ss | ff |
|---|---|---|---|
| h0 (mV) | 147.0 | 154.4 | 106.5 |
| h1 (mV) | −48.5 | −38.6 | −23.7 |
| h1 code, dLev code found by the logic | −20, 63 | −20, 78 | −9, 40 |
| PRBS7 bit errors, bits compared | 0 of 304 | 0 of 304 | 0 of 304 |
| Inner eye (mV) | 243.1 | 226.5 | 174.3 |
| Eye width (UI) | 0.813 | 0.767 | 0.825 |
| Model eye against the lane (%) | 2.8 | 2.2 | 6.6 |

The equaliser now overshoots the channel at tt, ss and ff (negative h1), which the loop-unrolled DFE takes on either sign. The largest h1 is −48.5 mV at tt, against the 60 mV that the DAC reach is planned for. Against the earlier sizes (Rs 600 Ω, Cs 70 fF, no shunt, same lane bench) the ff main cursor rose from 91.5 mV to 106.5 mV and its inner eye from 98.8 mV to 174.3 mV, and the tt inner eye rose from 178.1 mV to 243.1 mV. At ss the inner eye fell from 234.6 mV to 226.5 mV and the eye width from 0.863 UI to 0.767 UI, because the peaking there rose from 13.0 dB to 16.7 dB. The error slicer's largest code at ss is dLev + |h1| = 98 of 127.

On the earlier sizes, with the slicers clocked at 8 GHz (three on ck0, two on ck180), their kickback at the CTLE output was 7.0 mV, 5.1 mV and 8.8 mV peak to peak differential at tt, ss and ff with no data. The decisions added spikes of up to 15 mV, about 10 ps wide and 6 ps to 21 ps after each sampling edge. Outside 25 ps after each edge the pulse response was unchanged within 3 mV (tt, schematic). This was not repeated with the shunt, which lowers the output impedance the kickback works against.

With the temperatures swapped (ss at −20 °C, and ff at 105 °C, which is ff_hot) the CTLE bench gives 19.0 dB and 12.9 dB of peaking and a common mode of 0.457 V and 0.471 V (schematic). The gain at 8 GHz is 8.9 dB at ss and −20 °C against 5.5 dB at ss and 105 °C, because gm and so the undegenerated gain rise in the cold. The lane bench's model stage has no corner at ss and −20 °C, so its cursors there are not given here.

The calibration short measures 23.6 Ω at ss with both inputs at 0.445 V, 15.7 Ω at tt and 11.1 Ω at ff near their own common modes (schematic, DC sweep of the cell alone).

## 5 Design notes

**Peaking too low with small input devices.** The first cut had 64-fin input devices at 744 µA a side. They ran at a gm/Id of 8, so gm × RL was only 1.8 and the two stages gave 7.2 dB of peaking and −0.4 dB at 8 GHz (ctle.sp on the first-cut netlist, tt, schematic). Peaking is capped by the undegenerated gain, not by the output pole, because five slicer pairs load the output with only about 3 fF. Raising the input devices to 192 fins moved them towards weak inversion (gm/Id near 12) and gave 12.7 dB at tt from the same tail reference. The larger pair also drops less VGS, which lifted the tail VDS from 0.12 V to 0.2 V.

**Common mode drifting with rscale.** A tail current mirrored from the fixed iref keeps I constant while RL moves by ±20%. With the final sizes and 93 µA forced into the tail reference, the output common mode was 0.407 V at ss and 0.538 V at ff (ctle.sp on the draft netlist, schematic), and the ss tails kept only 0.15 V. The tail reference was changed to a resistor into a diode, so the load drop is a resistor ratio. The common mode is now 0.445 V to 0.482 V over the corners.

**vbn_dac 8% high.** With LVT PMOS in the 1:1 mirror, the vbn_dac diode carried 10.8 µA at tt instead of 10 µA (ctle.sp on the first-cut netlist, tt, schematic), because both mirror outputs ran at about 0.1 V more VDS than their diodes. RVT PMOS raise VSG by about that much, which matches the VDS of the NMOS copy to the iref diode. The current is now 10.23 µA at tt.

**Calibration short just over 25 Ω.** A 520-fin PMOS with a 120-fin NMOS measured 25.1 Ω at ss with the inputs at 0.45 V (DC sweep of the cell alone, ss, schematic). At that common mode the NMOS has under 0.22 V of VGS and adds little. The PMOS was raised to 560 fins, giving 23.6 Ω at the ss common mode of 0.445 V.

**Over-equalised on the lane channel.** The first degeneration (Rs 450 Ω, Cs 120 fF) gave 13.4 dB of peaking at ss, but on the lane channel the main cursor was 214 mV at ss and 154 mV at ff, with h1 at −34 mV at ss (pulse-response deck, schematic). A stand-in RC ladder channel, used before the lane channel existed, had hidden this at ff (129 mV), because it loses more at 4 GHz (10.2 dB against 8.6 dB). Rs was raised to 600 Ω for about 1.5 dB less DC gain a stage and Cs lowered to 70 fF. This keeps 13.0 dB of peaking at ss and puts the main cursor at 149 mV at ss and 93 mV at ff.

**Peaking at ss rested on the passive pairing.** With Rs 600 Ω and Cs 70 fF the two stages gave 13.0 dB at ss, but at the same slow devices only 5.7 dB with R and C both at −20%, 8.8 dB with R at −20% and C at +20%, and 9.6 dB with R at +20% and C at −20% (CTLE bench at ss with rscale and cscale swept, schematic). The zero sat near 3.8 GHz at tt, so 8 GHz lay on its rising slope and the peaking followed Rs × Cs. A lower rscale also raises the tail current, which lowers gm/Id, so gm × Rs shrinks with Rs. Cs alone moved the worst pairing to 9.3 dB at 110 fF and 10.7 dB at 130 fF (ctle.sp on draft netlists, ss, schematic), too close to 10.5 dB. A 384-fin input pair lowered the common mode by 5 mV and widened the spread across the pairings (10.7 dB to 18.0 dB at Rs 600 Ω and Cs 110 fF). Rs 500 Ω with Cs 180 fF gives 11.3 dB to 16.7 dB over the four pairings. Because the zero moves by a factor of 2.25 with the passives, a spread of about 5 dB remains.

**Gain too high after the lower zero.** With the zero near 1.8 GHz the gain at 8 GHz at ss rose from 5.2 dB to 10.3 dB (ctle.sp on the draft netlist without the shunt, ss, schematic), which raises the main cursor and h1 at ss together, while dLev plus |h1| must stay inside the error DAC's reach (263.7 mV at ss). The gain was not lowered through the loads or the tails, because the common mode rests on the load drop. Instead a 1.8 kΩ resistor across each stage's outputs was added, which brings the gain at 8 GHz back to 5.5 dB at ss and leaves the common mode where it was (0.464 V at tt).

**Bench figures lost between analyses.** In the first version of ctle.sp the DC gain, stored after the first AC analysis, was not found when the peaking was computed after the second, and the deck printed no figure. Each ngspice analysis opens a new plot. The deck now names every result by its plot (ac1, ac2, op1) and prints the figures only when every one exists, and it exits with code 1 otherwise.
