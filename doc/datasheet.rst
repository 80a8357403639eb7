.. ----------------------------------------------------------------------
.. datasheet.rst   kiebitz-rx receiver slice datasheet
.. ----------------------------------------------------------------------

=====================================
kiebitz-rx 16 Gb/s receiver slice
=====================================

1 Description
=============

kiebitz-rx receives 16 Gb/s NRZ data from a lossy board-and-package channel
and delivers it as 8 data bits and 4 error bits at 2 GHz. It is designed on
the ASAP7 predictive FinFET models at 0.7 V ±5% from −20 to 105 °C. Every
block of the data path is a transistor-level xschem schematic. Resistors and
capacitors are ideal and scale with the corner parameters rscale and cscale,
and every net carries an estimated wire load.

The pads are terminated by 50 Ω a side to a common mode that a replica of
the first CTLE stage sets. Two source-degenerated CML CTLE stages restore
the high frequencies that the channel loses. A half-rate loop-unrolled DFE
follows, with two StrongARM slicers per phase at +h1 and −h1. A current
DAC inside every slicer sets its threshold and trims its offset with one
code. Each slicer's SR latch switches in one gate on either edge, and each
phase's clocked mux-latch takes the slicer chosen by the other phase's last
decision. The critical loop is therefore one StrongARM, one SR latch and
one mux-latch, with no summer. An error slicer on ck0 serves the
adaptation. A CMOS deserialiser retimes the three 8 Gb/s streams and
demultiplexes them to 2 GHz.

2 Ports
=======

The lane's ports are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 10 62

   * - Port
     - Direction
     - Function
   * - padp, padn
     - in
     - differential input at the pads, AC-coupled off chip
   * - clk8p, clk8n
     - in
     - 8 GHz differential clock, 0 to vdd
   * - iref
     - in
     - 20 µA reference current sourced into the pin
   * - cal
     - in
     - 1 shorts the CTLE input for offset calibration
   * - even_up6..0, even_lo6..0, odd_up6..0, odd_lo6..0
     - in
     - data slicer codes, sign (bit 6, 1 negative) and 6-bit magnitude
   * - err7..0
     - in
     - error slicer code, sign (bit 7) and 7-bit magnitude
   * - dout7..0
     - out
     - data word at 2 GHz, bit 0 earliest, even bits from ck0
   * - eout3..0
     - out
     - error samples, eout i taken with dout 2i
   * - clk2g
     - out
     - 2 GHz word clock; the word is stable from 25 ps after its rising edge
   * - vdd, vss
     - supply
     - 0.7 V ±5%

A slicer's input-referred threshold is its code times the DAC step. The
up slicer of each phase (code +h1) is chosen when the previous bit was 1.

3 Blocks
========

3.1 Front end
-------------

The termination holds 2 × 50 Ω to vcm, 150 fF of pad and ESD a side and a
10 Ω series resistor a side ahead of the CTLE gates. The calibration short
is a transmission gate of 560 PMOS and 120 NMOS fins (23.6 Ω at ss) with its
own inverter for calb. Each CTLE stage has 192-fin input devices near weak
inversion, 330 Ω loads, split 128-fin tails and 600 Ω with 70 fF between the
sources. The tail current is set by a resistor into a diode, so that the
load drop is a ratio of two resistors and the common mode holds over rscale.
The design note "Front end: termination, calibration short, CTLE and bias"
gives every size and its reason.

3.2 Slicers and DACs
--------------------

Each StrongARM has a 16-fin SLVT input pair with one 16-fin clocked tail
per side, an 8-fin cross-coupled pair, reset devices on its outputs and
integrating nodes, and an 8-fin equaliser across the integrating nodes in
reset. The DAC draws its current from the integrating nodes (injp is the
drain of the inp device), so a positive code raises the threshold. Both
DAC kinds use binary-weighted banks of 1-fin SLVT unit sources behind bit
switches, one bank per sign, biased locally from vbn_dac; thr_dac has a
6-bit and err_dac a 7-bit magnitude. The SR latch drives each output with
its own devices on either edge and holds it with switched 1-fin keepers.
The design note "Slicer" gives every size and its reason.

The DAC figures below come from the DAC step bench (schematic), by a slow
input ramp against the clocked slicer.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss
     - ff
   * - Data DAC step, codes ±16 (mV)
     - 2.465
     - 2.359
     - 2.500
   * - Data DAC reach, codes ±63 (mV)
     - 152.5
     - 144.2
     - 154.2
   * - Error DAC step, codes ±64 (mV)
     - 2.368
     - 2.236
     - 2.395
   * - Error DAC reach, codes ±127 (mV)
     - 317.5
     - 301.7
     - 320.7
   * - StrongARM clock to output, 10 mV (ps)
     - 9.8
     - 13.0
     - 8.1
   * - SR latch, q rise / fall (ps)
     - 5.8 / 6.4
     - 8.2 / 8.5
     - 3.9 / 4.7

The binary-weighted units carry about 0.9 µA and run in weak inversion, so
with the stated mismatch of 30 mV/√fins the major-carry steps fall badly:
over 20 fixed seeds the worst step from magnitude 31 to 32 was −16 codes at
tt (schematic, mismatch check of the DAC alone). The dac bench over the
mismatch seeds is not built yet, and the monotonicity row stays pending.

3.3 Loop and mux-latch
----------------------

The mux-latch merges the 2:1 mux with the decision latch. Each data input
drives its own two-high branch, with enables formed ahead of the stack from
clk and sel, so that a select that changes during the hold never reaches
the storage node. A keeper of 1-fin devices holds the node while both
branches are off. The design note "DFE loop" gives the sizes.

3.4 Clock buffer
----------------

Two chains of four SLVT inverters make ck0 from clk8p and ck180 from clk8n.
Cross-coupled inverter pairs after the second and third stages hold the
phases 180° apart, and an inverter on ck180 balances the error slicer's
clock pin on ck0. The skew between ck0 and ck180 is under 0.2 ps at every
corner (clock bench, schematic).

3.5 Deserialiser
----------------

Each stream passes a mux-latch wired as a plain latch on the other phase,
then the even and error streams a flip-flop on ck0, so that all three
change together after ck0 rises. One divider on ck180 makes 4 GHz, a second
one 2 GHz, and each row splits 1:2 twice. All twelve outputs are launched
by the falling edge of clk2g. The dividers have no reset, so the word's
alignment is arbitrary, but the bit order inside a word is fixed.

4 Results
=========

The results are listed below. Every figure is from the schematic
netlists at the corner of its column, made by the bench in the last column
(lane: benches/lane.py lane, whose first stage is the model bench; model:
the model's pattern eye on the measured pulse response; clock, ctle and
loop: the block benches run by benches/block.py). The lane compares 304
bits of PRBS7 after 60 bits of settling, which proves no low error rate.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 20 14

   * - Figure
     - tt
     - ss
     - ff
     - Limit
     - Bench
   * - PRBS7 bit errors, bits compared
     - 0 of 304
     - 0 of 304
     - 0 of 304
     - 0, at least 254
     - lane
   * - Inner eye at the CTLE output (mV)
     - 178.0
     - 238.9
     - 102.6
     - at least 30 at ss
     - lane
   * - Eye width (UI)
     - 0.824
     - 0.859
     - 0.809
     - at least 0.45 at ss, stretch
     - lane
   * - Energy per bit (pJ)
     - 0.182
     - 0.142
     - 0.247
     - at most 1.0 at tt
     - lane
   * - Model inner eye (mV)
     - 194.3
     - 243.0
     - 119.8
     - 
     - model
   * - Model eye against the lane (%)
     - 9.2
     - 1.7
     - 16.8
     - at most 20
     - lane, model
   * - Sampling instant error (ps)
     - 0.10
     - 0.05
     - 0.15
     - at most 3
     - lane
   * - Mean pad offset (mV)
     - 0.11
     - 0.13
     - 0.08
     - at most 5
     - lane
   * - h0, h1 at the CTLE output (mV)
     - 124.9, −3.9
     - 144.9, −19.6
     - 91.2, 18.0
     - 
     - model
   * - Clock path to sampling instant (ps)
     - 23.1
     - 29.1
     - 19.0
     - 
     - clock
   * - CTLE peaking, 8 GHz over DC (dB)
     - 10.7
     - 13.0
     - 6.8
     - at least 10 at ss
     - ctle
   * - Loop slack, 10 mV overdrive (ps)
     - 42.9
     - 35.1
     - fails
     - at least 0
     - loop
   * - Front end power (mW)
     - 2.16
     - 1.60
     - 3.03
     - 
     - ctle

At ff the odd −h1 slicer decides wrong at 10 mV of overdrive in the loop
bench, because the even slicers' reset kicks its input back; with 12 mV it
passes with 47 ps of slack (loop bench variant, ff, schematic). The lane
itself is error-free at ff, where the eye is 103 mV.

The lane's power is about 2.9 mW at tt (0.182 pJ/bit at 16 Gb/s, lane
bench), against a budget of 8 mW. The front end takes 2.16 mW of it (CTLE
bench, tt), and the slicers, latches, clock buffer and deserialiser the
rest.

5 Verification
==============

The benches are plain ngspice decks and one Python script, run by the
sign-off command at every corner of the locked corner table. The lane
bench carries PRBS7 through the driver, the generated channel and the
whole transistor lane, and compares the deserialised bits with those sent.
Its codes and its clock phase come from the model bench at the same
corner, which measures the pulse response at the CTLE output through pads
and channel, the clock path's delay to the sampling instant and each DAC's
step. A short run proves no low error rate, and ngspice's devices are
silent in transient, so every bit count is printed and no error rate is
claimed.

The project's own rows are listed below. They hold faults found in the
design review (the design review document, sections 1 and 2).

.. list-table::
   :header-rows: 1
   :widths: 22 18 60

   * - Row
     - Limit
     - Figure
   * - sampling_instant
     - ≤ 3 ps
     - the lane's sampling instant against the model's choice, at every corner
   * - pad_offset
     - ≤ 5 mV
     - mean differential offset at the pads over the compared window
   * - err_reach
     - ≥ 260 mV
     - error DAC threshold at code 127, the smaller sign, at every corner

6 Rules for the logic
=====================

The logic is not built yet. It must keep the rules below, which the design
review found (the design review document, sections 1 and 2).

* After every code change, in calibration, force checks and adaptation,
  words are discarded for the whole DAC, deserialiser and gearbox delay,
  and the cocotb model carries that delay as measured on the lane.
* After calibration the sequencer waits in its own state, with a
  time-out, until software sets a data-live bit in CTRL. Adaptation that
  ends with dLev below a stated minimum is not taken as converged.
* The LMS freezes and sets its saturation flag when any code it drives
  saturates (data codes at ±63, the error code at ±127).
* A forced phase whose stream does not stay constant sets its own force
  flag, and no other slicer is blamed.
* The training figure is printed only when the bring-up ends ready with no
  flag set.

7 Open items
============

Every row of the specification that is not met yet, and every part that
is not built yet, stands in signoff/pending with its reason, and the
sign-off run prints it. The logic, its cocotb bench and flow, the offset
and dac benches, the statistical eye and the planted faults are not built
yet, so the lane's codes come from the pulse response and not from the
logic.
