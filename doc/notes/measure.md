# Measurement code notes

## 1 Main-cursor time on a pulse with a kinked peak

The main cursor of a pulse response is placed at the vertex of the parabola through the highest sample and its two neighbours. The first test pulse was built from two raised-cosine halves of different width, so its curvature jumps at the peak. There the vertex came out about 0.2 ps late with a 0.5 ps sample step, which the test's 0.1 ps tolerance caught. This figure comes from the synthetic pulse of the unit test, not from a schematic deck or a corner.

The bias belongs to the method and scales with the sample step and with the difference in curvature on the two sides of the peak. A pulse from a simulated channel and CTLE is smooth at its peak, where the vertex lands within a few femtoseconds at a 1 ps step. The test pulse was therefore changed to a smooth gamma-shaped pulse with its peak between samples, and the tolerance was tightened to 0.02 ps so that a missing refinement fails the test. A pulse that is known to have a kink at its peak should be given its main-cursor time through t_main.
