# Clock buffer and clock path

## 1 Design

clk_buf makes ck0 from ckp and ck180 from ckn through two identical chains of four SLVT inverters, so each output is in phase with its own input. The chains taper by about 2.5 a stage up to a 56-fin NMOS and 64-fin PMOS output stage, which drives 16 fF to 21 fF on each phase.

Two pairs of cross-coupled inverters tie the chains together at the outputs of the second and third stages. Each pair is a small latch across two nodes that should be complementary, so it pulls a late node toward its partner. The couplers are about 40% of the stage that drives the node. They cut a skew between ckp and ckn to less than a fifth at the outputs and cost about 4 ps of insertion delay.

The error slicer puts a third StrongARM clock pin on ck0. An inverter of the same size as that pin (24-fin NMOS, 32-fin PMOS, output left open) is placed on ck180 inside the cell, so the StrongARM loads of the two phases match. It must follow the StrongARM's clocked devices if they are resized.

The cell needs no bias. Every device is SLVT.

## 2 Ports

The ports are listed below in netlist order.

| Port | Direction | Function |
|---|---|---|
| ckp | in | bench clock, positive side, 0 to vdd |
| ckn | in | bench clock, negative side, 0 to vdd |
| ck0 | out | rail-to-rail clock in phase with ckp |
| ck180 | out | rail-to-rail clock in phase with ckn |
| vdd | inout | supply |
| vss | inout | ground |

## 3 Sizes

The devices of one chain are listed below. The other chain is identical.

| Stage | Input, output | NMOS fins | PMOS fins |
|---|---|---|---|
| 1 | ckp, a1 | 4 | 5 |
| 2 | a1, a2 | 10 | 12 |
| 3 | a2, a3 | 24 | 28 |
| 4 | a3, ck0 | 56 | 64 |
| Coupler at a2 and b2 | each direction | 4 | 5 |
| Coupler at a3 and b3 | each direction | 10 | 12 |
| Balance inverter | ck180, open | 24 | 32 |

The output PMOS is sized so that ck0 and ck180 cross at vdd/2, which puts the duty cycle within 0.1% of 50%.

## 4 Load

The clock bench loads each phase with the real cells that hang on it in the lane, as listed below. The long-wire loads are the 4 fF clock wire and the 2 fF deserialiser clock wire of each phase.

| Phase | StrongARM clock pins | Other clock inputs | Wire |
|---|---|---|---|
| ck0 | 3 (even up, even low, error) | even mux-latch, one deserialiser mux-latch, two deserialiser flip-flops | 6 fF |
| ck180 | 2 (odd up, odd low) | odd mux-latch, two deserialiser mux-latches, divider | 6 fF |

A StrongARM clock pin is a 24-fin tail and four reset PMOS devices of 32 fins together. The clock inputs of the mux-latch, the flip-flop and the divider are 4 NMOS and 4 PMOS fins each. Driven from an ideal 10 ps ramp, the ck0 load takes the charge of 20.8 fF and the ck180 load that of 16.1 fF (load-only deck with the bench's loads, tt, schematic). The balance inverter covers most of the difference.

Before the StrongARM existed, the chains were sized against a stand-in of slvt gates: a 20-fin tail and four 3-fin reset PMOS devices for each StrongARM, and 6 NMOS and 6 PMOS fins for each mux-latch-sized input. The real clock pin is nearly twice that, which led to the resizing in section 7.2.

## 5 Clock bench

The clock bench (clock.sp) measures the delay from the bench clock crossing to the slicers' sampling instant. The bench clock is the lane's, an 8 GHz square wave from 0 to vdd with 15 ps edges behind 50 Ω a side, and its crossing (ckp = ckn) is taken at the sources, as the lane bench defines it. The 50 Ω clock and data sources are bench parts and do not scale with rscale.

The measured slicer is a full slicer level at code 0. Its inputs are driven through 50 Ω a side from a common mode of 0.47 V and carry the 3 fF slicer wire and the input pairs of the four other StrongARMs. A differential step from −50 mV to +50 mV with a 20 ps ramp is placed against the second ck0 edge. Two runs check the ends of a 50 ps window (decision 1 for the early step, 0 for the late one), and eight halvings then close the bracket to 0.2 ps. The data arrival is the crossing v(inp) = v(inn) at the slicer pins, averaged over the two bracketing runs, and the clock-path delay is that arrival less the bench crossing.

Kickback from the five StrongARMs moves the pin crossing. Away from the clock edge it lags the source crossing by 0.28 ps to 0.34 ps, at the flip point by 0.19 ps, and by up to 0.65 ps when the step lands 2 ps after the sampling instant (clock.sp, tt, schematic). The arrival is taken at the pins in the bracketing runs, because that is the waveform the slicer samples.

The deck prints nothing when an end of the window gives the wrong decision, when the decision before the measured edge is not 0, or when any measure fails. It prints the figures below.

| Figure | Meaning |
|---|---|
| clock_delay_ps | bench clock crossing to the sampling instant of the slicer |
| ck0_delay_ps | bench clock crossing to the ck0 crossing of vdd/2 at the slicer's clk pin |
| aperture_ps | sampling instant less the ck0 crossing |
| skew_ps | ck180 rising crossing less the ck0 rising crossing, less half a period |
| ck0_rise_ps, ck0_fall_ps | 20% to 80% edges of ck0 |
| ck0_duty_pct | ck0 high time over the period |
| clk_buf_power_mw | clk_buf supply power over one period, load charging included |

A run takes 7 s to 11 s, so a corner takes 75 s to 110 s with one thread.

## 6 Results

The results of the clock bench (clock.sp, schematic) are listed below.

| Figure | tt | ss | ff |
|---|---|---|---|
| Clock-path delay (ps) | 23.09 | 29.11 | 18.97 |
| ck0 delay (ps) | 21.16 | 26.51 | 17.92 |
| Aperture, sampling instant less ck0 crossing (ps) | 1.93 | 2.60 | 1.05 |
| Skew (ps) | −0.12 | −0.15 | −0.11 |
| ck0 rise, 20% to 80% (ps) | 5.73 | 8.08 | 4.48 |
| ck0 fall, 80% to 20% (ps) | 4.89 | 6.46 | 4.05 |
| ck0 duty cycle (%) | 49.95 | 49.93 | 49.95 |
| clk_buf power (mW) | 0.368 | 0.318 | 0.454 |

The slicer samples 1.0 ps to 2.6 ps after ck0 crosses vdd/2. The clock-path delay lies close to the 20 ps to 40 ps of the timing budget (kiebitz-rx architecture, section 6), with ff 1 ps below it, and the power is well below the 2 mW target. ck180 leads by 0.11 ps to 0.15 ps, because the deserialiser's flip-flops load ck0 a little more than the balance inverter covers.

With ckn 4 ps late (tskew = 4p) the skew at the outputs is 0.46 ps, 0.31 ps and 0.57 ps at tt, ss and ff (clock.sp, schematic). With the couplers deleted from the netlist it is 3.88 ps, and the ck0 delay falls from 20.96 ps to 16.57 ps (clock.sp, tt, schematic).

With the step reversed (+50 mV to −50 mV) the bisection ends in the same 0.2 ps bracket at tt (clock.sp variant, schematic), so the slicer's systematic offset at code 0 moves the sampling instant by less than the bracket.

## 7 Design notes

### 7.1 Balance load of MOS capacitors

The first balance load on ck180 was a pair of MOS capacitors, an NMOS with drain, source and bulk on vss and a PMOS with all three on vdd. Every bench that used the cell then reported a singular matrix at a node of those devices and fell back to gmin stepping for the operating point. The solver could not settle the internal nodes of devices whose drain, source and bulk share one net. The load is now an inverter of the same fins whose output is left open, and the singular-matrix warnings are gone. The operating point of the clock bench still needs gmin stepping, which comes from the latches of the slicer and mux-latches.

### 7.2 Output stage too small for the real StrongARM clock pin

The first chains ended in a 24-fin NMOS and 27-fin PMOS output stage, sized for the stand-in load of about 12 fF. The real StrongARM clock pin (24-fin tail, 32 reset PMOS fins) and the deserialiser's inputs raised the load to about 21 fF. With that load the ck0 edges were 12.21 ps and 11.22 ps at tt and 17.31 ps and 14.64 ps at ss, and the duty cycle fell to 48.66% at ss (clock.sp with the first sizes, tt and ss, schematic). The chains were enlarged to the sizes of section 3, with an output stage 2.3 times larger. The rising edges are now 5.7 ps and 8.1 ps at tt and ss, and the ck0 delay fell by 2.0 ps at tt for 0.1 mW more power.

### 7.3 Balance inverter at the stand-in size

The balance inverter was first sized for the stand-in StrongARM (20-fin NMOS, 12-fin PMOS). With the real StrongARMs on ck0 it left ck180 early by 0.35 ps (clock.sp with that inverter, tt, schematic). At the size of the real clock pin the skew is −0.12 ps.

### 7.4 The inequality test in the ngspice control language

The first search checked its window ends with `if now != 1`. ngspice evaluates `!=` as false without an error, so the end checks never fired. A window that was too short for the clock-path delay then printed a delay of 7.8 ps (tt, schematic), which was wrong. The deck now uses `<>`. With the late end of the window moved to 10 ps it stops after two runs and prints nothing.

### 7.5 Measure printouts read as figures

Every `meas` in the control section prints a `name = value` line, which the bench runner would have taken for a figure of the bench. The intermediate crossings of all ten runs appeared as figures. Each measure is now redirected to clock_meas.txt in the run folder, so only the final figures reach the log. A failed measure still writes its error to the log.

### 7.6 Run time

The first search ran 400 ps per step at a 0.25 ps step size and took 20 s to 24 s per run, over 3 minutes a corner. The measured edge is now the second one, the decision is read 60 ps after it, and the step size is 0.5 ps. A run takes 7 s to 11 s and a corner 75 s to 110 s. The ck0 delay changed by 0.01 ps.
