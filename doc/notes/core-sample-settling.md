# Core bench: X not settled at the sampling instant

The first cut of `benches/core.sp` gave each slot 4 ns of sampling. At tt it printed deviations of
0.67 to 0.95 mV and at the slow corner 8.9 to 12.2 mV, the errors of the +1 and -1 slots mostly
taking opposite signs. The waves showed that X had not settled when the X reset opened. When a
slot starts, OUT steps to the new input while the reset switch is closing, CF couples the step
into X, and at the slow corner XP and XN still differed by 5 to 7 mV at the end of the 4 ns. The
ideal level and the "X off" figure were then taken from a moving X. The first slot also began with
the input switch on at the operating point, where the bootstrap capacitor's charge is undefined,
so OUT did not follow the input at all.

The bench now starts with every switch open, so the bootstrap capacitors charge first, and samples
for 12 ns per slot. XP and XN then agree within 0.01 mV at the sampling instant at every corner,
and OUT and X are read 0.2 ns after the edge, just before the X reset opens. The longer slots cost
about 10 % more CPU (core-time-step.md has the run time).
