# Comparator delay on the fine ramp

## Failure

The first working sizing took 1.39 ns from the crossing to DET on the 9 mV/ns ramp at tt, against 1.0 ns allowed. On a slow ramp every stage stays in its linear range, so the delay is the sum of the stage time constants, each the stage gain over its gain-bandwidth. Two things made that sum large. The stage-2 and stage-3 input pairs (10 um each) loaded the previous stage with their gate and Miller capacitance, and stage 3 ran at a gain of 10 with a time constant of about 0.4 ns. The coarse ramp hid this (0.83 ns) because there the later stages switch as large signals.

## Fix

The stage-2 and stage-3 pairs were cut to 6 um and 4 um, stage 3 got 6 units of tail current, and a 51 kohm rppd between O3 and D3 lowers its gain to about 20. Stage 1 went to 12 units. The fine delay is 0.88 ns at tt, 0.93 ns at slow and 0.83 ns at fast. A second detector inverter was tried and gave no gain in delay (0.94 to 0.99 ns).
