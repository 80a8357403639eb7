# Operating point at −20 °C

## 1 Failure

With the unary DAC cells, every deck that holds a DAC stopped before its first time step at −20 °C: the select, loop and offset benches at ff, and the select and loop benches and the DAC step deck (error codes ±127) at ss with −20 °C and at ff with passives +20 %. ngspice reported "Transient op failed, timestep too small". Gmin stepping, source stepping and the transient operating point all diverged, and the last iterate held node voltages of 10¹³ V across rx_bias, clk_buf and every slicer. The same decks ran at 25 °C and 105 °C, and the lane's deck ran at ff.

## 2 Cause

Decks were cut down to find the part that fails (select.sp at ff, operating point only). rx_bias alone, rx_bias with the mux-latches and clk_buf, and one thr_dac on resistive loads all converged. The whole dfe level with ideal clocks failed. A 10 GΩ resistor to ground on each node between a DAC switch and its unit source (36 nodes in the thr_dac and err_dac subcircuits) made the full select deck converge with no other change, which locates the fault.

In the bank whose rail sits at vdd, the unit source and its open PMOS switch are both off, so the node between them is held by their leakage alone. At −20 °C in the fast corner that leakage falls below the solver's gmin by orders of magnitude, the conductance matrix is near singular at those nodes, and each Newton step swings them without bound.

## 3 Fix

Every block bench deck that holds a DAC carries `.options rshunt=1e10`: select.sp, loop.sp and the loop bench's trip decks, dac_step.sp, settle.sp and the offset bench's deck. 10 GΩ from each node to ground draws 0.07 nA at the supply, under 0.01 % of one unit's 0.8 µA (one thr_dac at ff, −20 °C, 42 units into 10 kΩ, operating point). The model bench at tt gave the same figures with and without it (data step 2.297 mV, error step 2.208 mV, error reach 334.09 mV; `signoff sim` of the model bench at tt, schematic). The lane's deck converges without it and keeps its options.

At ff with the option (`signoff sim` at ff, schematic): the select bench reads 0 errors of 4 checks, and 2 with the select fault applied; the loop bench holds 49.4 ps of slack with no wrong decision; the offset bench runs to its end (residual 8.27 mV, see the offset note).
