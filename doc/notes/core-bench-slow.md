# Core bench misses the residue limit at the slow corner

`benches/core.sp` holds the comparator, ramp control and ramp sources inside the MDAC's devices
and runs six sample-and-transfer slots, whose ideal stop levels span -0.48 to +0.48 V. Its
figures on the schematic (20 ps step, ramp start 2 ns after the boost), from `signoff sim` with a
configuration of kind analog in build/ and, for the CPU time, from `design/core_run.py`, which
printed the same figures, were:

| corner | max_deviation_mv | offset_mv | CPU of one run |
|---|---|---|---|
| tt | 0.152 | 0.380 | 58 s |
| slow | 1.538 | -0.157 | 50 s |
| fast | 0.317 | 2.023 | 50 s |

At the slow corner the errors of the six slots run from -1.7 to +1.4 mV. In an earlier run of the
same bench (50 ps step, start 1.5 ns after the boost) the comparator tripped in E2 at an X level
that rose with the length of the fine phase, +2.97 mV after 1.9 ns and +4.38 mV after 6.9 ns, and X
then moved by another 1.3 to 2.1 mV after E2 had ended. Both come from the 2 um X link of the
transferring capacitor (core-slow-later-transfers.md): at slow its time constant with 0.5 pF is
about 0.9 ns, so in a fine phase of about 2 ns the lag built up in E1 has not unwound when the
comparator trips. The same link lets X drift after the preset (core-ramp-start.md).

With XTXP and XTXN in cells/mdac.spice at 6 um (a copy of the cell in the run folder, not
committed) the same bench gives 0.136 mV at tt, 0.224 mV at slow and 0.320 mV at fast, and at
4 um (w=4u, as=ad=1.36p, ps=pd=8.68u) 0.121, 0.223 and 0.315 mV with smaller constant offsets.
That change lies outside the drawn core and is not part of this step. Changing the comparator so that
its E2 shift is steered to O1N outside E2, rather than switched on at each E2 edge, was tried and
made the slow figure worse (5.1 mV at a 50 ps step), so the comparator keeps its shift.

The same link explains why the first transfer just above +VREF/4 stood out at slow. Whole-converter
design runs of the first transfer at slow (`benches/adc_tb.sp`, cascoded coarse pair, schematic)
put it 1.8 mV above 2v - D VREF at 0.127 V and at 0.123 V (both decided +1), against +0.34 mV at
0.4 V and -0.27 mV at -0.25 V. Its residue starts 0.1 V above the preset, so E1 lasts 0.9 ns and
E2 6 ns instead of about 2.5 ns, and X ended 0.7 mV higher than in the other runs. With 6 um X
links the first transfer at 0.127 V and at 0.4 V differ by 0.38 mV instead of 1.46 mV.
