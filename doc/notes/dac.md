# Threshold DACs and their bias

## 1 Design

Every slicer's threshold is set by a current DAC on the StrongARM's integrating nodes (injp, injn). The four data slicers use thr_dac (sign and 6-bit magnitude) and the error slicer uses err_dac (sign and 7-bit magnitude). Both are built from one unit: a 4-fin nmos_slvt source over 250 kΩ × rscale. All five DACs take their gate bias from the single line vbn_dac, which rx_bias makes.

### 1.1 Shared bias

The input-referred step is the unit current over the input device's transconductance during integration, so the unit current must follow that transconductance over process, supply and temperature. rx_bias holds a replica of the StrongARM input device (16-fin nmos_slvt) with its gate at vcm, which is the CTLE output's common mode, and its source on a 16-fin tail held on, as the clocked tail is during evaluation. Its drain current (about 240 µA at tt) feeds a 72-fin pmos_slvt diode, and a 16-fin copy sources 16/72 of it into the vbn_dac reference. The reference is 32 DAC units drawn as one diode (128 fins over 7.8125 kΩ × rscale), so every unit in every DAC carries 1/32 of the reference (47 µA at tt). Every device of the bias has 16 fins or more. The bench reference iref now only terminates in its 8-fin diode.

Two replica schemes were measured before the choice (section 6.1). A unit current set by the replica's current follows the integrating gain within −12% to +13% over the corners, one set by the replica's gm (which a pair at vcm ± ΔV would deliver as its difference current) within −17% to +8%. The single replica was chosen because it needs no subtraction of two large currents, whose mismatch would set the gain.

### 1.2 DAC cell

Each DAC has two identical banks of sources, one on injp and one on injn. Each source sits behind a PMOS switch whose gate is the complement of its enable, and the same enable drives the switch in both banks. The integrating nodes therefore carry the same switches and the same drain capacitance at every code, and code 0 has no systematic offset. The PMOS switch runs in triode, so each unit's drain follows its integrating node while the slicer integrates and both banks load injp and injn alike.

The unit gates of both banks sit on vbn_dac at all times. The sign picks a bank through its rail: the resistors of each bank return to a rail that an inverter drives, a 64-fin (thr_dac) or 128-fin (err_dac) nmos_lvt to vss for the active bank and a 4-fin pmos_lvt to vdd for the idle one. On the idle rail the sources sit at vdd and the units are off. A positive code (s = 0) grounds railn and draws current from injn, which raises the threshold. The bias line never switches, and the sources of the two banks swing in opposite directions on a sign change, so vbn_dac sees little charge from it.

The upper magnitude bits are thermometer-coded. thr_dac has two unary bits (m5, m4: three segments of 16 units) and four binary bits (8, 4, 2 and 1 unit). err_dac has three unary bits (m6 to m4: seven segments of 16 units) and the same four binary bits. Each DAC decodes its own unary bits with static CMOS gates of 1-fin lvt devices and inverts its binary bits, since the switches need the complements.

A source of weight w is one device of 4w fins over 250 kΩ/w. The unit carries 1.47 µA at tt (1.1 µA at ss, 2.0 µA at ff_hot), so 0.33 to 0.40 V lies across its resistor. Against a threshold spread of 15 mV on a 4-fin device this gives each unit a current spread near 4%. The worst carry, one 16-unit segment against 15 binary units, then has a spread of √31 × 4% ≈ 0.22 units, which keeps its step rising by about 4.5 σ over the 20 seeds of the mismatch run. Resistors are ideal and carry no mismatch.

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
| thr_dac, err_dac | unit source, nmos_slvt, and its resistor | 4 fins, 250 kΩ × rscale per unit |
| thr_dac, err_dac | bank switch, pmos_lvt | 1 fin per 8 units, at least 1 |
| thr_dac, err_dac | rail pull-down (nmos_lvt) and pull-up (pmos_lvt) | 64 (thr) or 128 (err), 4 fins |
| thr_dac, err_dac | decoder and inverters | 1 fin each |
| thr_dac, err_dac | vbn_dac decoupling | 1 pF × cscale |

thr_dac has 52 transistors, 14 resistors and 1 capacitor, and err_dac 92, 22 and 1. The CTLE tail reference and the vcm replica of rx_bias are unchanged.

## 4 Results

The figures below are from the schematic. Each trip is the DAC step deck (benches/dac_step.sp) at the corner: the slicer is driven from rx_bias's vcm through 50 Ω a side, a coarse ramp finds the trip and a fine ramp up and down reads it. The data step is (trip(+16) − trip(−16))/32 and the error step (trip(+64) − trip(−64))/128, as the model stage reads them.

The figures at the four locked corners are listed below. They come from the model bench (benches/lane.py model, bench model) at each corner, schematic, which runs the DAC step deck at codes ±16 and ±63 (data) and ±64 and ±127 (error) and the settle deck.

| Figure | tt | ss | ff | ff_hot |
|---|---|---|---|---|
| Data trip, code +16 / −16 (mV) | 42.03 / −41.92 | 43.85 / −43.27 | 44.99 / −45.09 | 48.61 / −47.60 |
| Data step (mV) | 2.623 | 2.723 | 2.815 | 3.007 |
| Data step against tt | | +3.8% | +7.3% | +14.6% |
| Data reach, code ±63, smaller sign (mV) | 143.9 | 173.8 | 145.8 | 170.6 |
| Error trip, code +64 / −64 (mV) | 151.52 / −151.60 | 183.25 / −183.97 | 152.84 / −152.93 | 177.98 / −178.02 |
| Error step (mV) | 2.368 | 2.869 | 2.389 | 2.781 |
| Error step against tt | | +21.2% | +0.9% | +17.4% |
| Error reach, code ±127, smaller sign (mV) | 341.6 | 435.4 | 305.2 | 406.5 |
| Sign-change settling (ns) | 0.195 | 0.195 | 0.070 | 0.070 |
| Logic's training time (word clocks) | 4150 | 4276 | 4087 | 3835 |

Every step is at least 2.05 mV and within 25% of tt, and the error reach is at least 260 mV at every corner.

At ss with −20 °C (ss devices, 0.665 V, passives × 1.2), which is not a locked corner, the DAC step deck was run on its own (schematic). The data slicer tripped at +37.26 and −37.14 mV at codes ±16, a step of 2.325 mV (−11.4% against tt), and the error slicer at +137.00 and −137.05 mV at codes ±64, a step of 2.141 mV (−9.6%). The trips at codes ±63 and ±127 are not measured there, because the operating point fails (section 6.6).

At tt the data slicer trips at 36.59 mV at code 15 and the error slicer at 145.18 mV at code 63 (DAC step deck, schematic), so both major carries rise by about two steps.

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

With NMOS switches, each a cascode at its own current density, the binary bits weighed more per unit than the segments. thr_dac tripped at 41.1 mV at code 15 and 29.8 mV at code 16 (DAC step deck, tt, schematic), a falling step. A PMOS switch in triode holds every unit's drain at the integrating node whatever its weight, and the same codes now trip in order (section 4).

### 6.5 Large units recharged the integrating nodes

With 8-fin units over 200 kΩ, the unit drains swung with injp and injn and had to be recharged through the reset PMOS every cycle. At ss the step at code 63 was 1.35 times and the error trip at code 127 1.31 times that at tt (DAC step deck, schematic). Halving the unit to 4 fins and raising the resistor so that about 0.3 V lies across it kept the same matching and brought the data step at ss to within 5% of tt.

### 6.6 Operating point at ss and −20 °C

At ss with −20 °C the operating point of the DAC step deck fails at codes (63, 127): dynamic gmin, true gmin and source stepping fail, and the transient operating point then stops on a time step too small. err_dac alone with rx_bias and its integrating nodes held at vdd fails the same way at code +127 and −127 and converges at codes 0, 63 and 64. With the error slicer attached it fails at code 64 as well. With gmin raised to 1e-10 it converges at once, and the data slicer at code 63 converges with the default. The cause is not found yet. This corner is not locked, and the case is open.

### 6.7 A shorter DAC step deck

To cut the model bench's time, the DAC step deck was tried with 16 coarse and 12 fine cycles at a 1 ps step. At tt every trip lay within 1.6 mV of the 24 and 20 cycle deck at 0.5 ps, but at ss the error slicer at code −64 tripped inside the fine sweep's two-cycle guard at the window's end, and the deck stopped (model bench, ss, schematic). The guard is a larger share of a shorter ramp. The deck keeps 24 coarse and 20 fine cycles and runs at a 1 ps step, which moved no trip by more than 0.7 mV against 0.5 ps at tt (DAC step deck, tt, schematic) and takes about a quarter less time.
