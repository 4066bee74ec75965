# Core bench: the residue moved with the time step

The first version of `benches/core.sp` ran `tran 50p`. At tt the six slot errors then moved by
up to 0.25 mV when the step cap was lowered, most in the slots with a long coarse ramp, and the
deviation rose from 0.086 to 0.152 mV at 20 ps (design runs, schematic):

| slot | 50 ps | 20 ps | 10 ps |
|---|---|---|---|
| 1 (+1, -0.246 V) | 0.545 mV | 0.471 mV | 0.467 mV |
| 2 (-1, +0.246 V) | 0.585 mV | 0.382 mV | 0.346 mV |
| 3 (+1, +0.480 V) | 0.441 mV | 0.239 mV | 0.190 mV |
| 4 (0, 0 V) | 0.569 mV | 0.440 mV | 0.419 mV |
| 5 (-1, -0.480 V) | 0.605 mV | 0.543 mV | 0.546 mV |
| 6 (0, -0.246 V) | 0.613 mV | 0.532 mV | 0.530 mV |
| deviation | 0.086 mV | 0.152 mV | 0.178 mV |

The bench now runs at 20 ps, which stays within 0.05 mV of the 10 ps run in every slot and costs
about 50 s of CPU a corner against 88 s at 10 ps.
