# kiebitz-rx

kiebitz-rx is a 16 Gb/s NRZ receiver slice for the host link of a processor
or accelerator, designed on the ASAP7 predictive FinFET models at 0.7 V ±5%
and −20 to 105 °C. It takes the differential pads through a 100 Ω
termination and two source-degenerated CML CTLE stages into a half-rate,
loop-unrolled DFE. Each phase holds two StrongARM slicers at +h1 and −h1,
whose own current DACs set the threshold and trim the offset, an SR latch
that switches in one gate on either edge, and a clocked mux-latch that picks
the slicer by the other phase's decision. No summer sits in the critical
loop. A CMOS 1:4 deserialiser gives 8 data and 4 error bits at 2 GHz.

The leaf cells are xschem schematics, the levels above them are SPICE, the
benches are plain ngspice decks and one Python script, and the model is the
Python package `kiebitz`.

## Block diagram

```
 padp/padn ─ rx_term ─ cal_short ─ ctle_stage ─ ctle_stage ─┬─ ck0:   slicer(+h1) slicer(−h1) ─ mux_latch ─┐ d_even
 (150 fF, 2×50 Ω to vcm)                                    │                                ▲ sel=d_odd  │
                                                            ├─ ck180: slicer(+h1) slicer(−h1) ─ mux_latch ─┤ d_odd
                                                            │                                ▲ sel=d_even │
                                                            └─ ck0:   error slicer (dLev ± h1) ────────────┤ e_even
 clk8p/clk8n (bench, 8 GHz) ─ clk_buf ─ ck0, ck180 ─────────────────────────────────── deser 1:4 ×3 ─ dout[7:0], eout[3:0], clk2g
 iref (bench) ─ rx_bias ─ vcm, ctle and DAC bias
```

## Results

Every figure below comes from the schematic netlists (no layout exists) and
was made by the bench named beside it at the corner of its column. The lane
figures are from `benches/lane.py lane --corner CORNER` (as `make lane`
runs it), which first runs the model bench's block simulations. The lane
compares 304 bits of PRBS7 after 60 bits of settling; a run of that length
proves no low error rate, and no error rate is claimed.

| Figure | tt | ss | ff | Limit | Source, run |
|---|---|---|---|---|---|
| PRBS7 bit errors, bits compared | 0 of 304 | 0 of 304 | 0 of 304 | 0, at least 254 | schematic, lane bench |
| Inner eye at the CTLE output (mV) | 178.0 | 238.9 | 102.6 | at least 30 at ss | schematic, lane bench |
| Eye width (UI) | 0.824 | 0.859 | 0.809 | at least 0.45 at ss (stretch) | schematic, lane bench |
| Energy, clock buffers included (pJ/bit) | 0.182 | 0.142 | 0.247 | at most 1.0 at tt | schematic, lane bench |
| Model inner eye (mV) | 194.3 | 243.0 | 119.8 | | model, model bench |
| Model eye against the lane (%) | 9.2 | 1.7 | 16.8 | at most 20 | model and schematic, lane bench |
| Sampling instant against the model's choice (ps) | 0.10 | 0.05 | 0.15 | at most 3 (own row) | schematic, lane bench |
| Mean pad offset over the window (mV) | 0.11 | 0.13 | 0.08 | at most 5 (own row) | schematic, lane bench |
| Main cursor h0, first post-cursor h1 (mV) | 124.9, −3.9 | 144.9, −19.6 | 91.2, 18.0 | | schematic, model bench pulse response |
| Data DAC step, error DAC reach (mV) | 2.465, 317.5 | 2.359, 301.7 | 2.500, 320.7 | reach at least 260 (own row) | schematic, DAC step bench |
| Clock path, bench clock to sampling instant (ps) | 23.1 | 29.1 | 19.0 | | schematic, clock bench |
| Two-stage CTLE peaking, 8 GHz over DC (dB) | 10.7 | 13.0 | 6.8 | at least 10 at ss | schematic, CTLE bench |
| Critical-loop slack at 10 mV overdrive (ps) | 42.9 | 35.1 | fails | at least 0 | schematic, loop bench |

The loop bench fails at ff, where the odd −h1 slicer decides wrong at 10 mV
of overdrive because the even slicers' reset kicks its input back. That row
stands in `signoff/pending` with every other row and part not met or not
built yet: the logic, its cocotb bench and flow, the offset and dac benches,
the statistical eye and the planted faults. Until the logic exists, the
lane's codes come from the pulse response (h1 and dLev rounded to each DAC's
measured step, trims zero).

![PRBS7 eye at the CTLE output, tt, transistor lane](doc/eye_tt.png)

## Set-up and use

Two commands do all the set-up on a fresh machine, from the repository's
root. The first builds the netlists and runs the all-transistor lane at the
typical corner; the second builds everything and passes the tests.

```
make lane
make test
```

`make lane CORNER=ss` runs another corner, `make behavioural` runs the lane
with behavioural views of every block (a check of the bench itself), and
`make signoff` runs the sign-off. `.ci/run` calls `make test` and then
`make signoff`.

The project needs these tools on the machine: ngspice 45 with OSDI, xschem,
Python 3.11 with venv, GNU make, the ASAP7 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command, which judges every row of the
specification. Only a run whose last line reads `SIGNOFF PASS` is signed
off. The Python packages (numpy, scipy, matplotlib, scikit-rf, pytest) are
installed by `make` into `build/venv`.

## Repository

The folders are listed below.

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one schematic and symbol each, and the ASAP7 device symbols |
| spice/ | SPICE levels above the leaves and the wire-load parameters |
| benches/ | ngspice decks, the generated channel, the lane script and behavioural views |
| kiebitz/ | the model, channel generator and measurement code |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |
