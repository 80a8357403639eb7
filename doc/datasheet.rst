.. ----------------------------------------------------------------------
.. datasheet.rst   kiebitz-rx receiver slice datasheet
.. ----------------------------------------------------------------------

=====================================
kiebitz-rx 16 Gb/s receiver slice
=====================================

1 Description
=============

kiebitz-rx receives 16 Gb/s NRZ data from a lossy board-and-package channel
and delivers it as 32-bit words on a 500 MHz word clock. It is designed on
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

The logic is synthesisable SystemVerilog. A gearbox widens the
deserialiser's 12 bits at 2 GHz to 32 data and 16 error bits on the word
clock, and a sequencer finds every code of the lane on its own: it trims
each slicer's offset with the input shorted, then adapts h1 and the error
slicer's data level dLev with a sign-sign LMS on live data, and checks the
result with a PRBS checker. Software starts and observes the bring-up
through an APB3 register block.

2 Ports
=======

2.1 Lane
--------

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
     - only a diode in rx_bias loads it, and no bias depends on it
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

A slicer's input-referred threshold is its DAC's trip at its code, close
to the code times the DAC step. The up slicer of each phase (code trim +
h1) is chosen when the previous bit was 1.

2.2 Logic
---------

The ports of the logic's top, rx_logic, are listed below. The code outputs
connect to the lane's code inputs and cal to its cal input, and dout, eout
and clk2g come from the lane.

.. list-table::
   :header-rows: 1
   :widths: 30 10 8 52

   * - Port
     - Direction
     - Width
     - Function
   * - clk2g
     - in
     - 1
     - 2 GHz clock from the deserialiser
   * - rst_n
     - in
     - 1
     - reset, active low, asserted asynchronously and released
       synchronously to each clock
   * - dout, eout
     - in
     - 8, 4
     - deserialiser words, launched on clk2g falling
   * - clk_word
     - out
     - 1
     - 500 MHz word clock, clk2g divided by four
   * - rx_data
     - out
     - 32
     - received word on clk_word, bit 0 earliest
   * - prbs_data
     - out
     - 32
     - generator word, PRBS7 or PRBS31
   * - cal
     - out
     - 1
     - shorts the CTLE input during calibration
   * - code_even_up, code_even_lo, code_odd_up, code_odd_lo
     - out
     - 7 each
     - data slicer codes, sign and magnitude
   * - code_err
     - out
     - 8
     - error slicer code, sign and magnitude
   * - psel, penable, pwrite, paddr, pwdata, prdata, pready, pslverr
     - APB3
     - 1, 1, 1, 8, 32, 32, 1, 1
     - register access on clk_word; pready is always 1 and pslverr 0

3 Blocks
========

3.1 Front end
-------------

The termination holds 2 × 50 Ω to vcm, 150 fF of pad and ESD a side and a
10 Ω series resistor a side ahead of the CTLE gates. The calibration short
is a transmission gate of 560 PMOS and 120 NMOS fins (23.6 Ω at ss) with its
own inverter for calb. Each CTLE stage has 192-fin input devices near weak
inversion, 330 Ω loads, split 128-fin tails, 350 Ω with 120 fF between the
sources and 2.5 kΩ across its outputs. The shunt sets the gain without
carrying DC current, so the output common mode stays where the loads and
tails put it. The tail current is set by a resistor into a diode, so that
the load drop is a ratio of two resistors and the common mode holds over
rscale. The design note "Front end: termination, calibration short, CTLE
and bias" gives every size and its reason.

The CTLE stops short of the channel and leaves the first post-cursor to the
DFE. The two stages peak by 9.81, 11.04, 6.62 and 6.01 dB at tt, ss, ff and
ff_hot (ctle bench, schematic), and h1/h0 at the model's sampling instant is
0.022, −0.004, 0.192 and 0.236 (model bench, make cases, schematic). The
zero lies inside the band, so the passives' +44 % of Rs × Cs at ss raise the
peaking there above tt's, which keeps the locked 10 dB at ss. The fast
corners are left under-equalised, with a residual ISI beyond h1 of 49 to
58 mV. At ss with both passives at −20 % the stages peak by only 5.28 dB
against the 10.5 dB of the own stretch row ctle_peaking_passives (ctle
bench at ss over rscale and cscale of 0.8 and 1.2, schematic). A fixed
CTLE that held it would over-peak the ss corner again, so the passive
spread is left to a boost trim, which is not built.

3.2 Slicers and DACs
--------------------

Each StrongARM has a 16-fin SLVT input pair with one 16-fin clocked tail
per side, an 8-fin cross-coupled pair, reset devices on its outputs and
integrating nodes, and an 8-fin equaliser across the integrating nodes in
reset. Two 11-fin devices, each with its gate on one input and drain and
source tied to the opposite integrating node, cancel the input pair's
gate-drain capacitance, so that the integrating nodes' reset kicks the
CTLE output by about 0.5 mV instead of 3 to 7 mV. The SR latch drives each
output with its own devices on either edge and holds it with switched 1-fin
keepers. The design note "Slicer" gives every size and its reason.

The DAC draws its current from the integrating nodes (injp is the drain of
the inp device), so a positive code raises the threshold. All five DACs
take their unit bias from one line, vbn_dac, which rx_bias makes from a
replica of the StrongARM input device: a 16-fin SLVT device with its gate at
vcm, the CTLE output's common mode, over a 16-fin tail held on. Its current
is mirrored into a reference of 32 units, so the unit current follows the
slicer's integrating gain over process, supply and temperature. Each DAC
holds two banks of units, one on each integrating node, with the same PMOS
switches in both, so the integrating nodes carry the same load at every
code. A unit is a 4-fin SLVT source over 250 kΩ × rscale, which holds it
out of weak inversion and sets its current by the resistor. Each unit
always conducts: a pair of PMOS switches, 1 fin for every 4 units, steers
its current into the integrating node or into vdd, so a unit's drain never
collapses and a code change settles within a few clocks. The sign
grounds one bank's resistor rail and lifts the other to vdd, so the bias
line never switches. thr_dac decodes its two upper magnitude bits into
three unary segments of 16 units and keeps four binary bits; err_dac
decodes three upper bits into seven segments. The decoders sit inside the
cells. err_dac's output switches are transmission gates, an nmos_lvt of 1
fin per unit beside each PMOS, because the integrating nodes fall to
about 0.1 V before the decision, where a PMOS alone nears cut-off and its
threshold then sets its source's charge. Its unit resistor is 287.5 kΩ ×
rscale to keep the step that the NMOS halves would raise, and its switch
gates are driven by gates sized to their load. The design note "Threshold DACs and their bias" gives every size
and its reason.

The DAC figures below come from the model cases that `make cases`, the
model bench at every corner, wrote on commit fca4a9f (schematic). The
model stage reads them behind the lane's own front end with its input
quiet, each slicer fed from the CTLE output through series sources of its
own and loaded as in the lane, and searches each trip, a probe a clock. The
four data slicers are searched at once at mirrored codes, as the lane's
+h1 and −h1 pair of a phase, to 0.25 mV, and the error slicer alone to
0.5 mV, because a slicer's kick on the shared CTLE output moves the
others' trips by about 1.1 % of its own threshold. The data step is
(trip(+16) − trip(−16))/32 and the error step (trip(+64) − trip(−64))/128.
The settling is the time from a sign change of a data code from −63 to +63
to the last wrong decision, with the input two steps short of the new trip
(settle bench behind the same front end, same run). The offset bench's
deck, on the nominal cells, gives the data step beside it.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
   * - Data DAC step, codes ±16 (mV)
     - 1.867
     - 1.969
     - 1.867
     - 2.211
   * - Data DAC step on the offset bench's deck (mV)
     - 1.844
     - 1.977
     - 1.906
     - 2.258
   * - Data DAC reach, codes ±63, smaller sign (mV)
     - 116.4
     - 128.4
     - 118.1
     - 147.9
   * - Error DAC step, codes ±64 (mV)
     - 1.939
     - 2.162
     - 1.932
     - 2.471
   * - Error DAC reach, codes ±127, smaller sign (mV)
     - 295.5
     - 379.6
     - 280.8
     - 391.1
   * - Settling after a sign change (ns)
     - 0.070
     - 0.070
     - 0.070
     - 0.070

Behind the CTLE the data step is 14 to 19 % smaller than the 2.218, 2.288,
2.312 and 2.570 mV that the earlier cases read from an ideal source behind
50 Ω (commit 1f630dd), because the CTLE's output resistance lets each
slicer's own kick oppose its threshold. The two decks agree within 2.1 %
(own row step_drive, at most 5 %). The steps near zero now lie under the
2.05 mV on which the design review's fix of a short error reach rested,
but the reach that it protects holds, at 280.8 mV or more, because above
code 64 the error DAC's trip grows by 2.72, 3.85, 2.50 and 3.71 mV a code at
tt, ss, ff and ff_hot. The DAC's current flows through the StrongARM's
reset devices during reset and starts the integrating nodes apart, so the
upper codes gain. At ss and ff every step lies within 12 % of its tt value.
At ff_hot the data step lies 18.4 % above tt and the error step 27.4 %,
beyond the 25 % it should keep. The data reach at ff, 118.1 mV, meets the
118 mV that the plan asks at ss and ff by 0.1 mV.

The dac bench puts the stated mismatch (σ = 30 mV/√fins on every device)
on one thr_dac and one err_dac with their StrongARMs and the shared bias,
over 20 fixed seeds. Each seed's own slicers are searched in transient at
code 0, both ends and the two carries of each DAC and sign that DC
currents near the decision level rank weakest; the sign-off runs seeds 1
to 4, and make dac-full searches every carry of all 20. The figures it
gives at each corner stand in section 4. The transfer and INL plotted
below come from the bench's earlier method, which referred every code to
the input through DC unit currents (make dac-sweep's plot, two-bank
cells).

.. image:: dac_transfer.png
   :width: 600

3.3 Loop and mux-latch
----------------------

The mux-latch merges the 2:1 mux with the decision latch. Each data input
drives its own two-high branch, with enables formed ahead of the stack from
clk and sel, so that a select that changes during the hold never reaches
the storage node. A keeper of 1-fin devices holds the node while both
branches are off. A dummy error slicer on ck180, its DAC at code zero with
no bias, gives each clock phase three StrongARMs, so both phases load and
kick the CTLE output alike. The design note "DFE loop" gives the sizes.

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
by the falling edge of clk2g, 4 UI after the last bit of the word was
sampled plus the dividers' delay (297.3 ps at tt, lane bench, schematic).
The dividers have no reset, so the word's alignment is arbitrary, but the
bit order inside a word is fixed.

3.6 Logic
---------

The gearbox registers each deserialiser word on clk2g and collects four of
them. clk_word is bit 1 of a two-bit counter on clk2g and clocks every
other register of the logic. The collected words move into a holding
register 1 ns before the clk_word edge that takes them into rx_data, so a
deserialiser word reaches rx_data 3.5 to 6.5 clk2g cycles after its launch.
Reset is asserted asynchronously and released through a two-flop
synchroniser on each clock.

The bring-up starts when software writes CTRL.start and runs through the
states below. Each wait has a limit register in word clocks, and every
time-out sets its own flag in STATUS and ends in FAILED.

.. list-table::
   :header-rows: 1
   :widths: 14 6 50 30

   * - State
     - Code
     - Action
     - Leaves for
   * - IDLE
     - 0
     - codes at their trims and h1
     - CAL on start
   * - CAL
     - 1
     - cal asserted, the five slicers trimmed one at a time
     - LIVE_WAIT, or FAILED on a cal time-out or a force flag
   * - LIVE_WAIT
     - 2
     - cal released, waits for CTRL.data_live
     - ADAPT, or FAILED after LIVE_LIMIT
   * - ADAPT
     - 3
     - sign-sign LMS of h1 and dLev
     - CHECK when converged, or FAILED on saturation or after ADAPT_LIMIT
   * - CHECK
     - 4
     - the PRBS checker must lock
     - READY, or FAILED after CHECK_LIMIT
   * - READY
     - 5
     - the LMS tracks unless CTRL.freeze is set
     - FAILED on saturation
   * - FAILED
     - 6
     - codes held, cal released
     - CAL on start

Offset calibration trims the slicers in the order even_up, even_lo, odd_up,
odd_lo and err. A data slicer is read at its own phase's mux-latch while
the other phase is forced to all ones (both its codes at −63) or all zeros
(+63), so that its select picks the slicer under trim. Each word whose
observed bits are mostly ones steps the trim up by one code, and mostly
zeros down. After the first reversal the search dithers for 16 more words
and takes the rounded mean of the codes it visited. A search that reaches
the end of its range sets that slicer's cal time-out flag. A forced phase
whose own stream does not stay at the forced value sets that phase's force
flag at once, so that a healthy slicer is never blamed for it.

One error slicer serves both adaptations. Its code alternates after every
update between trim_err + dLev + h1, used on samples with d_k = 1 and
d_k−1 = 1, and trim_err + dLev − h1, used on samples with d_k = 1 and
d_k−1 = 0. An update takes the sign of the error over a window of 8 words
and steps dLev by it, and h1 by it in the + epoch and against it in the
− epoch. The data slicers take trim + h1 (up) and trim − h1 (lo).
Each word's error sum is registered, so an update is made one word clock
after the last word of its window.
Adaptation has converged when each epoch's threshold has reversed 8 times
with dLev at or above DLEV_MIN, after which the mean of 64 more updates is
taken. DLEV_MIN keeps a quiet input from passing for a trained one. When a
code that the LMS drives saturates (data codes at ±63, the error code at
±127), the LMS freezes and sets the saturation flag, because a saturated
threshold makes every error one-signed.

After every code change the words of the next DISCARD word clocks are
dropped. DISCARD resets to 12 word clocks (24 ns). The delay it must cover
is listed below, at ss where the DAC settles slowest.

.. list-table::
   :header-rows: 1
   :widths: 50 16 34

   * - Term
     - ns
     - Source
   * - Sign change of a data code settled to within two codes, ss
     - 7.57
     - schematic, settle bench of the model stage
   * - Sampling of a word's first bit to its launch, 11 UI
     - 0.69
     - deserialiser structure
   * - Deserialiser word to rx_data, oldest word
     - 3.25
     - RTL, gearbox
   * - Total at ss
     - 11.5
     - 
   * - DISCARD at its reset value
     - 24.0
     - 

On the whole lane at tt the words follow a step of every code from −63 to
+63 2.58 ns after it (make code-delay, schematic, recorded in
results/code_delay.txt). With the input shorted a decision turns as soon as
the threshold passes zero, so that run shows the lane's latency, and the
settle bench's figure bounds the discard.

The PRBS generator and checker run PRBS7 (x^7 + x^6 + 1) and PRBS31
(x^31 + x^28 + 1), 32 bits a word with bit 0 earliest. The checker seeds
itself from the received data, locks after 16 error-free words, loses lock
after 8 words in a row with an error, and counts bit errors into a
saturating counter. The logic synthesises to 4,477 generic cells (Yosys,
make rtl).

3.7 Registers
-------------

The registers are listed below. They are 32 bits wide at byte offsets on
the APB3 port, and codes in them are two's complement.

.. list-table::
   :header-rows: 1
   :widths: 12 16 12 10 50

   * - Offset
     - Name
     - Access
     - Reset
     - Fields
   * - 0x00
     - CTRL
     - RW
     - 0
     - 0 start (write 1, reads 0), 1 prbs31, 2 override, 3 freeze,
       4 loopback, 5 data_live, 6 minus_first
   * - 0x04
     - STATUS
     - RO
     - 0
     - 2:0 state, 4 ready, 9:5 cal time-out of even_up, even_lo, odd_up,
       odd_lo and err, 10 force even, 11 force odd, 12 live time-out,
       13 adaptation time-out, 14 saturation, 15 check time-out,
       16 PRBS lock
   * - 0x08
     - CAL_LIMIT
     - RW
     - 4096
     - 15:0 word clocks for one slicer's calibration
   * - 0x0C
     - ADAPT_LIMIT
     - RW
     - 32768
     - 15:0 word clocks for adaptation
   * - 0x10
     - H1_DLEV
     - RW under override
     - 0
     - 7:0 h1, 23:16 dLev
   * - 0x14 to 0x24
     - TRIM0 to TRIM4
     - RW under override
     - 0
     - 7:0 trim of even_up, even_lo, odd_up, odd_lo and err
   * - 0x28
     - PRBS_ERRORS
     - RO, write clears
     - 0
     - 15:0 bit errors, saturating at 65535
   * - 0x2C
     - TRAIN_CLOCKS
     - RO
     - 0
     - 31:0 word clocks from start to ready; 0 unless ready is set and no
       flag is
   * - 0x30
     - LIVE_LIMIT
     - RW
     - 16384
     - 15:0 word clocks waiting for data_live
   * - 0x34
     - DISCARD
     - RW
     - 12
     - 7:0 word clocks dropped after a code change
   * - 0x38
     - DLEV_MIN
     - RW
     - 16
     - 7:0 smallest dLev accepted as converged
   * - 0x3C
     - CHECK_LIMIT
     - RW
     - 1024
     - 15:0 word clocks for the PRBS checker to lock

A flag is any of STATUS bits 5 to 15. With CTRL.override set the codes
come from H1_DLEV and the TRIM registers, neither loop writes them, and a
start is ignored. CTRL.loopback feeds the checker from the generator, and
CTRL.minus_first starts adaptation with the − epoch. Software sets
CTRL.data_live once the far end sends data, and CTRL.freeze with start
keeps the codes on which adaptation converged.

4 Results
=========

4.1 Lane
--------

The lane's results are listed below. Every figure is from the schematic
netlists at the corner of its column, from the sign-off run of the CI
check of commit f8a144c on a clean clone, with the model stage's DAC trips
read behind the lane's own CTLE, unless the row names another run. The
lane figures come from benches/lane.py lane at that corner, which runs the
model stage first and then the whole transistor lane on the codes that the
logic found on that corner's model. The lane compares 272 bits of PRBS7
after 32 bits of settling, which proves no low error rate, and no error
rate is claimed. The dac and offset benches run mismatch seeds 1 to 4 in
the sign-off. The dac bench holds only ss, ff and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 16 14

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
     - Source
   * - PRBS7 bit errors, bits compared
     - 0 of 272
     - 0 of 272
     - 0 of 272
     - 0 of 272
     - 0, at least 254
     - schematic, lane bench
   * - Inner eye at the CTLE output (mV)
     - 241.2
     - 268.8
     - 152.9
     - 125.0
     - at least 30 at ss
     - schematic, lane bench
   * - Eye width (UI)
     - 0.845
     - 0.869
     - 0.802
     - 0.777
     - at least 0.45 at ss (stretch)
     - schematic, lane bench
   * - Energy, clock buffers included (pJ/bit)
     - 0.223
     - 0.171
     - 0.306
     - 0.318
     - at most 1.0 at tt
     - schematic, lane bench
   * - Training time, start to ready (word clocks)
     - 4794
     - 4873
     - 4824
     - 4142
     - below 50,000
     - model with the RTL, model bench
   * - h1, dLev found by the logic (codes)
     - 1, 71
     - −1, 67
     - 12, 58
     - 8, 37
     - 
     - model with the RTL, model bench
   * - Model inner eye at the logic's codes (mV)
     - 222.4
     - 252.1
     - 147.0
     - 116.7
     - 
     - model, lane bench
   * - Model eye against the lane (%)
     - 7.8
     - 6.2
     - 3.8
     - 6.7
     - at most 20
     - model and schematic, lane bench
   * - Sampling instant against the model's choice (ps)
     - 0.56
     - 0.62
     - 0.49
     - 0.63
     - at most 3 (own row)
     - schematic, lane bench
   * - Mean pad offset over whole PRBS7 periods (mV)
     - 1.62
     - 1.77
     - 1.43
     - 1.43
     - at most 5 (own row)
     - schematic, lane bench
   * - Main cursor h0, first post-cursor h1 (mV)
     - 143.9, 4.0
     - 151.0, −2.9
     - 113.4, 23.1
     - 91.5, 20.6
     - 
     - schematic, model bench pulse response
   * - h1 / h0
     - 0.028
     - −0.019
     - 0.204
     - 0.226
     - at least 0, −0.1 at ss (own rows)
     - schematic, model bench
   * - Residual ISI beyond h1 (mV)
     - 51.4
     - 38.0
     - 57.4
     - 49.4
     - 
     - schematic, model bench
   * - Sign-sign loop's equilibrium (error codes)
     - 0.80
     - 0.44
     - 0.60
     - 0.67
     - 
     - model, model bench
   * - h1 at the logic's codes against the pulse's (data steps)
     - 1.15
     - 0.45
     - 0.40
     - 1.34
     - at most 2.5 (own row)
     - model, model bench
   * - Data DAC step behind the CTLE, on the offset deck (mV)
     - 1.867, 1.844
     - 1.969, 1.977
     - 1.867, 1.906
     - 2.211, 2.258
     - within 5 % (own row)
     - schematic, model bench
   * - Error DAC reach behind the CTLE (mV)
     - 295.2
     - 378.4
     - 280.9
     - 391.2
     - at least 260 (own row)
     - schematic, reach bench
   * - Clock path, bench clock to sampling instant (ps)
     - 25.0
     - 31.2
     - 20.3
     - 22.7
     - 
     - schematic, model bench (clock deck)
   * - Critical-loop slack at 10 mV overdrive (ps)
     - 45.2
     - 35.8
     - 49.2
     - 46.3
     - at least 0
     - schematic, loop bench
   * - Kick at the CTLE output, no data (mV)
     - 2.15
     - 1.66
     - 2.49
     - 1.45
     - 
     - schematic, loop bench
   * - Select errors, of four checks
     - 0
     - 0
     - 0
     - 0
     - 0 (own row)
     - schematic, select bench
   * - Raw, residual offset (mV)
     - 38.25, 4.40
     - 35.25, 4.23
     - 41.75, 4.98
     - 41.75, 4.60
     - residual at most 8
     - schematic, offset bench, seeds 1 to 4
   * - Threshold error at trim ± h1 (mV)
     - 6.30
     - 6.28
     - 9.26
     - 9.91
     - at most 8 (own row)
     - schematic, offset bench, seeds 1 to 4
   * - Data DAC reach; falling data, error carries
     - not held
     - 131.7; 0, 1
     - 125.0; 0, 0
     - 155.6; 0, 0
     - at least 60; 0, 0 (own row) at ss, ff, ff_hot
     - schematic, dac bench on transient trips, seeds 1 to 4
   * - Lane CPU time (s a simulated bit)
     - 2.60
     - 2.48
     - 3.17
     - 2.45
     - 
     - lane bench

4.1.1 Doubled wire loads
~~~~~~~~~~~~~~~~~~~~~~~~

No analog layout is drawn on ASAP7, so the layout of the critical loop is
represented by wire loads, which two parameters of spice/params.spice
scale (both 1 as built). wire_loop scales the loop's loads: the 0.15 fF
that every driven net of the strongarm, thr_dac, sr_latch and mux_latch
cells carries, and the 1 fF decision wires of the dfe level. wire_all
scales every other load, among them the pads, the CTLE, the slicer inputs,
the clocks and the deserialiser. The wire from each slicer's SR latch to
its mux-latch carries only these cells' local loads. make wireloads runs
the lane bench, the offset bench on seeds 1 to 4 and the loop bench at ss
and ff in three settings through signoff sim --at, and writes every run,
a failed one too, to results/wireloads.txt. Because params.spice would set
both parameters back to 1, every levels file restates the corner header's
values after it, and the target checks that each deck of a run ends at
its setting. Under a doubled setting the offset and loop benches take the
codes and the model case that the lane bench's model stage found in the
same setting and corner.

The figures are listed below. The lane's inner eye and eye width come
from the schematic and the model's inner eye from the model at the
logic's codes (lane bench), the residual offset from the offset bench and
the slack at 10 mV overdrive from the loop bench, both on the schematic
(make wireloads on commit 6aa136e, results/wireloads.txt). Every lane
compared 272 bits with no error.

.. list-table::
   :header-rows: 1
   :widths: 8 22 14 14 12 14 16

   * - Corner
     - Setting
     - Inner eye, lane (mV)
     - Inner eye, model (mV)
     - Eye width (UI)
     - Residual offset (mV)
     - Loop slack (ps)
   * - ss
     - as built
     - 264.2
     - 252.7
     - 0.869
     - 3.68
     - 36.2
   * - ss
     - wire_loop 2
     - 266.7
     - 252.8
     - 0.869
     - 4.80
     - 28.7
   * - ss
     - wire_loop and wire_all 2
     - 259.9
     - 247.5
     - 0.868
     - 3.74
     - not measured
   * - ff
     - as built
     - 149.6
     - 143.8
     - 0.801
     - 5.90
     - 49.7
   * - ff
     - wire_loop 2
     - 160.4
     - 143.1
     - 0.801
     - 4.84
     - 46.9
   * - ff
     - wire_loop and wire_all 2
     - 154.6
     - 142.6
     - 0.799
     - 4.85
     - 46.8

Doubling the loop's loads costs 7.5 ps of the loop's 36.2 ps of slack at
ss, mostly in the mux-latch (5.8 to 10.6 ps) and the SR latch, and 2.8 ps
at ff. With every load doubled at ss the loop bench stopped: its set-up
search of case 1 found the mux-latch's limit outside the bracket of −8 to
+12 ps that its anchor places, so no slack is measured there and the run
stands as failed in the record and in signoff/pending. The eyes, the
residual offset and the other rows hold in every setting. The threshold
error at trim ± h1 misses its own row at ff in all three settings (10.72,
8.47 and 9.04 mV against 8), as it does as built.

4.2 Logic and training
----------------------

The logic's bring-up at each corner is listed below. The figures come from
the model with the RTL in Icarus, on the block figures that the model
stage measured on the schematic at that corner, with no planted offset
(benches/logic.py train on the committed model cases, commit 54a1fc3,
with the RTL repaired for the word clock's timing; the loop's equilibrium
from the model bench in the CI check of commit 6276015). With the re-sized CTLE no post-cursor beyond h1 splits the
error slicer's conditions, so the sign-sign loop balances within one
error code at every corner.

.. list-table::
   :header-rows: 1
   :widths: 32 13 13 13 13 16

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
   * - TRAIN_CLOCKS, start to ready (word clocks)
     - 4635
     - 4635
     - 4670
     - 4274
     - below 50,000
   * - h1, dLev found (codes)
     - 1, 67
     - 0, 65
     - 10, 53
     - 8, 34
     - 
   * - Width of the loop's equilibrium (error codes)
     - 0.92
     - 0.44
     - 0.83
     - 0.65
     - 
   * - Trims found (codes)
     - 0
     - 0
     - 0
     - 0
     - 

The logic's self-checking bench (benches/logic.py cases) runs the RTL in
Icarus under cocotb and closes both loops around the model of the lane,
with fixed seeds and planted slicer offsets of +31, −24, −42, +13 and
+36 mV. It passed 20 of 20 cases (commit 54a1fc3). The cases are listed
below, with the cases of the design review that each holds.

.. list-table::
   :header-rows: 1
   :widths: 30 42 28

   * - Case
     - Result
     - Holds
   * - bringup at tt, ss and ff
     - ready with no flag in 5723, 5569 and 5676 word clocks, every trim
       within 0.49 codes of the equilibrium and both error codes within
       their ranges
     - training time
   * - cal_out_of_reach
     - even_up at +200 mV ends in FAILED with its own time-out alone
     - calibration beyond reach
   * - force_out_of_reach
     - odd_lo at +200 mV ends with the odd phase's force flag alone
     - R7
   * - err_reach_top, err_reach_beyond
     - error code 121 trained; beyond the reach the saturation flag alone,
       codes frozen for 1,000 word clocks
     - R1
   * - late_far_end, quiet_far_end, no_far_end
     - trained with data 5,000 word clocks late, and with data_live set on
       a quiet input; the live time-out when data never starts
     - S3
   * - code_delay at tt, ss and ff, both epoch orders
     - h1 and dLev within one code with each corner's settling in the model
     - S1, L9
   * - prbs_loopback, prbs_count
     - no error in loopback; 20 of 20 planted errors counted in PRBS7 and
       PRBS31; a flood reads 65535
     - PRBS
   * - registers, code_override
     - reset values, fields, read-only and unmapped addresses, override
     - registers

The reset bench (benches/reset.py) starts the top in Icarus from all-X
state, holds rst_n low for 16 clk2g cycles with every input known, and
counts the output and register bits that are X or Z after 64 word clocks:
none are.

The training trace below comes from make training-plot, a bring-up of the
RTL on the tt model case with the planted offsets (model with the RTL).

.. image:: training_tt.png

4.3 Crossed corners
-------------------

The locked corners pair slow devices with heat and fast devices with cold
or heat at the high supply. make crossed runs the block benches, and the
lane bench at ss cold, where the specification's ranges cross otherwise,
and results/crossed_corners.txt records every row and figure, failures
too. The findings of its last run, on commit fca4a9f (ctle, select, loop,
offset, reach and model benches, seeds 1 to 4, and the lane bench at ss
cold, schematic), with the model stage's DAC trips behind the CTLE, are
listed below. The dac bench, which holds no CTLE, was not run again.

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Crossing
     - Settings
     - Result
   * - ss_cold
     - ss, 0.665 V, −20 °C, passives +20 %
     - peaking 12.56 dB (5.94 dB with both passives at −20 %); h1/h0
       −0.126 and h1 at the logic's codes 4.49 data steps from the
       pulse's (model bench); error reach 242.15 mV (missed); lane 0
       errors of 272 bits, inner eye 358.4 mV, eye width 0.87 UI,
       energy 0.163 pJ/bit, model against lane 10.22 %; no select error;
       loop slack 41.2 ps; residual offset 4.00 mV
   * - ff_hot_low
     - ff, 0.665 V, 105 °C, passives −20 %
     - peaking 5.83 dB; no select error; loop slack 45.3 ps; residual
       offset 4.53 mV; trim ± h1 error 5.53 mV; error reach 362.65 mV;
       model rows met
   * - ss_low_passives
     - ss, 0.665 V, 105 °C, passives −20 %
     - peaking 5.28 dB; no select error; loop slack 38.0 ps; residual
       offset 4.67 mV; error reach 497.15 mV; model rows met
   * - ff_high_passives
     - ff, 0.735 V, −20 °C, passives +20 %
     - peaking 14.16 dB; no select error; loop slack 48.4 ps; residual
       offset 7.73 mV; trim ± h1 error 12.16 mV (missed); error reach
       199.4 mV (missed); the model bench stops, because its model asks
       the error DAC for 200.9 mV, beyond its 199.1 mV

No loop bench gives a wrong decision at any crossing, and the lane at ss
cold runs clean. The fixed CTLE peaks by less than the 10 dB that the
locked row holds at ss wherever the passives or the devices are fast
(5.28 dB at ss with the passives at −20 %, 5.83 dB at ff and 105 °C with
0.665 V), and it over-equalises at ss cold (h1/h0 −0.126). Behind the
CTLE the error DAC's reach falls short of 260 mV at ss cold (242.15 mV)
and at ff with the passives at +20 % (199.4 mV), where the units' current
falls with the larger resistors while the CTLE's larger loads strengthen
each slicer's own kick against its threshold. The shared bias follows a
replica current rather than the slicer's gain, and the bias that would
hold these is not built. The code table row misses at the crossings (by
39 and 41 codes at ss cold and at ss with the passives at −20 %, by 2 at
ff_hot_low), as it must, because the table holds the locked corners'
codes. These stand in signoff/pending with their figures.

The dac bench on transient trips was run at the four crossings on commit
7e322ac (make crossed with BENCHES=dac, results/crossed_corners_dac.txt,
seeds 1 to 4, schematic). At ff and 105 °C with 0.665 V it gives a reach
of 140.68 mV, no falling data carry and two falling error carries (down to
−4.50 mV). At ss cold and at ff with the passives at +20 % it stops on its
own check, because the data step of 1.791 and 1.584 mV lies under four
times its 0.5 mV resolution, and at ss with the passives at −20 % seed 2's
error trip at −127 lies beyond its 0.6 V search range.

4.4 Steering DAC cells
----------------------

The DAC cells now steer every unit into its integrating node or into vdd,
with switches of 1 fin per 4 units, and the block benches carry 10 GΩ
from every node to ground. The figures below come from bench runs made
with these cells before the commit that brought them in (schematic,
`signoff sim` at each corner; the model bench as make cases runs it, the
lane at ss and ff_hot, and the dac and offset benches on seeds 1 to 4).
The lane's figures at tt and ff come from the CI check of that commit
(clean clone, sign-off run), which gave the same figures at ss and ff_hot.

.. list-table::
   :header-rows: 1
   :widths: 34 11 11 11 11 22

   * - Figure
     - tt
     - ss
     - ff
     - ff_hot
     - Limit
   * - Data DAC step, error DAC step (mV), model bench
     - 2.162, 2.110
     - 2.212, 2.255
     - 2.311, 2.198
     - 2.623, 2.631
     - at least 2.05, within ±25 % of tt
   * - Error DAC reach (mV), model bench
     - 311.8
     - 411.7
     - 311.8
     - 413.6
     - at least 260
   * - Sign change to a settled decision (ns), model bench
     - 0.070
     - 0.195
     - 0.070
     - 0.070
     - 
   * - Training time (word clocks); h1, dLev (codes)
     - 4767; −19, 66
     - 6174; −13, 61
     - 4234; −11, 49
     - 3772; −5, 32
     - below 50,000
   * - PRBS7 errors, bits compared; inner eye (mV), lane
     - 0 of 272; 254.1
     - 0 of 272; 223.7
     - 0 of 272; 197.9
     - 0 of 272; 153.5
     - 0, at least 254; at least 30 at ss
   * - Energy per bit (pJ), lane
     - 0.221
     - 0.169
     - 0.302
     - 0.315
     - at most 1.0 at tt
   * - Model eye against the lane (%)
     - 7.4
     - 12.6
     - 7.8
     - 4.1
     - at most 20
   * - Data DAC reach; steps that do not rise, dac bench
     - 
     - 124.6 mV; 0
     - 118.7 mV; 0
     - 144.9 mV; 0
     - at least 60; 0
   * - Raw, residual offset (mV), offset bench
     - 35.75, 4.20
     - 
     - 38.25, 4.34
     - 
     - printed, at most 8
   * - Threshold error at trim ± h1 (mV), offset bench
     - 9.69
     - 
     - 8.98
     - 
     - at most 8 (own row)
   * - Loop slack (ps); select errors, of four
     - 
     - 
     - 48.9; 0
     - 
     - at least 0; 0

The error DAC's step at ff_hot lies 24.7 % above its tt value, inside the
±25 % it may move. The residual offset fell from 7.77 mV to 4.20 mV at tt
because the step at a trim's turn no longer depends on a 1-fin switch's
mismatch (design note "Offset bench"). The threshold at trim ± h1 still
misses its own row at tt and ff.

4.5 Logic layout
----------------

The logic is taken through the kit's stock OpenROAD flow for asap7
(flow/config.mk, flow/constraint.sdc), synthesised at the slow corner and
repaired at the slow and fast corners together, with 40 % core
utilisation. The 2 GHz input stage is timed at 500 ps and the word clock,
generated by four on the output pin of the kept buffer rx_clock_buffer, at
2 ns. Every input and output has a delay against its clock, the forwarded
word clock is timed against clk2g, and held's crossing into the word
register is a two-cycle path each way. The derate is 5 % early and late.
The sign-off's flow bench stops at global routing and times the block on
global-route parasitics with one corner loaded at a time, as the table
below gives (flow bench, flow/flow.py on commit 6aa136e, one core, 465
CPU s).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Slow
     - Fast
     - Limit
   * - Setup slack (ps)
     - 121.4
     - 165.9
     - at least 0
   * - Hold slack (ps)
     - 59.1
     - 26.4
     - at least 0
   * - Unconstrained endpoints
     - 0
     - 0
     - 0
   * - Derate, early and late (%)
     - 5
     - 5
     - at least 5
   * - Input stage period (ps)
     - 500
     - 500
     - at most 500

Detailed routing takes the block far beyond the CI's budget, so it runs
in `make flow`, which records its figures in results/flow.txt and draws
the picture below. On the routed block with extracted parasitics the
worst setup slack is 164.2 ps and the worst hold slack 24.4 ps (both at
the fast corner), with no unconstrained endpoint and 0 routing violations,
in 33.0 CPU minutes on 4 threads (make flow, commit 4690b6a). The flow's
`make lvs` fails as installed and is left out.

.. image:: logic_layout.png
   :width: 600

The layout fault (tests/faults/flow_input_delay.patch) drops the
input stage's input delays, and the flow bench then counts 12
unconstrained endpoints (flow_unconstrained, at most 0) with every other
figure printed (patched copy of commit 6aa136e).

5 Verification
==============

The benches are plain ngspice decks, the Python scripts benches/lane.py,
benches/block.py, benches/logic.py and benches/reset.py, and the cocotb
cases of the logic, run by the sign-off command at every corner of the
locked corner table or, for the logic, once. The lane bench carries PRBS7
through the driver, the generated channel and the whole transistor lane,
and compares the deserialised bits with those sent. Its codes are found by
the RTL on the model of the same corner, and its clock phase comes from
the model, which measures the pulse response at the CTLE output through
pads and channel, the clock path's delay to the sampling instant, each
DAC's trips, the CTLE's noise and the code settling. A short run proves no
low error rate, and ngspice's devices are silent in transient, so every
bit count is printed and no error rate is claimed.

Besides the lane, the model and the logic, the block benches are: ctle
(peaking, common mode, noise), loop (benches/loop.py: each slicer's trip
searched a probe a clock and then every case timed 10 mV beyond it, in
one paused transient driven from the real second CTLE stage with the
lane's ±h1 codes, and the set-up search in one more), select
(benches/select.sp: the decision in a 0 mV slot must follow the slicer
that the other phase's decision picks), dac (benches/dac.py: 20 fixed
mismatch seeds, each seed's own slicers searched in transient at code 0,
both ends and the carries that DC currents rank weakest) and offset (benches/offset.py: the input
shorted ahead of the CTLE, raw offset and residual on transistors, the trim
found by the RTL's own search under cocotb on the slicers' measured
decisions). The block benches load the lane's h1 and error codes from a
table in tests/cases/ that the model bench's generator writes at each
corner, and the model bench prints how far its live codes lie from it.

Three faults are planted, each a patch that the sign-off applies to a
copy. The logic fault flips the sign of the h1 update, and the logic bench
then fails 13 of its 20 cases (benches/logic.py cases on the patched copy).
The first circuit fault draws every error DAC unit at half size, which
takes the error reach below its 260 mV row at every corner: 123.9, 138.9,
122.9 and 157.4 mV at tt, ss, ff and ff_hot (reach bench on the patched
copy behind the CTLE, CI check of commit f8a144c, schematic). The
sign-off reads the row from the reach bench, which runs only the model
stage's error trip run at the full codes, so the fault does not rerun the
whole model stage. The second swaps the even phase's select and its
complement in the dfe level, and the select bench then reads 2 of its 4
checks wrong at every corner.

The sign-off's CPU time is listed below by bench, from the CI check of
commit f8a144c on a clean clone (.ci/run prints it from the benches' own
logs), beside the plan's share. The sign-off ran four benches at a time.
The whole run took 239.3 CPU minutes and 4071 s on 8 cores, over the 190
CPU minutes and 45 minutes that CI may take. The model stage's trips
behind the CTLE take about 120 to 180 CPU s a stage more than the earlier
deck from an ideal source, and the stage runs in the lane and model
benches, while the reach bench and the error DAC fault run its error run.
The same benches took 239.3 and 262.2 CPU minutes in the checks of
commits f8a144c and 45eafb4, and the unchanged dac bench 20.8 and 33.2, so
a run's CPU time moves with the machine's state by up to about a half.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Bench
     - CPU minutes
     - Share of the plan
   * - lane, model stage and transistor lane, four corners
     - 91.1
     - 54
   * - model, four corners, trips behind the CTLE
     - 33.8
     - 16
   * - dac, three corners
     - 20.8
     - 33
   * - offset, four corners
     - 24.1
     - 21
   * - loop, four corners
     - 9.8
     - 9
   * - select, reach and ctle
     - 17.6
     - 7
   * - flow, to global routing
     - 9.1
     - 27, routed
   * - the four faults (the flow's 8.9)
     - 27.0
     - 12
   * - logic, reset, set-up, netlists and tests
     - 5.0
     - 5

The project's own rows are listed below. They hold faults found in the
design review (the design review document, sections 1, 2 and 4).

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
     - mean differential offset at the pads over whole PRBS7 periods
   * - err_reach
     - ≥ 260 mV
     - error DAC threshold at code 127, the smaller sign, at every corner
   * - code_table
     - ≤ 1 code
     - the model bench's live h1, dLev and error codes against the table
       the block benches load
   * - loop_wrong_decisions
     - 0
     - loop cases that decide wrong or do not resolve, at every corner
   * - dfe_select
     - 0
     - select checks that read wrong, of four, at every corner
   * - trim_h1_error
     - ≤ 8 mV
     - worst threshold error at trim ± h1 over the mismatch seeds, against
       the trip at the trim ± h1 in mV as the model case sets it
   * - h1_ratio
     - ≥ 0
     - h1 over h0 at the CTLE output at tt, ff and ff_hot (model bench)
   * - h1_ratio_ss
     - ≥ −0.1
     - h1 over h0 at ss, where the locked 10 dB of peaking leaves the
       least room (model bench)
   * - h1_error_steps
     - ≤ 2.5 steps
     - the data slicers' h1 at the logic's codes against the pulse's h1,
       in data DAC steps (the sign-sign loop's dither of one code, rounding
       of half a step and the data DAC's INL of one step)
   * - step_drive
     - ≤ 5 %
     - the model's data DAC step against the offset bench's deck on the
       nominal cells, both behind the CTLE with each phase's pair at
       codes ±16 (model bench)
   * - ctle_peaking_passives
     - ≥ 10.5 dB, stretch
     - CTLE peaking at ss with rscale and cscale each at 0.8 and 1.2
   * - err_nonmonotonic_steps
     - 0
     - error DAC carries that fall in transient at ss, ff and ff_hot, the
       two that DC currents rank weakest of each sign on every seed (dac
       bench)

6 Open items
============

Every row of the specification that is not met yet, and every part that
is not built yet, stands in signoff/pending with its reason and best
figure, and the sign-off run and CI print it. Among them are the CI's CPU
and wall time on this machine, the detailed route of the logic's flow,
which the sign-off leaves to make flow, the loop slack at ss with every
wire load doubled, the threshold error at trim ± h1 at ff and ff_hot, the
error DAC's carry near full scale that falls in transient at ss, data DAC
carries that only a search of every carry finds falling, the model's DAC
read at two codes of each sign a slicer while the logic's data level lies
above the error DAC's bend at tt and ss, the CTLE's boost trim and the ISI
of its tail, and the crossed corners. The statistical eye is not built
yet.
