# DAC mismatch bench

## 1 Method

The dac bench (benches/dac.py) measures one thr_dac and one err_dac of every mismatch seed, each with its own StrongARM and an SR latch, by transient trip searches at one corner. The sign-off runs seeds 1 to 4, and `make dac-full` runs all 20. For each seed, kiebitz.mismatch makes copies of strongarm (one for each DAC), thr_dac, err_dac and rx_bias with a delvtrand on every transistor, drawn with σ = 30 mV/√fins, fins being nfin times m. One rx_bias copy biases both DACs of a seed, as the shared bias does. The bench works only through the ports of strongarm, thr_dac, err_dac, rx_bias and sr_latch.

A seed takes two ngspice runs:

1. Guide. One deck of operating points holds injp and injn of both DACs at 0.35 vdd, near the level at which the decision is taken, and solves code 0, both ends and both codes of every carry into a 16-unit segment (15 to 16, 31 to 32 and 47 to 48 of each sign for thr_dac, and so on up to 111 to 112 for err_dac), 31 operating points by source stepping. Each carry's step is taken in the mean LSB of the guide's own reach, and the two carries of each DAC and sign whose steps rise least are chosen, eight a seed.
2. Trips. One transient holds both slicers of the seed and searches, for each slicer, code 0, the chosen carries (both codes of each) and both ends, eleven codes a slicer. It is the model stage's trip deck (benches/dac_trips.py) with the seed's copies in place of the lane's slicers and bias. Once a clock each slicer takes one probe of its search, and a search ends at a bracket of 0.5 mV. The first guess of a code is extrapolated from the slicer's last trip along the model case's nominal trips at the corner (tests/cases/lane_CORNER.json), which carry the error DAC's steeper steps above code 64.

The guide chooses where to search and decides no figure. The monotonicity figures cover the searched carries only, and a carry that the guide ranks lower, or a step that is not a segment carry, is not searched. A carry falls when its upper code trips lower than its lower code by more than 1 mV, twice the resolution. The settings are listed below.

| Setting | Value |
|---|---|
| Guide level of injp and injn | 0.35 vdd |
| Carries ranked | into every 16-unit segment |
| Carries searched | 2 for each DAC and sign |
| Search resolution | 0.5 mV, at most a quarter of the data step |
| Fall counted beyond | 1.0 mV |
| Time step | 1.5 ps |
| Clocks passed over after a code change | 2, and 4 after a sign change |

The bench fails if a seed's search has no trip, if a guide current is missing or not a number, if the model case cannot be read, or if the mean data step is less than four times the resolution.

`make dac-full` runs seeds 1 to 20 with `--carries all`, which searches every carry of both signs, into each binary bit as well as into each segment, and ranks none away (12 carries of thr_dac and 20 of err_dac a seed). On seed 1 at ss this mode (`benches/dac.py --corner ss --seeds 1 --carries all`, schematic, 276.4 CPU s for the seed) found four falling error carries: −32 to −31 by 2.77 mV and −16 to −15 by 3.00 mV, which the sign-off's two chosen carries also find, −112 to −111 by 5.08 mV and −96 to −95 by 1.22 mV, which the guide ranked at −0.58 and +0.44 LSB and so did not choose. Its smallest data step was −0.22 mV, from −2 to −1, less than twice the resolution. The sign-off's two carries a sign therefore do not bound the error DAC's falls, and the full run is the one that does.

## 2 Figures

The bench prints the figures below for its corner. Every trip and step is the seed's own, read from its transient searches.

| Figure | Meaning |
|---|---|
| range_mv | data DAC reach at ±63 from the code 0 trip, the smaller sign, worst seed |
| nonmonotonic_steps | searched data DAC carries that fall, worst seed |
| err_nonmonotonic_steps | searched error DAC carries that fall, worst seed |
| err_reach_mv | error DAC reach at ±127 from the code 0 trip, the smaller sign, worst seed |
| err_need_mv | dLev + \|h1\| at the error DAC's mean step, plus the trim |
| data_step_mv, err_step_mv | mean LSB over the seeds, end to end |
| data_carry_min_mv, err_carry_min_mv | smallest searched carry step, over the seeds |
| trim_mv | 46.6 mV, the trim used in err_need_mv |
| cpu_s | CPU seconds of every ngspice run of the bench |

dLev and h1 are the lane's codes at the corner, read from tests/cases/lane_codes.json at run time. The trim is 3σ of the slicer and CTLE offset as the architecture states them in its section on mismatch: the slicer's 3σ of about 40 mV and the CTLE's 8 mV σ, summed in power, give 46.6 mV. Each seed's searched carries, their guide steps, their trips and the trips at code 0 and both ends go to carries.txt in the seed's run folder and to the bench's log, and every trip to dac_trips.json.

## 3 Results

The figures below come from `signoff sim` of the dac bench at each corner, seeds 1 to 4, schematic, on err_dac before the repair of section 5, one corner at a time on a machine shared with other simulations (load average 5 to 7). The CPU time is the bench total, every ngspice run and Python included. A first run of ss took 486.2 CPU s and one of ff_hot 519.1 CPU s, the latter beside four scratch ngspice runs, with the same figures to the last digit.

| Figure | ss | ff | ff_hot | Limit |
|---|---|---|---|---|
| range_mv | 131.32 | 124.21 | 156.27 | at least 60 |
| nonmonotonic_steps | 0 | 0 | 0 | at most 0 |
| err_nonmonotonic_steps | 2 | 2 | 1 | |
| err_reach_mv | 330.92 | 283.76 | 358.69 | |
| err_need_mv | 271.39 | 201.59 | 190.67 | |
| data_step_mv | 2.285 | 2.197 | 2.643 | |
| err_step_mv | 3.405 | 2.499 | 3.349 | |
| data_carry_min_mv | 0.19 | 0.59 | 1.35 | |
| err_carry_min_mv | −3.53 | −3.03 | −2.73 | |
| CPU s, bench total | 455.1 | 457.6 | 472.2 | 480 |

No searched data carry falls. The smallest data step, 0.19 mV at ss, is seed 2's carry from 47 to 48, and it rises at ff and ff_hot by 0.59 and 1.59 mV. The error DAC falls at two carries of seed 1 at ss and ff (−32 to −31 and −16 to −15, section 5), and at the carry from 15 to 16 of seed 3 at all three corners, by 3.53, 3.03 and 2.73 mV. That carry hands the 8-, 4-, 2- and 1-unit sources over to one segment, as the falls of section 5 do, but its cause was not isolated by a run. Seed 3's carry from 95 to 96 falls by 0.47 mV at ss, less than twice the resolution, and is not counted. The error reach exceeds the need at every corner. Seed 2's error trip at −127 lies at −583 mV at ss, as in the earlier variant (section 6), against −304 to −478 mV on the other seeds. It raises err_step_mv at ss but not the reach, whose worst seed is seed 3.

The carries searched on each seed and their transient steps in mV are listed below. A step from −16 to −15 is the threshold at −15 less the threshold at −16, so every step should rise.

| Corner | Seed | Data carries | Error carries |
|---|---|---|---|
| ss | 1 | −16 to −15: +3.21, −32 to −31: +0.70, +15 to +16: +3.21, +47 to +48: +5.54 | −32 to −31: −2.77, −16 to −15: −2.53, +111 to +112: +11.01, +31 to +32: +8.22 |
| ss | 2 | −16 to −15: +1.11, −48 to −47: +4.19, +15 to +16: +4.11, +47 to +48: +0.19 | −112 to −111: +6.51, −48 to −47: +7.08, +63 to +64: +3.81, +47 to +48: +3.08 |
| ss | 3 | −48 to −47: +0.87, −32 to −31: +6.82, +47 to +48: +3.87, +31 to +32: +1.82 | −16 to −15: +12.97, −96 to −95: +5.03, +15 to +16: −3.53, +95 to +96: −0.47 |
| ss | 4 | −48 to −47: +3.40, −16 to −15: +1.01, +47 to +48: +4.91, +15 to +16: +5.51 | −32 to −31: +6.44, −96 to −95: +2.74, +31 to +32: +4.94, +95 to +96: +2.74 |
| ff | 1 | −32 to −31: +3.09, −16 to −15: +3.25, +47 to +48: +4.47, +15 to +16: +3.25 | −32 to −31: −2.35, −16 to −15: −2.66, +111 to +112: +8.39, +79 to +80: +6.39 |
| ff | 2 | −16 to −15: +1.25, −48 to −47: +7.59, +15 to +16: +4.75, +47 to +48: +0.59 | −48 to −47: +6.37, −112 to −111: +9.16, +63 to +64: +6.96, +47 to +48: +3.37 |
| ff | 3 | −48 to −47: +2.32, −32 to −31: +7.30, +31 to +32: +2.81, +15 to +16: +3.64 | −96 to −95: +7.28, −16 to −15: +12.47, +15 to +16: −3.03, +95 to +96: +2.28 |
| ff | 4 | −48 to −47: +3.22, −16 to −15: +0.99, +47 to +48: +4.72, +15 to +16: +6.49 | −32 to −31: +6.27, −96 to −95: +4.37, +31 to +32: +2.27, +95 to +96: +4.37 |
| ff_hot | 1 | −16 to −15: +3.62, −32 to −31: +3.65, +31 to +32: +7.15, +47 to +48: +3.90 | −64 to −63: +4.11, −48 to −47: +2.03, +111 to +112: +8.41, +31 to +32: +8.03 |
| ff_hot | 2 | −16 to −15: +1.62, −48 to −47: +7.59, +15 to +16: +4.62, +47 to +48: +1.59 | −112 to −111: +9.01, −48 to −47: +7.41, +63 to +64: +7.74, +47 to +48: +3.41 |
| ff_hot | 3 | −48 to −47: +2.79, −32 to −31: +7.24, +47 to +48: +5.79, +31 to +32: +5.74 | −96 to −95: +8.10, −64 to −63: +9.77, +15 to +16: −2.73, +95 to +96: +3.10 |
| ff_hot | 4 | −48 to −47: +3.73, −16 to −15: +1.35, +47 to +48: +5.23, +15 to +16: +7.85 | −32 to −31: +6.79, −96 to −95: +5.05, +111 to +112: +8.22, +95 to +96: +5.55 |

Compared with the DC method of the sign-off's earlier CI check (section 3.1), the transient range differs by +6.7 mV at ss, +5.5 mV at ff and +11.4 mV at ff_hot, and both count no falling data step. The error DAC's falls were not visible to the DC method.

### 3.1 DC method

Until this bench, the dac bench gave the input-referred threshold of every code from DC currents. Both DACs were solved at every code (−63 to 63 and −127 to 127), one operating point a code, with injp and injn held at 0.7 vdd, and the differential current, injn's sink less injp's, was read at every code. Every seed's currents were referred to the input through three transient trips (code 0 and both ends) of the cells without mismatch, linearly and separately on each side of code 0, so a seed's step came from its own DC currents and its scale from the nominal slicer. Its figures also held err_range_mv (the error DAC's reach at ±63) and the worst INL of each DAC, which need every code. In the CI check of commit 35f44d0 it took 431.0, 757.2 and 447.2 CPU s at ss, ff and ff_hot (bench total), and gave range_mv of 124.6, 118.7 and 144.9 mV with no falling step. `make dac-sweep` still uses this method to set transient trips beside the DC-derived thresholds (section 4).

### 3.2 Two-bank cells

The figures below come from the schematic netlists of the redesigned cells (4-fin units over 250 kΩ, two banks, the shared replica bias), 20 seeds. The ss column was run by `signoff sim` on the dac bench with a copy of the sign-off configuration that points at those netlists. The ff and ff_hot columns were run by benches/dac.py with the same netlists, outside signoff, with one ngspice process each (`--jobs 1`), ff on seeds 1 to 4 only for lack of time. The ss and ff_hot runs were made before the trip deck took its convergence options (section 5), which leave its decisions unchanged.

| Figure | ss | ff | ff_hot | Limit |
|---|---|---|---|---|
| range_mv | 142.19 | 123.27 | 118.67 | 137.54 | at least 60 |
| nonmonotonic_steps | 14 | 8 | 0 | 14 | at most 0 |
| err_range_mv | 184.25 | 136.34 | 134.90 | 170.85 | |
| err_nonmonotonic_steps | 30 | 17 | 0 | 30 | |
| err_reach_mv | 368.38 | 272.67 | 272.09 | 340.88 | |
| err_need_mv | 256.21 | 182.21 | 190.84 | 165.09 | |
| data_step_mv | 2.605 | 2.129 | 2.154 | 2.561 | |
| err_step_mv | 3.274 | 2.298 | 2.444 | 3.117 | |
| data_inl_codes | 3.27 | 1.87 | 0.47 | 2.31 | |
| err_inl_codes | 59.3 | 4.28 | 0.57 | 3.72 | |
| cpu_s | 1060 | 530 | 820 | 1387 | |

The reach holds with a wide margin. At ss the data DAC's reach at ±63 runs from 142.2 to 174.4 mV over the seeds (median 164.0).

The steps that do not rise are systematic. At ss every seed but seed 19 has them, and they fall at the carries into the 8-unit bit and into each 16-unit segment, from code 7 to 8, 15 to 16 and so on, and at the same carries of negative codes. The cells without mismatch show the cause: in DC at ss the 8-unit source carries 6.6 units (code 7 gives 7.78 µA, code 8 gives 7.42 µA, one unit 1.13 µA), and the segment at code 16 falls short in the same way. The 8-unit source and the segments have one PMOS switch fin per 8 units, like the smaller bits have one fin each, so their switches drop more and their units leave saturation at 0.7 vdd. The INL of thr_dac is a sawtooth of period 8 codes, ±3 LSB at ss (doc/dac_transfer.png). Whether the carries fall in transient as well is not settled (section 4).

The error DAC's worst INL at ss, 59.3 LSB, is a false operating point, not the cell: seed 1 gave −27.5 µA at error code +31, where its neighbours give +27.3 and +28.1 µA. Without that seed the worst is 6.6 LSB (seed 4). The bench now solves such a code again (section 5), but the ss run above was made before that check.

### 3.3 Steering cells

The steering cells (Threshold DACs and their bias, section 1.2) were run by `signoff sim` on the dac bench with a copy of the sign-off configuration that points at their netlists, seeds 1 to 4 as the sign-off configures them. The two-bank cells were run the same way in the same session. The runs are compared below. The ff run is the one after false solutions on the right side were solved again (section 5). The ss and ff_hot runs had no falling step to solve again.

| Figure | ss, two-bank | ss, steering | ff, steering | ff_hot, steering | Limit |
|---|---|---|---|---|---|
| range_mv | 149.67 | 124.64 | 118.67 | 144.93 | at least 60 |
| nonmonotonic_steps | 14 | 0 | 0 | 0 | at most 0 |
| err_range_mv | 198.11 | 181.34 | 134.90 | 181.60 | |
| err_nonmonotonic_steps | 29 | 0 | 0 | 0 | |
| err_reach_mv | 395.49 | 365.14 | 272.09 | 365.59 | |
| err_need_mv | 255.95 | 253.50 | 190.84 | 170.16 | |
| data_step_mv | 2.597 | 2.237 | 2.154 | 2.621 | |
| err_step_mv | 3.270 | 3.232 | 2.444 | 3.250 | |
| data_inl_codes | 2.88 | 0.53 | 0.47 | 0.91 | |
| err_inl_codes | 6.59 | 0.98 | 0.57 | 0.73 | |
| cpu_s | 312 | 697 | 820 | 805 | |

The steering cells took more than twice the CPU time. The DC run of seed 1 took 119 s of wall time against 53 s on the two-bank cells, with other runs sharing the machine, so most of the extra time lies in the operating points of the larger cells (72 and 128 transistors against 52 and 92). At 697 CPU s for four seeds, the 8-minute budget of section 5 now holds about two seeds at ss.

## 4 Referral and the transient check

The DC method's referral through nominal anchors rests on two things that the bench does not measure on every seed: that the slicer's mismatch changes its integrating gain little, and that the DC currents at 0.7 vdd order the codes as the integrating nodes do in transient. A transient trip at a few carries on a few seeds measures both:

    make dac-sweep CORNER=ss SEEDS=1,2,3 CODES=7,8,15,16,31,32,63

This searches each seed's own code 0 trip first, then the listed codes around their DC-derived thresholds moved by that trip, and writes both to results/dac_sweep_ss.txt.

On the two-bank cells the sweep was run at ss on seeds 1 and 2, codes ±7, ±8, ±15, ±16, ±31 and ±32 (benches/dac.py sweep under signoff sim with a copy of the configuration, one ngspice process, 12.9 CPU minutes, schematic). Every data carry rose in transient, by 1 to 5 steps (seed 2: 17.3 mV at code 7 and 27.0 mV at code 8, 40.9 mV at code 15 and 50.9 mV at code 16), where the DC-derived thresholds fell. The swept trips differed from the DC-derived ones by 12.2 mV on average and by up to 12.8 mV (data) and 39.8 mV (error). The DC currents at 0.7 vdd did not order those cells' codes as the decisions did, because their switch drop depended on the source's weight and on the integrating node's voltage (Threshold DACs and their bias, section 6.8). The 14 falling steps of section 3 were not confirmed.

On the steering cells the same sweep at ss on seeds 1 and 2 (21.0 CPU minutes, schematic) put the data DAC's swept trips within 3.75 mV of the DC-derived ones, against 12.75 mV on the two-bank cells. The data carries still rose by more than a step in places (seed 2: 16.63 to 22.50 mV from code 7 to 8, 35.75 to 42.39 mV from 15 to 16, against a mean step of 2.24 mV), and two negative data carries of seed 2 fell by less than the search's 1.5 mV resolution (−17.16 mV at code −7 and −16.29 mV at −8, −35.21 mV at −15 and −35.01 mV at −16). Two error carries of seed 1 fell by more than it: code −15 tripped at −41.11 mV and −16 at −37.26 mV, and −31 at −70.94 mV and −32 at −67.94 mV. The error DAC's swept trips lie up to 39.75 mV inside the DC-derived ones on both kinds of cell, because its trips at ±127, which anchor the referral, grow faster than the code in transient (Threshold DACs and their bias, section 4). The locked row counted the DC-referred steps, which all rose, and now counts the transient carries of section 1.

## 5 The falling error DAC carries

The transient sweep of section 4 found error DAC steps of seed 1 at ss falling from code −15 to −16 and from −31 to −32, by 3.9 and 3.0 mV at a resolution of 1.5 mV. Searches at 0.25 mV at ss on seed 1 (scratch runs of a transient variant of the bench's trip deck, schematic, 1.5 ps step) gave the trips below.

| Error code | −14 | −15 | −16 | −17 | −30 | −31 | −32 | −33 |
|---|---|---|---|---|---|---|---|---|
| Trip (mV) | −38.97 | −40.59 | −37.41 | −39.22 | −68.75 | −70.25 | −67.75 | −69.50 |

Both steps fall again, by 3.19 and 2.50 mV, twelve times the resolution, so the sweep's resolution is not the cause. Every search holds its own DAC at a fixed code from the operating point, with the same staircase history, so neither is the sweep's settling.

The same searches of codes −15 and −16 with parts of the mismatch removed locate the cause in the DAC cell.

| Mismatch kept | Trip at −15 (mV) | Trip at −16 (mV) | Step (mV) |
|---|---|---|---|
| all | −40.59 | −37.41 | −3.19 |
| all but the DAC | −36.69 | −40.31 | +3.63 |
| all but the 12 output switches of err_dac | −36.56 | −40.31 | +3.75 |
| the 12 output switches alone | −34.81 | −31.31 | −3.50 |
| NM77 alone (4-unit source, injp bank, −28.7 mV) | −37.81 | −40.31 | +2.50 |

The threshold mismatch of the PMOS output switches alone makes the fall. The switches' gates sit at 0 V, so a switch conducts with the integrating node as its source. During evaluation injp and injn fall from vdd to about 0.3 V, where the switches approach cut-off and the unit sources leave saturation, and each source then delivers a charge that depends on its switch's threshold. The 4-, 2- and 1-unit sources each have a 1-fin switch (σ = 30 mV) and the 8-unit source a 2-fin switch, so their share of the charge varies far more than their units' 4 fins a unit would allow. No single switch dominates: NM77 alone moves code −15 by 1.1 mV of the 6.8 mV swing.

The DC method could not see it. Its operating points held the integrating nodes at 0.7 vdd, where the switches conduct fully. Seed 1's error currents at ss (scratch DC decks of the bench's DC deck, schematic) show the fall appearing as the holding voltage drops.

| Holding voltage | −15 (µA) | −16 (µA) | −31 (µA) | −32 (µA) |
|---|---|---|---|---|
| 0.7 vdd | −15.859 | −17.083 | −32.893 | −33.896 |
| 0.55 vdd | −15.437 | −16.553 | −31.919 | −32.674 |
| 0.45 vdd | −15.758 | −15.761 | −31.264 | −30.848 |
| 0.4 vdd | −15.408 | −14.797 | −29.755 | −28.783 |

The cells without mismatch rise by 3.6 mV at the same carry in transient, 1.6 mean steps, against 0.92 of a mean step in DC at 0.7 vdd, so the switches shape the transient transfer even without mismatch (Threshold DACs and their bias, section 6.9, found the same excess at the data DAC's carry from 15 to 16).

The bench now finds both falls. Its guide at 0.35 vdd ranks −32 to −31 and −16 to −15 as the two weakest negative error carries of seed 1 at ss (−2.27 and −1.82 LSB), and the transient searches give falls of 2.77 and 2.53 mV at ss and 2.35 and 2.66 mV at ff (section 3). They also find error code +15 to +16 of seed 3 falling at every corner of the sign-off, by 3.53 mV at ss.

Seed 3's fall from +15 to +16 has the same cause. The same searches on seed 3 at ss, on the cell before the repair (scratch reruns of the bench's trip deck for that seed, with the delvtrand of chosen devices set to zero, schematic), gave the trips below.

| Mismatch kept | Trip at +15 (mV) | Trip at +16 (mV) | Step (mV) |
|---|---|---|---|
| all | 59.74 | 56.20 | −3.53 |
| all but the 22 output switches of err_dac | 54.74 | 60.70 | +5.97 |
| the 22 output switches alone | 36.24 | 30.40 | −5.83 |

The cell was repaired at this cause (Threshold DACs and their bias, section 6.11). Each output switch of err_dac now has an nmos_lvt of 1 fin per unit beside its PMOS, on the true level of its bit, so every source sees the same switch resistance per unit down to the decision. In DC at ss with the node held at 0.3 V, one σ on the switches of the 4-unit source moves its current by 0.33% instead of 23%. The switch gates are driven by gates sized to their load, because with 1-fin drivers the NMOS gates drooped as the nodes fell, and every carry into a segment then fell in transient even without mismatch. The unit resistor is 287.5 kΩ, which holds the error step at tt at 2.119 mV.

On the repaired cell the falls of seeds 1 and 3 are gone. With every carry searched at ss (`benches/dac.py --corner ss --seeds 1,3 --carries all`, outside signoff, commit 48c6753, 879.7 CPU s, schematic), seed 1 rises from −16 to −15 by 0.90 mV and from −32 to −31 by 0.81 mV, and seed 3 from +15 to +16 by 0.37 mV. The guide now ranks the carries into the seventh and sixth segments weakest on every seed. The sign-off's searches find seed 1 falling from −112 to −111 by 2.60 mV at ss and seed 3 from +111 to +112 by 1.79 mV, and nothing at ff and ff_hot (dac bench, `signoff sim` of each corner, seeds 1 to 4, commit 48c6753, schematic). Seed 1's carry from −112 to −111 fell on the earlier cell too, by 5.08 mV (section 1). On the repaired cell the same searches of seed 1 at ss with parts of the mismatch removed (scratch reruns of that seed's trip deck, commit 48c6753, schematic) give the steps below. The PMOS halves of the output switches still make most of this fall.

| Mismatch kept | Step from −112 to −111 (mV) |
|---|---|
| all | −2.60 |
| all but err_dac's 22 PMOS output switches | −0.59 |
| all but its 22 NMOS halves | −2.60 |
| all but its 44 output switch devices | −1.09 |
| all but its unit sources | −2.59 |
| all but its decoder and drivers | −2.60 |
| all but the error slicer | −2.55 |
| none | +3.09 |

Seed 3's carry from +111 to +112 rose by 0.73 mV in the run with every carry, where the searches came in another order, so at these codes the trip moves by about 2.5 mV with the search's history. Above code 64 the error trip grows 1.2 to 1.7 times faster than below it, and a unit's error costs more there. The same run found two data carries of seed 3 falling, from −2 to −1 by 1.22 mV and from +3 to +4 by 1.68 mV. thr_dac was not changed, and those carries are not searched by the sign-off's two carries a sign.

PMOS halves of 1 fin per 2 units, which cut their spread by √2, did not repair the carry from −112 to −111. On that cell seed 1 fell there by 10.53 mV at ss and seed 2 by 3.64 mV, and the bench then stopped on seed 2's trip at −127, which lay beyond 0.6 V. The cell without mismatch moved by up to 10 mV at that carry with the order of its two searches. The committed cell keeps 1 fin per 4 units (Threshold DACs and their bias, section 6.11, attempt 3).

## 6 Bench on transient trips alone

An earlier variant of this bench also took every figure from transient trip searches of each seed's own slicer, on the steering cells. It solved four operating points a seed as a guide (both full codes, the integrating nodes held at 0.7 and 0.45 vdd), and then searched code 0, both ends and the two steps a sign that the guide ranked closest to falling, both codes of each, to 0.4 mV, each search in its own deck at 1.5 ps. Over seeds 1 to 4 it gave the figures below (`signoff sim` of the variant, schematic, ss and ff_hot side by side on a loaded machine, ff replayed from its recorded outputs after a crash in its summary).

| Figure | ss | ff | ff_hot |
|---|---|---|---|
| range_mv | 129.96 | 125.17 | 157.29 |
| nonmonotonic_steps | 0 | 0 | 0 |
| err_nonmonotonic_steps | 0 | 0 | 0 |
| err_reach_mv | 331.58 | 282.82 | 357.17 |
| CPU s | 2315 | not printed | 2064 |

It took 2064 to 2315 CPU s a corner, because every search had its own deck and operating point, and code 0 and the ends alone took about 130 CPU s a seed. Its guide did not find the falls of section 5. At 0.45 vdd it ranked the 4-unit carries (codes −107 to −108 and −115 to −116) first on every seed, and those rose by 4.6 mV in transient.

The bench of section 1 differs in three ways. Every search of a seed runs in one transient, a probe a clock, which takes about 0.9 CPU s a clock at ss. Its guide holds the integrating nodes at 0.35 vdd, where section 5's falls lead the ranking. It ranks the segment carries only, which halves the guide's operating points.

The guide's level was chosen on seed 1 at ss from operating points at every carry into the 4-unit source or above (scratch decks of the bench's DC deck, schematic). Among the negative error carries, the weakest at 0.45 and 0.4 vdd were the carries into the 4-unit source (−4 to −3 at −1.48 and −1.95 LSB), while −16 to −15 and −32 to −31 lay further down. At 0.35 vdd, −32 to −31 came first (−2.28 LSB), and among the carries into the 8-unit source and the segments −16 to −15 came second (−1.82 LSB). Referring each carry to the same carry of the cells without mismatch did not rank them better. The positive error carries 111 to 112, 31 to 32 and 15 to 16 ranked weakest at every level, and in transient they rose.

## 7 Failures met

The first five items concern the DC method (section 3.1), which `make dac-sweep` still uses.

**A DC sweep of the code does not converge.** On the redesigned cells the `.dc` sweep of a code source stalled at ss: from one code's solution Newton failed at the next, gmin and source stepping failed in turn, and the transient operating point stopped on a time step too small (the nominal cells at ss, error code −65, and with gmin 1e-10 at −92). Finer code steps with the bits ramped between codes failed the same way. An operating point started from scratch converged at every code. The bench therefore solves each code as its own operating point, starting with gmin stepping (`noopiter`), which took 0.07 CPU s a code against 0.16 s with Newton tried first (err_dac alone, cells without mismatch, ss). Source stepping alone (`noopiter` with `gminsteps=0`) now replaces gmin stepping: the 255 points of seed 1 at ss took 48 CPU s against 144 s, and no current moved by more than 10 nA of its 130 µA (that seed's DC deck from a sign-off run, run both ways, schematic). The nodes between an open switch and an idle unit float on leakage at 105 °C, and `rshunt=1e9` stays in the deck. It moves the current at error code −127 by 17 nA in 115 µA at ss (0.015% of the reach, or 0.015 LSB), and, because it scales every code alike, the referral through anchors takes out most of even that. KLU made the operating points slower (0.27 s a code with both DACs).

**The transient operating point fails at ff.** The first trip deck of the cells without mismatch at ff (−20 °C, codes 0, ±63 and ±127) stopped on a time step too small in its operating point, as the DAC step deck of the model bench did at ss and −20 °C. Gmin raised to 1e-10 S alone did not help here. The trip deck now starts its operating point as the DC deck does, from gmin stepping with 1 GΩ at every node, and with gmin at 1e-10 S. The third stage of the nominal searches at ss, rerun with gmin 1e-10 S, and again with 1 GΩ at every node and gmin stepping as well, gave the same 66 decisions as without them, so no trip moved by its 1.5 mV bracket.

**Gmin stepping can land on a false solution.** Seed 1 at ss gave error code +31 a sink on the wrong side (section 3). The bench now solves every nonzero code whose current does not sink on the side of its sign again with Newton tried first, and fails if one stays wrong.

**The trip depends on the input's history.** The StrongARM's split tail nodes float during precharge and carry part of the last input step into the next decision, and the slicer holds a 1 once decided. The searches climb at one step throughout from an operating point two steps below their staircase, ignore the first decision after the operating point, and read only the rising trip.

**The CPU budget of 8 minutes a corner was not met with gmin stepping.** With source stepping the bench took 336.0, 569.3 and 345.4 CPU s at ss, ff and ff_hot, with every figure as before (signoff sim of each corner, seeds 1 to 4, on a machine loaded by a dozen other simulations, schematic). Before that: With the bits of 255 operating points per seed, each DC run of both DACs took about 45 CPU s at ss, and the 21 runs (20 seeds and the nominal cells) with the nominal searches took 1060 CPU s at ss (17.7 minutes) and 1387 CPU s at ff_hot. The nominal searches take about 100 CPU s. Eight minutes hold about 8 seeds at ss. The old bench's transient anchors on every seed (six searches, about 60 CPU s a seed) are no longer run. A faster route would be one operating point a source per bank, the current of a code being their sum, but the shared rail resistance makes that inexact, and it was not tried.

**Decisions flip near the error DAC's full-code trip.** On the steering cells the nominal search of error code −127 at ss decided 0, 0, 1, 0, 1, 1 up a staircase of 9 mV levels, and in the final stage of 1.5 mV both ±127 alternated 1, 0, 1, 0 over three levels. After a 1 at full code the slicer leans to 0 in the next cycle. The cause was not isolated by a run. The likely one is that the 4-fin switches of the segments tie the drains of all 127 units more tightly to the integrating nodes than the 2-fin switches of the two-bank cells did, and the reset must recharge them. A stage now takes a 0 within three levels above its first 1 as part of the trip zone, and its bracket then runs from the level below the first 1 to the level above the last 0. A 0 further up, or on the last level, still fails the stage. The data searches and the error searches below full code never needed it.

**A false solution on the right side.** On the steering cells at ff seed 3 gave data code 53 a current of 87.39 µA, between 88.50 µA at code 52 and 92.01 µA at code 54, and so one falling step. Solved alone, Newton first or from gmin stepping, code 53 gave 90.29 µA (scratch run of the seed's own deck). The bench now solves both codes of every step that does not rise again, Newton first, and keeps the new currents, so a step that still falls after that is the cell's.

**Sources do not add near cut-off.** A guide that solved each source alone, one operating point a source and sign, and summed them for every code took 24 operating points, but at 0.45 vdd it put seed 1's error code 111 at 101.15 µA against 98.02 µA solved whole, and code −31 0.29 µA off (ss, scratch deck, schematic). An error of 3 LSB at a carry is larger than the steps it must rank, so the guide solves every code it ranks whole.

**A 2 ps time step moves a carry.** Seed 1's searches at ss with a 2 ps step took 13% less CPU than at 1.5 ps, but moved data code 24 by 2.1 mV and its step from code 23 from 3.72 to 0.91 mV (scratch runs of the bench's trip deck, schematic). The searches keep 1.5 ps. Against the same searches at 1 ps, the data codes and error codes 0, −15 and −16 did not move, error codes −31, −32 and −127 moved by 1.5 to 2.2 mV together, and no step moved by more than 0.05 mV.

**The trip deck's cost is the device evaluation.** At ff the trip deck spent 9.9 of its 13.0 s loading the device equations, at about three Newton iterations a time point and 78 time points a clock, with no rejected point (first 15 clocks of seed 1, `rusage`). A looser reltol (2e-3) cut the Newton iterations by 3%, and reltol, vntol and abstol loosened together by 7%, and neither was taken. KLU gave no gain either.

**The CPU budget of 8 minutes a corner holds with little margin.** The searches take 99 to 127 clocks a seed. A replay of the searches on the trips recorded at 0.25 mV (ss and ff, seeds 1 to 4) took about a tenth fewer clocks at 0.5 mV, so the resolution was set to 0.5 mV, which is at most a quarter of the data step at every corner of the sign-off. The guide over the carries into the 8-unit source and the segments took about 12 CPU s a seed at ss, and over the segments alone it takes half that. With both, at 0.25 mV, the bench took 500.2 and 573.9 CPU s at ss and ff (benches/dac.py outside signoff, seeds 1 to 4, load average about 9). The bench of section 1 took 455.1, 457.6 and 472.2 CPU s at ss, ff and ff_hot, 2% to 5% under the 480 s (section 3), and up to 519.1 s on a busier machine. Fewer clocks would take a coarser resolution than a quarter step or fewer carries than two a sign, so a budget of about 10 CPU minutes a corner would give the bench room for the machine's load.

## 8 CPU time of the searches

In the CI check the dac bench may take 8 CPU minutes a corner, and under `signoff sim` alone it should take at most 400 CPU s a corner. The unchanged bench took 620.2, 649.9 and 651.3 CPU s at ss, ff and ff_hot while the machine carried other work, and 328.3, 361.4 and 362.0 s, with every trip the same to the last digit, when it carried less (section 8.1). The cost of a clock of the trip deck thus doubles with the machine's load, where the CI's budget allows a fifth. The settings of section 1 are kept, because none of the settings tried kept every trip within the search's resolution at every corner (section 8.4). At ss the trips depend on the order of the slicer's decisions by more than the resolution (section 8.3), so no setting that shortens the searches can meet that tolerance there.

### 8.1 Reference

The reference runs are `signoff sim signoff/kiebitz_rx.toml dac --corner CORNER -j 1` of commit 2a5cb01, the three corners side by side, schematic. Their figures are listed below with the clocks of each seed's trip deck.

| Figure | ss | ff | ff_hot |
|---|---|---|---|
| range_mv | 131.325 | 124.925 | 156.270 |
| nonmonotonic_steps | 0 | 0 | 0 |
| err_nonmonotonic_steps | 1 | 0 | 0 |
| err_reach_mv | 293.983 | 250.607 | 323.732 |
| err_need_mv | 255.650 | 200.431 | 187.380 |
| data_step_mv | 2.2836 | 2.1991 | 2.6430 |
| err_step_mv | 3.2154 | 2.4410 | 3.3508 |
| data_carry_min_mv | 0.192 | 0.592 | 1.091 |
| err_carry_min_mv | −2.785 | 1.879 | 1.171 |
| Trip deck clocks, seeds 1 to 4 | 111, 153, 143, 113 | 111, 133, 135, 105 | 105, 147, 139, 125 |
| Guide decks, CPU s | 30.0 | 52.1 | 31.2 |
| Bench total, CPU s | 620.2 | 649.9 | 651.3 |

A clock of a trip deck took 1.02 to 1.31 CPU s in these runs, at a load average of 5 to 8. Reruns of the reference later in the session (commit 3eeea9f, whose bench and trip deck are those of 2a5cb01), ss beside one run of commit a4879c9 and then ff and ff_hot beside another, at a load average of 4 to 5, gave every trip of every seed to the last digit and took 328.3, 361.4 and 362.0 CPU s, 0.59 to 0.71 s a clock. CPU seconds therefore compare only between runs made side by side, and every setting below is also given by the clocks of its trip decks, which do not depend on the machine.

### 8.2 Tolerance

A trip is the middle of the search's last bracket of 0.5 mV, so two searches of one trip can report it up to 0.5 mV apart. A setting is kept where no trip of any seed moves by more than that from the reference. A figure made of two trips (range_mv, err_reach_mv and the smallest carry steps) then moves by at most 1.0 mV, data_step_mv by 1.0 mV over 126 codes (0.0079 mV), err_step_mv by 1.0 mV over 254 codes (0.0039 mV), err_need_mv by dLev + |h1| times that (0.26, 0.25 and 0.17 mV at ss, ff and ff_hot), and a count of falls not at all. The printed figures were also compared against these bounds.

### 8.3 Dependence of a trip on the search's history

At ss a slicer's decision near its trip depends on its own last decision. With the input held on one level for four clocks, the slicer decides 1, 0, 1, 0 in turn over a band of 1.5 to 3.0 mV, 0 at every clock below it and 1 above it. A search takes whichever decision it meets inside the band, and a large step just before a probe moves that decision further, so a trip can end anywhere in the band or beside it. The bands below come from scratch decks on the reference run's seed folders, the input stepped by 0.5 mV up and then down (commit 2a5cb01, schematic). A band spans every level at which the decisions alternated in either direction.

| Seed, code at ss | Band (mV) | Reference trip (mV) |
|---|---|---|
| 1, data −32 | −74.2 to −72.2 | −72.19 |
| 1, data −31 | −72.0 to −70.5 | −71.50 |
| 1, data −16 | −42.7 to −40.2 | −42.92 |
| 1, error −96 | −240.2 to −239.2 | −239.45 |
| 1, error −112 | −300.5 to −297.5 | −295.85 |
| 1, error −111 | −301.1 to −297.6 | −298.64 |
| 4, data −16 | −25.0 to −23.0 | −23.72 |
| 4, error −95 | −277.5 to −275.5 | −274.30 |

Seed 1's error carry from −112 to −111 is the fall that sets err_nonmonotonic_steps at ss (−2.785 mV). Its two bands overlap from −300.5 to −297.6 mV, and their middles differ by −0.35 mV, less than the 1 mV at which a fall counts. The reference read code −112 at −295.85 mV, 1.65 mV above its band, where the slicer decides 1 at every clock. Whether that carry falls is therefore not settled by the present search.

A delay of one clock before the data slicer's first search, with every other setting of the reference, moved trips by up to 0, 2.5, 0 and 3.3 mV on seeds 1 to 4 at ss, by up to 0.53 mV at ff and not at all at ff_hot (scratch reruns of the reference run's trip decks, commit 2a5cb01, schematic). The delay changes only which decisions meet in the band and when the other slicer's code changes, so at ss any change to the order of the decisions moves trips by more than the resolution.

### 8.4 Settings tried

Each setting below was run by `signoff sim signoff/kiebitz_rx.toml dac --corner CORNER -j 1` at the three corners on the commit named, schematic, and set against section 8.1. The clocks are the sums over seeds 1 to 4, against 520, 484 and 516 in the reference. A trip moved is one of the 88 trips a corner (22 a seed) that moved by more than the resolution.

| Setting | Commit | Clocks, ss / ff / ff_hot | CPU s, ss / ff / ff_hot | Trips moved, ss / ff / ff_hot, largest | Figures beyond section 8.2 |
|---|---|---|---|---|---|
| 1 clock passed over after a code change, 2 after a sign change | 1848425 | 476 / 438 / 468 | 447.2 / 435.6 / 469.9 | 37 / 3 / 12, 6.50 / 0.58 / 1.62 mV | none |
| No clock after a code change, 1 after a sign change | 2f45ce8 | 434 / 388 / 432 | 413.1 / 430.8 / 430.5 | seed 2's error trip at −95 by 37.0 / 21.0 / 83.5 mV | none |
| Both ends after code 0, each carry between trips found, first steps of 4 and 8 mV, 1 and 2 clocks passed over | b46f229 | 396 / 332 / 364 | 277.7 / 259.1 / 267.9 | 7.48 / 2.13 / 4.08 mV | err_step_mv and err_need_mv at every corner, range_mv and err_carry_min_mv at ss, range_mv and err_reach_mv at ff, err_reach_mv at ff_hot |
| Search order kept, positive carries between trips found, 1 and 2 clocks passed over | a4879c9 | 418 / 360 / 380 | 285.4 / 278.7 / 270.8 | 46 / 8 / 18, 6.50 / 0.88 / 1.80 mV | none |

All four failed the tolerance of section 8.2 and were reverted (commit 3eeea9f). The first and last held every printed figure within its bound at every corner, because the moved trips set no figure, but at ss they moved seed 4's error trip at −95 from −274.30 to −280.80 mV, 3.3 mV below its band, where the slicer decides 0 at every clock. Without a clock passed over, seed 2's search at error code −95 turned upward from its first probe, which lay 21 to 83 mV above the trip, so the first decision after the change from code 0, where the input moves by about 250 mV, was 0, and the search closed its bracket on it. Reading both ends right after code 0 moved the trips at ±127 inward at every corner (err_step_mv lower by 0.008 to 0.019 mV). The CPU seconds of the last two rows were taken at the machine's lower cost a clock (section 8.1). Run side by side with the reruns of the reference, the last setting took 267.7 CPU s at ss against 328.3 s and 277.0 s at ff against 361.4 s, 18% and 23% less.

The time step was tried on scratch reruns of the reference run's trip decks (commit 2a5cb01, schematic), as listed below.

| Time step | ss | ff | ff_hot |
|---|---|---|---|
| 2 ps | err_step_mv −0.0111, err_need_mv −0.72 mV, a trip moved by 6.41 mV | the data slicer's search ran beyond the 0.6 V range on every seed (codes 0 and −15), so the bench stops | data_step_mv −0.0080, a trip moved by 1.54 mV |
| 1.5 ps, with steps up to 5 ps left to the truncation error | the data slicer's search at code 0 ran beyond the range (seed 1) | the same | the same |

At 2 ps the trip decks took the reference's clocks and 14% (ss) and 16% (ff_hot) less CPU, in runs not made side by side with it. The searches keep 1.5 ps at every corner.

No trip is searched twice within a seed, and every trip searched enters a figure. Code 0 and both ends give the reach and the mean step, and both codes of each searched carry give its step. The guide decks, 30 to 52 CPU s a corner, were not changed.
