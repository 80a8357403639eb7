# Channel

## 1 Design

The channel of the lane testbench is one uncoupled 50 Ω line a side (txp to rxp, txn to rxn) referenced to node 0, so its differential loss equals the loss of one side. Each line is a lossless T line that carries 236.5 ps of the 295.6 ps delay, followed by the board ladder and then the package ladder. The board takes 11 dB and the package 3 dB of the 14 dB at 8 GHz. Every ladder section holds 8 skin branches (R parallel to L) and 8 dielectric branches (R in series with C). The channel is a bench item, so it does not scale with rscale or cscale.

The segments are listed below. They are shorter than a real board of this loss, to keep the lane short, so Rs and tan δ are effective values.

| Segment | Length | εeff | Delay | Rdc | Conductor share of the loss at 8 GHz | Sections |
|---|---|---|---|---|---|---|
| board | 36 mm | 3.8 | 234.1 ps | 2.0 Ω | 45% | 12 |
| package | 10 mm | 3.4 | 61.5 ps | 1.0 Ω | 70% | 4 |

## 2 Results

The figures below were printed by `python3 -m kiebitz.channel --spice benches/channel.spice --plot doc/channel_loss.png`. The model column is the continuous line model in numpy. The ladder column is ngspice on the generated netlist (schematic level, deck channel_ladder.cir written by kiebitz.channel, no corner). Pulses are for a 1 V, one-UI pulse with 20 ps edges between 50 Ω ports.

| Figure | Model | Ladder |
|---|---|---|
| Loss at 8 GHz | 14.00 dB | 14.16 dB |
| Main cursor | 406.0 mV | 404.6 mV |
| Peak time | 375.75 ps | 376.25 ps |
| First pre-cursor | 35.2 mV | 38.7 mV |
| First post-cursor | 176.1 mV | 176.2 mV |

## 3 Design failures

### 3.1 Loss moved into a short ladder

The first ladder kept a share of the line's L and C and took all of its R and G, with the T line carrying the rest of the delay. Its characteristic impedance then no longer followed the line's. With 20% to 50% of the delay in a ladder of 40 board and 10 package sections, the numpy cascade of the fitted sections was 0.07 to 0.16 dB low at 8 GHz and 1.0 to 2.0 dB low at 20 GHz. The fit targets are now the line's own characteristic impedance times its propagation less the T line's delay, and the same cascade at 20% came within 0.02 dB at 8 GHz and 0.08 dB at 20 GHz.

### 3.2 Ladder share too small

With 10% or 15% of the delay in the ladder the board's fit found almost no positive C above 50 GHz, because the causal C keeps falling with frequency. A share of 20% leaves 12.4 ps of L and C delay in the board ladder and was kept.

### 3.3 Constant C in the dielectric

A line model with a constant C and G = 2πf·C·tan δ gives the same 14.00 dB at 8 GHz but is not causal. Its FFT pulse left 2.1 mV at the end of a 50 ns window, which pulse_from_s21 rejects, and its first post-cursor was 145.0 mV against 176.2 mV from the ngspice ladder (same deck, no corner), because any RC ladder is causal. The model now lets C fall with frequency as Kramers-Kronig requires of a constant loss tangent.
