# Slicer

## 1 Design

A slicer is a StrongARM latch, a current DAC on its integrating nodes and an SR latch. The data slicer (slicer) uses thr_dac, with a sign and a 6-bit magnitude. The error slicer (err_slicer) uses err_dac, with a sign and a 7-bit magnitude, and the same strongarm and sr_latch cells.

The StrongARM evaluates while clk is high and resets both outputs to vdd while clk is low. Each input device has its own clocked tail, so the pair is pseudo-differential and the tail's on-resistance degenerates each side. This keeps the threshold linear out to the error DAC's full reach, where a shared tail let the DAC's one-sided current compress the pair (section 6.4). A PMOS across injp and injn, on during reset, equalises the integrating nodes, so the DAC current drawn during reset leaves no differential precharge. injp is the drain of the inp device and injn the drain of the inn device. Two neutralising devices cancel the input pair's gate-drain capacitance. Each has its gate on one input and its drain and source tied to the opposite integrating node, so the swing of injp and injn on every clock edge couples into inp and inn alike and leaves the slicer input, and the other phase's decision, undisturbed (section 6.8). With v(inp) - v(inn) above the threshold, outn falls and outp stays high. Every device is SLVT.

The DAC has two identical banks of unit sources, one on injp and one on injn, each source behind a PMOS switch that its enable drives in both banks. Both banks see the same switches, so the integrating nodes carry the same capacitance at every code and code 0 has no systematic offset. The sign grounds the resistor rail of one bank and lifts the other to vdd, and a positive code (s = 0) draws current from injn and raises the threshold. The upper magnitude bits are thermometer-coded inside the DAC and the lower four are binary. Every unit is a degenerated 4-fin nmos_slvt whose gate sits on vbn_dac, the one bias that rx_bias makes for all five DACs from a replica of the StrongARM input device at vcm. The DAC and its bias are described in the DAC note.

The SR latch takes the StrongARM outputs as active-low set and reset. q is pulled up by a PMOS on s and pulled down by an NMOS on the inverted r, and qb likewise, so each output switches without waiting for the other (the SR latch of the improved sense-amplifier flip-flop, Nikolić et al., IEEE JSSC, June 2000). One-fin keepers hold the state, and each keeper is opened by the input that is switching it, so no driver fights a keeper.

## 2 Ports

The ports of the cells and levels are listed below in netlist order.

| Cell | Ports |
|---|---|
| strongarm | inp inn clk outp outn injp injn vdd vss |
| sr_latch | s r q qb vdd vss |
| thr_dac | s m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss |
| err_dac | s m6 m5 m4 m3 m2 m1 m0 injp injn vbn_dac vdd vss |
| slicer | inp inn clk s m5 m4 m3 m2 m1 m0 q qb vbn_dac vdd vss |
| err_slicer | inp inn clk s m6 m5 m4 m3 m2 m1 m0 q qb vbn_dac vdd vss |

In both levels outn drives s and outp drives r of the SR latch, so q is 1 when the input is above the threshold. The DAC's code is (s ? -1 : +1) x magnitude, and the threshold is code x step.

## 3 Sizes

The devices of each cell are listed below in fins.

| Cell | Device | Fins |
|---|---|---|
| strongarm | input pair, nmos_slvt | 16 each |
| strongarm | tail per side, nmos_slvt, gate clk | 16 each |
| strongarm | cross-coupled NMOS, PMOS | 8, 8 |
| strongarm | reset PMOS on outp and outn | 4 each |
| strongarm | reset PMOS on injp and injn | 12 each |
| strongarm | equaliser PMOS between injp and injn | 8 |
| strongarm | neutralising NMOS, gate on one input, drain and source on the other side's integrating node | 11 each |
| sr_latch | input inverters (PMOS, NMOS) | 6, 2 |
| sr_latch | output drivers (PMOS on s or r, NMOS on set or reset) | 8, 8 |
| sr_latch | keepers, each device | 1 |
| thr_dac, err_dac | unit source, nmos_slvt, over 250 kΩ × rscale | 4 fins per unit |
| thr_dac, err_dac | bank switch, pmos_lvt | 1 fin per 8 units, at least 1 |

The StrongARM has 15 devices and the SR latch 16. thr_dac has 52 transistors, 14 resistors and 1 capacitor, err_dac 92, 22 and 1.

## 4 Results

The figures below are from the schematic. The trip points and steps come from benches/dac_step.sp, and the loop delays from the loop bench (benches/loop.py). The power and settling come from scratch decks with the same sources and loads: clk from a 0-to-vdd pulse with 15 ps edges behind 50 ohm and 4 fF, inputs behind 50 ohm a side from 0.47 V with 3 fF a side, q and qb each loaded by a 4-fin NMOS and 4-fin PMOS gate (the data input of mux_latch) and 1 fF, and vbn_dac from 10 uA into a 4-fin nmos_lvt diode. They were taken with the first DAC (binary banks on a local mirror).

The DAC's trips, steps, reach and settling at every corner are given in the DAC note.

The delays in the critical loop are listed below. They come from the loop bench's timing run, with the slicers driven by the second CTLE stage at the lane's codes and 10 mV of overdrive beyond each slicer's own trip point, and belong to the case with the least slack at each corner (loop.py, schematic).

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| StrongARM, sampling clock to outn or outp at vdd/2 (ps) | 10.7 | 15.2 | 8.9 | 11.4 |
| SR latch, that output to q at vdd/2 (ps) | 4.4 | 5.4 | 3.4 | 2.8 |

The supply current and power at 8 GHz are listed below, at code 0 with 10 mV of overdrive, alternating in sign every cycle. They were read before the neutralising devices were added (section 6.8).

| Figure | tt | ss | ff |
|---|---|---|---|
| Slicer supply current, code 0 (uA) | 76.3 | 74.4 | 86.1 |
| Slicer supply current, code +63 (uA) | 91.0 | 80.4 | 110.6 |
| Slicer power, code 0 (uW) | 53 | 50 | 63 |

The supply current includes the DAC's local bias (about 11 uA) and its unit currents, which flow only while the integrating nodes are high.

## 5 Integration

- vbn_dac is the shared DAC bias from rx_bias. Each DAC loads it with the gates of its unit sources and 1 pF × cscale of decoupling.
- The clk pin presents 32 fins of NMOS gate (two 16-fin tails) and 40 fins of PMOS gate (reset and equaliser devices).
- Each input drives the gate of one 16-fin input device and one 11-fin neutralising device.
- A sign change swaps the active bank's rail and settles in the time given in the DAC note.
- The slicer adds no wire load on its ports. The level above adds the input, clock and decision wires.

## 6 Design notes

### 6.1 Shared summing node gave a code-0 offset

The first DAC summed the magnitude currents on one node and steered that node to injp or injn with a pair of sign switches. The summing node and every bit switch behind it then hung on one integrating node only. At code 0 the data slicer tripped at -12.3 mV and the error slicer at -13.4 mV (dac_step.sp, tt, schematic), which is five steps. The fix is two identical banks, one per integrating node, with the sign steering the bias instead of the current. Both nodes now see the same switches at every code, and code 0 trips within 0.2 mV at every corner.

### 6.2 Reset PMOS set the step

With 4-fin reset devices on the integrating nodes, the static DAC current dropped one node during reset, and that precharge difference was a large part of the step (3.8 mV a code with a 1-fin nmos_lvt unit at tt, schematic, a short-ramp variant of dac_step.sp). It depended on the PMOS on-resistance, so it did not follow the pair over the corners, and at large codes it pulled the node far enough to upset the decision. The fix is a PMOS equaliser across injp and injn, on during reset, and 12-fin reset devices to hold the common level.

### 6.3 Step did not track the corners

A plain nmos_lvt mirror of vbn_dac gave 3.4 mV a code at ss and 1.8 mV at ff against 2.5 mV at tt (short-ramp variant of dac_step.sp, code 16, schematic). The reference current is fixed, while the pair's gain moves with the corner. The fix is a flavour step in the mirror: SLVT units on a local LVT diode. The SLVT-to-LVT current ratio falls at ss and rises at ff, which offsets the gain. The result stays within 5% of tt (section 4).

### 6.4 Shared tail compressed the pair at large codes

With one shared tail (24 to 48 fins), an ideal 160 uA drawn from one integrating node tripped at 192 mV where 40 uA tripped at 37.5 mV, and a data code of 63 tripped at 280 mV (4.4 mV a code against 2.3 mV at code 16), all at tt, schematic, short-ramp variant of dac_step.sp. The same current injected differentially (half sourced into injp, half drawn from injn) was linear within 5%, so the cause is the common-mode current of a one-sided DAC. A tail per side degenerates each input device with its own switch, which lowers the pair's gm/I and extends its linear range. The cost is a step needing less DAC current (0.9 uA a unit) and a slower StrongARM, still within budget.

### 6.5 Bank drains kicked the bias

With the split tail, the error slicer tripped at 340 mV at code 100, where an ideal current equal to the DAC's static current (84 uA) tripped at 242 mV (tt, schematic, short-ramp variant of dac_step.sp). The bit switches pass the swing of the integrating nodes to the unit drains, and their gate-drain capacitance lifted the high-impedance bias node during reset, so the units drew more than their static current in evaluation, more so at larger codes. The fix is 100 fF on each bank's bias node. The error DAC's step at +-100 now matches its step at +-16 within 1.5% at every corner.

### 6.6 SR latch reset edge over budget

With 3-fin input inverters and 4-fin pull-downs, q fell 12.4 ps after outp at ss (scratch timing deck, schematic), against 11 ps. The falling edge passes through the input inverter, so its PMOS was raised to 6 fins and the output drivers to 8 fins. The SR latch now takes 8.5 ps at ss.

### 6.7 DAC is not monotonic under mismatch

With a threshold offset of 30 mV/sqrt(fins) on every unit source (20 fixed seeds, numpy seeds 1000 to 1019 for thr_dac and 1500 to 1519 for err_dac, DC currents into integrating nodes held at 0.5 V, schematic), the major carry fails. The worst step of thr_dac from 31 to 32 is -16.1 codes at tt and -14.3 at ss, about -40 mV, and 30 of 40 bank and seed cases fall. The worst step of err_dac from 63 to 64 is -19.3 codes at tt and -16.7 at ss. The same check at ff did not finish within 5 minutes and was dropped. The units carry 0.9 uA, so they run in weak inversion, where gm/I is near 28 per volt and one unit's current varies by about 85%. In weak inversion the mean current of a small device also rises with its spread, so the lower bits run high on average and the mean step at the carry is negative (-3.6 codes for thr_dac at tt). A larger unit cannot fix this, because a binary array would need about 400 fins a unit for a 3-sigma monotonic carry. A partial segmentation does not fix it either, because a 16-unit segment against 15 binary units still has a sigma of about 5 codes. Only a fully unary array (63 or 127 equal cells with a thermometer decoder) is monotonic by construction, which is far beyond 40 devices. Degenerating each unit with a resistor sized with its reference would cut the spread by about gm times R, at one resistor per unit source. The same spread at the 15-to-16 and 7-to-8 carries will limit the residual offset after trim.

### 6.8 Reset kickback reached the other phase

Each phase's StrongARMs reset on the other phase's sampling edge. Their integrating nodes, near ground after a decision, are pulled back to vdd, and the input pair's gate-drain capacitance passed that edge to the CTLE output. The part that followed the decision moved the other phase's trip point with the data, and at ff the odd −h1 slicer decided wrong at 10 mV of overdrive (DFE loop note, section 7.4).

Each side now has a neutralising NMOS with its gate on one input and its drain and source tied to the opposite integrating node. Its overlap and channel capacitance follow those of the input device's drain side, in saturation and in triode, so each input sees the same capacitance to both integrating nodes and the reset swing reaches the inputs in common mode only. The device was sized for the least kick at the CTLE output with every data slicer at code 20, so that all four decide alike and their kicks add, as listed below (loop.py --kick --alike 20, schematic, with the dummy error slicer of the DFE loop note in place for the neutralised rows).

| Neutralising device, kick in mV | tt | ss | ff |
|---|---|---|---|
| none, before the fix | 15.0 | 10.4 | 21.8 |
| 8 fins | 3.27 | 2.37 | 4.80 |
| 11 fins | 0.88 | 0.78 | 1.00 |
| 16 fins | 4.22 | 3.34 | 5.27 |

Eight fins, half the input device, would match its gate-drain overlap alone. The least kick lies near 11 fins at every corner, so the input device's drain side carries more than its overlap while the integrating nodes swing. The slicer keeps its speed, with a loop slack of 36.2 ps at ss at 10 mV of overdrive (loop.py, ss, schematic) against 35.1 ps on the first loop bench before the fix.
