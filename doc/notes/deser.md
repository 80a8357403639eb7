# Deserialiser

## 1 Design

The deserialiser turns the three 8 Gb/s decision streams of the DFE (d_even, d_odd and the even error samples e_even) into twelve bits at 2 GHz. Every stream is first retimed to ck0. The even and error streams pass a mux_latch on ck180 (a = b = stream, sel tied to vdd, selb to vss), which holds the value while the DFE's own mux-latch changes, and then a dff on ck0. The odd stream passes one mux_latch on ck0. All three streams then change just after ck0 rises and stay valid for 2 UI, and E[k], O[k] and e[k] share one window.

One div2 on ck180 makes the 4 GHz clocks c4 and c4b, whose rising edges fall in the middle of that window. Each row splits 1:2 on c4 and c4b, moves the c4 bit onto c4b, and splits 1:2 again on clk2g and c2b from a second div2 on c4. The pair taken on clk2g is moved onto c2b, so all twelve outputs are launched by the rising edge of c2b, which is the falling edge of clk2g. All three rows use the same clocks, so a word always holds E[a], O[a] to E[a+3], O[a+3] in time order and eout i always belongs to dout 2i.

The word outputs are listed below, with a the index of the word's first even bit.

| Output | Bit | Sampled on |
|---|---|---|
| dout0, dout2, dout4, dout6 | E[a], E[a+1], E[a+2], E[a+3] | ck0 |
| dout1, dout3, dout5, dout7 | O[a], O[a+1], O[a+2], O[a+3] | ck180 |
| eout0 to eout3 | e[a] to e[a+3] | ck0, with dout0, dout2, dout4, dout6 |

The dividers have no reset. Their power-up state selects which of four 8-bit windows a word holds (a modulo 4), and the order inside the word does not depend on it.

## 2 Cells

The two leaf cells are static, so no node floats when the clocks stop. Both use SLVT devices except the keepers.

| Cell | Ports | Devices | Key sizes |
|---|---|---|---|
| dff | d clk q vdd vss | 14 | master-slave with transmission gates of 2 fins, one clock inverter of 2 fins, output inverter of 3 fins, 1-fin RVT keepers that the gates overdrive, clk pin 8 fins |
| div2 | clk q qb vdd vss | 18 | the same latches with the master fed from qb, output inverters of 6 fins for up to twelve flop clocks, clk pin 8 fins |

The level contains 3 mux_latch, 29 dff and 2 div2 cells, about 530 devices.

## 3 Measured figures

The figures below are schematic results. The dff and div2 figures come from small decks with the clock behind 50 ohm and 15 ps edges. The level figures come from the deserialiser level bench, which drives d_even, d_odd and e_even from PRBS7 patterns (PWL, 10 ps edges, 500 ohm, 1 fF of wire), the clocks from a PWL square wave (or from clk_buf with the slicers' clock gates as load), loads every output with 1.5 fF and clk2g with 3 fF, and reads the words at clk2g rising + 25 ps.

| Figure | Deck | tt | ss | ff |
|---|---|---|---|---|
| dff clock to q, d rising / falling (ps) | dff set-up sweep | 18.3 / 20.7 | 24.9 / 28.9 | |
| dff set-up, q delay within 1 ps, 5 ps steps (ps) | dff set-up sweep | 10 | 15 | |
| dff hold, data edge at the clock edge | dff hold check | | q holds | q holds |
| div2 clock to q at 8 GHz (ps) | div2 start-up | 22.1 to 25.3 | 28.3 to 33.8 | |
| div2 output rise time 20 to 80% (ps) | div2 start-up | 12.9 | 19.0 | |
| div2 start from .ic at either state | div2 start-up | divides | divides | |
| div2 start with every node at 0.35 V | div2 start-up | | divides | |
| Words checked, all four alignments, PWL clocks | level bench | 12 of 12 | 12 of 12 | 3 of 3 |
| Words checked with clk_buf | level bench | 3 of 3 | 3 of 3 | |
| Words checked, inputs 5 ps and 100 ps after their clock | level bench | | 6 of 6 | |
| Latency, ck0 edge of dout0's bit to its clk2g edge (ps) | level bench | 989 | 1006 | 978 |
| Outputs stable, from clk2g rising (ps) | level bench | -217 to +278 | -203 to +288 | -226 to +271 |
| Margin at clk2g rising + 25 ps, before / after (ps) | level bench | 242 / 253 | 228 / 263 | 251 / 246 |
| Power from vdd of the level (uW) | level bench | 161 to 170 | 152 to 160 | 190 |

The latency of dout i is 62.5 ps times i shorter than that of dout0, and eout i has the latency of dout 2i.

## 4 Integration

The sampling instant for dout and eout is clk2g rising + 25 ps. The outputs change where the stable window of section 3 ends, so a logic flop on clk2g may have up to about 200 ps of clock insertion delay.

The DFE outputs must change between 5 ps and 100 ps after their own clock rises (ck0 for d_even and e_even, ck180 for d_odd). This window was checked at ss in the level bench (schematic). Each stream loads its mux-latch output with a and b of one mux_latch (16 fins). The complements d_evenb, d_oddb and e_evenb are not used inside the level.

The level loads ck0 and ck180 with 24 fins of gate each, plus the 2 fF of wire that it adds itself. The charge of these pins comes from the clock buffer and is not in the power figures of section 3, which stay below a tenth of the 2 mW budget.

Every deck must set the dividers' state, for example `.ic v(xdeser.xdiv4.s)=0 v(xdeser.xdiv2.s)=0` with the instance path of the lane in front. Without it the operating point fails at tt.

The level costs about 45 s of one ngspice thread per ns of transient (level bench, tt, 0.5 ps step) (2143 time points and 6135 iterations for 1 ns, 36 s of it in device evaluation), or about 2.8 s per UI.

## 5 Design failures

### 5.1 First flip-flop too slow to simulate

The first dff was a transmission-gate master-slave flop with its own two-inverter clock buffer and clocked-inverter keepers, 20 devices. The first level bench with that flop, with flops as the logic load and a 0.25 ps step, took 9 min 48 s for 4 ns at tt, far beyond a short run. A chain of five of those flops showed where the time goes: 17.7 s of 19.4 s for 4 ns (schematic, tt) was device evaluation, about 8 us per device and iteration. The flop was cut to 14 devices by sharing one clock inverter between both latches and by using small RVT keepers without clock gating. The logic load became 1.5 fF per output and the step 0.5 ps. The level bench now takes 2 min 27 s for 3.2 ns at tt, still about 45 s per ns (see section 4).

### 5.2 Operating point of the level

With the dividers free, the level's operating point failed at tt, after gmin and source stepping both failed. The two dividers alone converge to their metastable point (c4 at 0.35 V, schematic, tt), which leaves every flop of the rows with a mid-rail clock. Newton fails once the flops on clk2g and c2b are added. A true single-phase clocked dff (11 devices) had been tried for its lower cost, and its operating point failed in the same way, so its floating nodes were not the cause. The fix is to give the dividers a state with .ic on the slave node s of xdiv4 and xdiv2. With it the operating point converges at tt, ss and ff, and a deck holding the level must carry the same two values.

### 5.3 Stale waveform after a failed run

Three early tt results of the level bench repeated an earlier run. ngspice printed the end marker of the control block although the transient never started, and the bench read the waveform file that the previous run had left. The bench now deletes the waveform before each run and stops on any error in the log. Every figure in section 3 comes from runs after this change.

### 5.4 Divider start states not all reached

Setting master and slave of both dividers to the same level produced only three of the four word alignments at tt. The clock of the second divider (c4) is high at time zero in half of the cases, so its slave follows its master and the value given to the slave is lost. The bench now sets the master of a divider whose clock starts high to the opposite level. The four runs then start their words on four different ck0 edges (a modulo 4 = 0, 1, 2, 3) at tt and at ss, and every word reads correctly.
