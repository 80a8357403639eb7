# Lane integration

The lane was closed first with behavioural views of every block and the
generated channel, then each block was swapped for its transistor cells.
Every figure below is from `benches/lane.py lane` at tt.

| Step | Transistor blocks | Errors / bits | Inner eye | Source |
|---|---|---|---|---|
| 1 | none | 0 / 304 | 126.7 mV | behavioural views, generated channel |
| 2 | front end | 0 / 312 | 198.7 mV | schematic front end, other blocks behavioural |
| 3 | front end, clock buffer, DFE | 0 / 312 | 188.5 mV | schematic, deserialiser behavioural, DAC step taken as 2.5 mV |
| 4 | every block | 0 / 304 | 178.0 mV | schematic, every block transistors, measured DAC steps |

## Behavioural sampler chattered on a quiet input

The first behavioural pulse run had not finished after 11 CPU minutes. The
sampler's analog-to-digital bridge had a threshold band of 1 uV around zero,
and the CTLE output sits at zero for most of a pulse run, so numerical
noise toggled it at almost every time step. The band was widened to 0.5 mV,
and the whole behavioural lane now runs in 20 s.

## Clock-path delay seen by the lane

With the transistor front end and a behavioural clock buffer, the lane
sampled 2.3 ps after the model's choice. The behavioural clock bench loaded
the buffer with its own 30 fF only, while the lane adds the 4 fF clock wire.
A clock bench must load ck0 and ck180 as the lane does, which the
transistor clock bench (benches/clock.sp) does with the slicers, the
mux-latches, the deserialiser latches and both wires.

## Over-equalisation at tt

The transistor front end gives h1 = -3.9 mV at tt, so the CTLE's peaking
slightly overshoots the channel there and the up slicer's code is negative
(-2). The loop-unrolled DFE handles either sign, and the inner eye is read
against the code thresholds as they are.

## Operating point of the whole lane

The first all-transistor lane run failed in its operating point, although
the pulse runs with every code at zero had converged. Two causes were found
by bisecting the deck. With the codes applied from t = 0, the StrongARMs of
the phase whose clock is high at t = 0 had unequal DAC currents and had to
regenerate inside the operating point. The magnitude bits are now loaded
20 ps after the start, while the sign bits stand from t = 0 because a sign
change moves the DAC's steering bias, which takes several ns to settle.
With the final deserialiser the operating point also failed while ck180
was high at t = 0, even with the dividers' state given by .ic. The bench
clock now starts with ckp high, so ck0 is high at the operating point, and
the lane converges at tt, ss and ff.

## Run time

The all-transistor lane costs about 4 CPU seconds a bit, four times the
plan's estimate, and half of it is the deserialiser's 530 devices. A lane
run of 374 bits with its model stage takes about 33 minutes of one thread
at each corner (benches/lane.py lane, tt, ss and ff run side by side).
