# Front end: termination, calibration short, CTLE and bias

## 1 Design

The pads are terminated by 50 Ω a side to vcm and loaded by 150 fF of pad and ESD each. A 10 Ω series resistor a side separates the pad node from the CTLE gates, so that the gates sit behind a secondary ESD resistor. With about 30 fF at the CTLE input its pole lies above 300 GHz. The calibration short is a transmission gate across the CTLE input and makes its own calb.

The equaliser is two identical source-degenerated CML stages with a split tail. Each side has its own tail device, and Rs and Cs sit between the two sources, so the tails carry no signal current at DC. The input devices are large (192 fins) so that they run near weak inversion, at a gm/Id of about 12. This gives the high-frequency gain that sets the peaking, and it leaves about 0.2 V across the tails.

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
| ctle_stage | degeneration | Rs 600 Ω, Cs 70 fF |
| rx_bias | tail reference | 4.4 kΩ into nmos_slvt 16-fin diode, 1 pF |
| rx_bias | vcm replica | 2640 Ω, nmos_slvt 24 and 16 fins, 1 pF |
| rx_bias | DAC reference | nmos_lvt 8-fin diode, nmos_lvt 4, pmos_rvt 4 + 4, nmos_lvt 4-fin diode, 500 fF |

## 4 Results

The figures below were made by the CTLE bench (ctle.sp) on the schematic netlists. The drive is a differential source of 50 Ω a side returned to vcm. The load is the 3 fF slicer wire and the five StrongARM cells, held in reset (clk low) on their own supply. DC gain is read at 1 MHz and the noise is integrated from 1 MHz to 16 GHz.

| Figure | tt | ss | ff |
|---|---|---|---|
| Peaking, 8 GHz over DC (dB) | 10.7 | 13.0 | 6.8 |
| DC gain (dB) | −7.7 | −7.8 | −8.3 |
| Gain at 8 GHz (dB) | 3.0 | 5.2 | −1.5 |
| Output common mode (V) | 0.464 | 0.445 | 0.482 |
| Tail VDS, stage 2 (V) | 0.206 | 0.199 | 0.215 |
| vbn_dac diode current (µA) | 10.23 | 10.02 | 10.67 |
| CTLE power, both stages (mW) | 2.00 | 1.48 | 2.82 |
| Bias power (mW) | 0.156 | 0.121 | 0.210 |
| Output noise (mV rms) | 1.52 | 1.75 | 1.17 |

With the slicers in evaluation instead the peaking changes by less than 0.12 dB, and the five stand-in input pairs (nmos_slvt, 16 fins, sources at 0.2 V) gave the same figures within 0.05 dB (ctle.sp variants, tt, ss and ff, schematic).

The pulse response was simulated with the lane's driver and channel (channel.spice, 14 dB at 8 GHz) ahead of the front end and the same load. The driver is a 50 Ω source a side, AC-coupled by 10 nF, which sends one 62.5 ps bit of ±0.225 V open circuit with 20 ps edges after 4 UI at 0 V. The cursors are differential at the CTLE output, and the peak time is counted from the start of the driver's rising edge, so it contains the channel delay of about 300 ps. The table below gives the result (schematic).

| Figure | tt | ss | ff |
|---|---|---|---|
| h−1 (mV) | 0.2 | 0.8 | 0.9 |
| h0 (mV) | 128.3 | 149.5 | 93.2 |
| h1 (mV) | −6.3 | −24.4 | 17.0 |
| h2 (mV) | 8.9 | 2.9 | 10.9 |
| Peak time (ps) | 338.8 | 344.5 | 342.6 |

The Rs × Cs product moves by rscale × cscale, from 0.64 at ff to 1.44 at ss, so the slow corner is over-equalised (negative h1) and the fast corner under-equalised. The main cursor holds the 90 mV to 150 mV window at all three corners with only 3 mV and 0.5 mV to spare at ff and ss.

With the slicers clocked at 8 GHz (three on ck0, two on ck180) their kickback at the CTLE output is 7.0 mV, 5.1 mV and 8.8 mV peak to peak differential at tt, ss and ff with no data. The decisions add spikes of up to 15 mV, about 10 ps wide and 6 ps to 21 ps after each sampling edge. Outside 25 ps after each edge the pulse response is unchanged within 3 mV (tt, schematic).

With the temperatures swapped (ss at −20 °C, ff at 105 °C) the same benches give 14.5 dB and 6.2 dB of peaking, a common mode of 0.457 V and 0.471 V, and main cursors of 188 mV and 80 mV (schematic). Both main cursors leave the 90 mV to 150 mV window there, because gm and so the undegenerated gain rise in the cold and fall in the heat.

The calibration short measures 23.6 Ω at ss with both inputs at 0.445 V, 15.7 Ω at tt and 11.1 Ω at ff near their own common modes (schematic, DC sweep of the cell alone).

## 5 Design notes

**Peaking too low with small input devices.** The first cut had 64-fin input devices at 744 µA a side. They ran at a gm/Id of 8, so gm × RL was only 1.8 and the two stages gave 7.2 dB of peaking and −0.4 dB at 8 GHz (ctle.sp on the first-cut netlist, tt, schematic). Peaking is capped by the undegenerated gain, not by the output pole, because five slicer pairs load the output with only about 3 fF. Raising the input devices to 192 fins moved them towards weak inversion (gm/Id near 12) and gave 12.7 dB at tt from the same tail reference. The larger pair also drops less VGS, which lifted the tail VDS from 0.12 V to 0.2 V.

**Common mode drifting with rscale.** A tail current mirrored from the fixed iref keeps I constant while RL moves by ±20%. With the final sizes and 93 µA forced into the tail reference, the output common mode was 0.407 V at ss and 0.538 V at ff (ctle.sp on the draft netlist, schematic), and the ss tails kept only 0.15 V. The tail reference was changed to a resistor into a diode, so the load drop is a resistor ratio. The common mode is now 0.445 V to 0.482 V over the corners.

**vbn_dac 8% high.** With LVT PMOS in the 1:1 mirror, the vbn_dac diode carried 10.8 µA at tt instead of 10 µA (ctle.sp on the first-cut netlist, tt, schematic), because both mirror outputs ran at about 0.1 V more VDS than their diodes. RVT PMOS raise VSG by about that much, which matches the VDS of the NMOS copy to the iref diode. The current is now 10.23 µA at tt.

**Calibration short just over 25 Ω.** A 520-fin PMOS with a 120-fin NMOS measured 25.1 Ω at ss with the inputs at 0.45 V (DC sweep of the cell alone, ss, schematic). At that common mode the NMOS has under 0.22 V of VGS and adds little. The PMOS was raised to 560 fins, giving 23.6 Ω at the ss common mode of 0.445 V.

**Over-equalised on the lane channel.** The first degeneration (Rs 450 Ω, Cs 120 fF) gave 13.4 dB of peaking at ss, but on the lane channel the main cursor was 214 mV at ss and 154 mV at ff, with h1 at −34 mV at ss (pulse-response deck, schematic). A stand-in RC ladder channel, used before the lane channel existed, had hidden this at ff (129 mV), because it loses more at 4 GHz (10.2 dB against 8.6 dB). Rs was raised to 600 Ω for about 1.5 dB less DC gain a stage and Cs lowered to 70 fF. This keeps 13.0 dB of peaking at ss and puts the main cursor at 149 mV at ss and 93 mV at ff.

**Bench figures lost between analyses.** In the first version of ctle.sp the DC gain, stored after the first AC analysis, was not found when the peaking was computed after the second, and the deck printed no figure. Each ngspice analysis opens a new plot. The deck now names every result by its plot (ac1, ac2, op1) and prints the figures only when every one exists, and it exits with code 1 otherwise.
