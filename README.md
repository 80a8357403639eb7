# kiebitz-rx

kiebitz-rx is a 16 Gb/s NRZ receiver slice for the host link of a processor
or accelerator, designed on the ASAP7 predictive FinFET models at 0.7 V ±5%
and −20 to 105 °C. It takes the differential pads through a 100 Ω
termination and two source-degenerated CML CTLE stages into a half-rate,
loop-unrolled DFE. Each phase holds two StrongARM slicers at +h1 and −h1,
whose own current DACs set the threshold and trim the offset, an SR latch
that switches in one gate on either edge, and a clocked mux-latch that picks
the slicer by the other phase's decision. No summer sits in the critical
loop. A CMOS 1:4 deserialiser gives 8 data and 4 error bits at 2 GHz, and
the logic widens them to 32-bit words on a 500 MHz word clock and finds
every code of the lane on its own: offset trims with the input shorted,
then h1 and the error slicer's level by a sign-sign LMS on live data.

The leaf cells are xschem schematics, the levels above them are SPICE, the
logic is SystemVerilog, the benches are plain ngspice decks, cocotb cases
and Python scripts, and the model is the Python package `kiebitz`.

## Block diagram

```
 padp/padn ─ rx_term ─ cal_short ─ ctle_stage ─ ctle_stage ─┬─ ck0:   slicer(+h1) slicer(−h1) ─ mux_latch ─┐ d_even
 (150 fF, 2×50 Ω to vcm)                                    │                                ▲ sel=d_odd  │
                                                            ├─ ck180: slicer(+h1) slicer(−h1) ─ mux_latch ─┤ d_odd
                                                            │                                ▲ sel=d_even │
                                                            └─ ck0:   error slicer (dLev ± h1) ────────────┤ e_even
 clk8p/clk8n (bench, 8 GHz) ─ clk_buf ─ ck0, ck180 ─────────────────────────────────── deser 1:4 ×3 ─ dout[7:0], eout[3:0], clk2g
 iref (bench, unused) ─ rx_bias ─ vcm, CTLE and DAC bias from resistors and replicas          │
                                                                                              ▼
 rx_logic: gearbox ─ rx_data[31:0] at 500 MHz, PRBS7/31 check, offset calibration, sign-sign LMS, sequencer, APB3 registers
           codes (4 × 7 b, 8 b) and cal back to the lane
```

## Results

Every figure below comes from the schematic netlists (no layout exists) and
was made in the sign-off run of the CI check of commit f8a144c, on a clean
clone, by the bench named beside it at the corner of its column, unless
the table names another run. The lane
bench (`benches/lane.py lane`, as `make lane` runs it) first runs the model
stage's block simulations and the logic's bring-up on that corner's model,
and then runs the whole transistor lane on the codes that the logic found.
The model stage reads its DAC trips behind the lane's own CTLE, each slicer
through a series source of its own and with the lane's loads.
It compares 272 bits of PRBS7 after 32 bits of settling; a run of that
length proves no low error rate, and no error rate is claimed.

| Figure | tt | ss | ff | ff_hot | Limit | Source, run |
|---|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 of 272 | 0 of 272 | 0 of 272 | 0 of 272 | 0, at least 254 | schematic, lane bench |
| Inner eye at the CTLE output (mV) | 241.2 | 268.8 | 152.9 | 125.0 | at least 30 at ss | schematic, lane bench |
| Eye width (UI) | 0.845 | 0.869 | 0.802 | 0.777 | at least 0.45 at ss (stretch) | schematic, lane bench |
| Energy, clock buffers included (pJ/bit) | 0.223 | 0.171 | 0.306 | 0.318 | at most 1.0 at tt | schematic, lane bench |
| Training time, start to ready (word clocks) | 4794 | 4873 | 4824 | 4142 | below 50,000 | model with the RTL, model bench |
| h1, dLev found by the logic (codes) | 1, 71 | −1, 67 | 12, 58 | 8, 37 |  | model with the RTL, model bench |
| Model inner eye at the logic's codes (mV) | 222.4 | 252.1 | 147.0 | 116.7 |  | model, lane bench |
| Model eye against the lane (%) | 7.8 | 6.2 | 3.8 | 6.7 | at most 20 | model and schematic, lane bench |
| Sampling instant against the model's choice (ps) | 0.56 | 0.62 | 0.49 | 0.63 | at most 3 (own row) | schematic, lane bench |
| Mean pad offset over whole PRBS7 periods (mV) | 1.62 | 1.77 | 1.43 | 1.43 | at most 5 (own row) | schematic, lane bench |
| Main cursor h0, first post-cursor h1 (mV) | 143.9, 4.0 | 151.0, −2.9 | 113.4, 23.1 | 91.5, 20.6 |  | schematic, model bench pulse response |
| h1 / h0 | 0.028 | −0.019 | 0.204 | 0.226 | at least 0, −0.1 at ss (own rows) | schematic, model bench |
| Residual ISI beyond h1 (mV) | 51.4 | 38.0 | 57.4 | 49.4 |  | schematic, model bench |
| Sign-sign loop's equilibrium (error codes) | 0.80 | 0.44 | 0.60 | 0.67 |  | model, model bench |
| h1 at the logic's codes against the pulse's (data steps) | 1.15 | 0.45 | 0.40 | 1.34 | at most 2.5 (own row) | model, model bench |
| Data DAC step behind the CTLE, on the offset deck (mV) | 1.867, 1.844 | 1.969, 1.977 | 1.867, 1.906 | 2.211, 2.258 | within 5 % (own row) | schematic, model bench |
| Error DAC reach behind the CTLE (mV) | 295.2 | 378.4 | 280.9 | 391.2 | at least 260 (own row) | schematic, reach bench |
| Clock path, bench clock to sampling instant (ps) | 25.0 | 31.2 | 20.3 | 22.7 |  | schematic, model bench (clock deck) |
| Critical-loop slack at 10 mV overdrive (ps) | 45.2 | 35.8 | 49.2 | 46.3 | at least 0 | schematic, loop bench |
| Kick at the CTLE output, no data (mV) | 2.15 | 1.66 | 2.49 | 1.45 |  | schematic, loop bench |
| Select errors, of four checks | 0 | 0 | 0 | 0 | 0 (own row) | schematic, select bench |
| Raw, residual offset (mV) | 38.25, 4.40 | 35.25, 4.23 | 41.75, 4.98 | 41.75, 4.60 | residual at most 8 | schematic, offset bench, seeds 1 to 4 |
| Threshold error at trim ± h1 (mV) | 6.30 | 6.28 | 9.26 | 9.91 | at most 8 (own row) | schematic, offset bench, seeds 1 to 4 |
| Data DAC reach; falling data, error carries | not held | 131.7; 0, 1 | 125.0; 0, 0 | 155.6; 0, 0 | at least 60; 0, 0 (own row) at ss, ff, ff_hot | schematic, dac bench on transient trips, seeds 1 to 4 |
| Lane CPU time (s a simulated bit) | 2.60 | 2.48 | 3.17 | 2.45 |  | lane bench |

The CTLE leaves the first post-cursor to the DFE. It peaks by 11.04 dB at
ss, and by 5.28 dB at ss with both passives at −20 %, the worst of the four
pairings (ctle bench), which misses the own stretch row of 10.5 dB and
waits for a boost trim. The dac bench's figures come from transient trip
searches of each seed's own slicers at code 0, both ends and the carries
that DC currents rank weakest. The error DAC's output switches are now
transmission gates, which removed the falls at its low carries that the
PMOS switches' thresholds made. One carry near full scale still falls at
ss (seed 1, −112 to −111, by 2.72 mV), which misses the own row
err_nonmonotonic_steps after three recorded attempts and is listed as
pending.

The logic's self-checking bench (`benches/logic.py cases`, the RTL in
Icarus under cocotb, closed around the model of each corner) passes 20 of
20 cases, among them the bring-up at tt, ss and ff, an offset beyond the
DAC's reach ending in that slicer's time-out flag, an unforceable phase
ending in its force flag, the error DAC's reach, a late far end and the
code-change delay. The reset bench finds no unknown output after reset.

Every row or part not met or not built yet stands in `signoff/pending`
with its reason and best figure: the threshold error at trim ± h1 at ff
and ff_hot, where the data DAC's carry into its lowest 16-unit segment sets
the worst case, the error DAC carries that fall in transient, the model's
DAC read at two codes of each sign a slicer, the mismatch benches running
4 of their 20 seeds, the CTLE's boost trim and its tail, the crossed
corners, the detailed route of the logic's flow, which the sign-off leaves
to `make flow` for its cost, the CI's time on this machine and the
statistical eye.

![PRBS7 eye at the CTLE output, tt, transistor lane](doc/eye_tt.png)

## Logic

The logic's top, rx_logic, takes dout[7:0], eout[3:0] and clk2g from the
lane and rst_n, and gives clk_word (clk2g / 4), rx_data[31:0] (bit 0
earliest), prbs_data[31:0], cal and the five codes in sign and magnitude
(code_even_up, code_even_lo, code_odd_up, code_odd_lo of 7 bits, code_err
of 8 bits). Software reaches its registers over APB3 on clk_word (psel,
penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready,
pslverr). A bring-up is started by CTRL.start, waits after calibration for
CTRL.data_live, and ends in READY or in FAILED with a flag in STATUS.

| Offset | Register | Content |
|---|---|---|
| 0x00 | CTRL | start, prbs31, override, freeze, loopback, data_live, minus_first |
| 0x04 | STATUS | state, ready, five calibration time-outs, two force flags, live, adaptation and check time-outs, saturation, PRBS lock |
| 0x08 | CAL_LIMIT | word clocks for one slicer's calibration (4096) |
| 0x0C | ADAPT_LIMIT | word clocks for adaptation (32768) |
| 0x10 | H1_DLEV | h1 and dLev, writable under override |
| 0x14 to 0x24 | TRIM0 to TRIM4 | trims of even_up, even_lo, odd_up, odd_lo and err, writable under override |
| 0x28 | PRBS_ERRORS | saturating bit-error count, cleared by a write |
| 0x2C | TRAIN_CLOCKS | word clocks from start to ready, 0 unless ready with no flag |
| 0x30 | LIVE_LIMIT | word clocks waiting for data_live (16384) |
| 0x34 | DISCARD | word clocks dropped after a code change (12) |
| 0x38 | DLEV_MIN | smallest dLev taken as converged (16) |
| 0x3C | CHECK_LIMIT | word clocks for the PRBS checker to lock (1024) |

The datasheet gives every field, the bring-up's states and the training
figures.

![Training trace of the logic on the tt model](doc/training_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository's
root. The first builds the netlists and runs the all-transistor lane at the
typical corner; the second builds everything and passes the tests.

```
make lane
make test
```

`make lane CORNER=ss` runs another corner, `make behavioural` runs the lane
with behavioural views of every block (a check of the bench itself), `make
rtl` reads and synthesises the logic in Yosys and compiles it in Icarus,
and `make signoff` runs the sign-off (`SIGNOFF_JOBS=N` sets its cores).
`.ci/run` calls `make test` and then `make signoff SIGNOFF_JOBS=4`, and
prints its wall time, its CPU time and each bench's CPU time; the CI
check of commit c3082ed took 173.2 CPU minutes, under the 200 that a
machine of 2 cores can run within CI's 120 minutes, and 3028 s on 8
cores. Longer runs are
make targets whose results are committed: `make cases` writes the model
cases of every corner and the table of the lane's h1, dLev and error codes
that the block benches load into tests/cases/, `make code-delay` records
the whole lane's delay from a code change to its words in results/, `make
dac-sweep` runs the dac bench's earlier transient sweep of every code,
`make dac-full` and `make offset-full` run the dac bench (every carry) and
the offset bench over all 20 mismatch seeds at CORNER,
`make crossed` runs the block benches at the corners the locked table
does not cross (slow and cold, fast and hot at the low supply, passives
against transistors) and the lane bench at slow and cold, `make timestep`
runs the lane bench at every corner with its sign-off time steps and run
lengths and with the reference ones (1 ps steps, 60 settling bits) and
holds each figure to a stated tolerance, `make wireloads` runs the lane,
offset and loop benches at ss and ff with the loop's wire loads doubled and
then every load doubled, `make flow` takes the logic through the stock
OpenROAD flow to the detail-routed block and draws doc/logic_layout.png,
and `make training-plot` draws doc/training_tt.png.

The project needs these tools on the machine: ngspice 45 with OSDI, xschem,
Icarus Verilog 13, Yosys with read_slang built in, OpenROAD with
OpenROAD-flow-scripts and its asap7 platform under `$FLOW_HOME` (by default
/opt/orfs/flow), Python 3.11 with venv, GNU make, the ASAP7 kit under
`$PDK_ROOT`, and `signoff`, the sign-off
command, which judges every row of the specification. Only a run whose
last line reads `SIGNOFF PASS` is signed off. The Python packages (numpy,
scipy, matplotlib, scikit-rf, pytest, cocotb) are installed by `make` into
`build/venv`.

## Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each, and the ASAP7 device symbols |
| rtl/ | the logic in SystemVerilog, one module a file |
| flow/ | the logic's stock OpenROAD flow: its settings, SDC, timing script and the script that runs it |
| spice/ | SPICE levels above the leaves and the wire-load parameters |
| benches/ | ngspice decks, the generated channel, the lane script, behavioural views, the logic's cocotb bench and its reset bench |
| kiebitz/ | the model, the UI-rate lane model that drives the logic, channel generator and measurement code |
| tests/ | pytest tests, with their inputs in tests/cases/ and the planted logic and circuit faults in tests/faults/ |
| results/ | recorded results of the longer make targets |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
