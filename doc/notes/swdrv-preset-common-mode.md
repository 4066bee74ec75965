# Short preset left OUT's common mode high at the slow corner

With the first reworked driver the preset ran from T5 to T6 for about
1.6 ns. The transfer bench passed at every corner, but the residue bench at
the slow corner (ss, 1.14 V, -40 C, schematic, a scratch copy of the bench
with two points at a time) gave a largest departure of 4.49 mV, against
0.933 mV with the old driver in the last full run. The inputs at +0.25 V and
+0.4 V came out 3.7 mV and 6.1 mV low.

Cause: cold, the preset does not bring OUT to its level in 1.6 ns. At
+0.4 V the differential output stopped near -280 mV instead of -500 mV, with
OUTP about 190 mV above VREFN. C3 joins OUT at T4, 1.4 ns before the preset,
and lifted OUT's common mode to about 0.66 V. What the preset left of that
stayed on OUT through the ramp (0.644 V at the end of T1, 0.551 V with the
old driver) and, through CF, on X (0.366 V against 0.321 V). The
comparator's stage 1 then ran with its tail node at 0.90 V, 0.24 V below
VDD, and its trip point in E2 moved by about 2.8 mV at X.

Fix: T6 is one long-channel stage of 2 um, so the preset lasts about 3 ns
(2.9 ns at slow, 3.1 ns at tt, 3.4 ns at fast). OUT then reaches its preset
within a few millivolts, and the same point comes out 0.25 mV from its ideal
residue. The residue bench at slow gives 1.28 mV with this driver (commit
0e52b68). What remains is the known error of the inputs just above +VREF/4,
whose residue starts just above its preset (+2.2, +1.9 and +1.8 mV at
+0.123, +0.125 and +0.127 V); a later ramp start (T7 1.3 ns and 2.6 ns
later) and an earlier preset (0.5 ns after the DAC step) left that point
within 0.2 mV of where it was, so it does not come from the driver's
timing.

The same residue bench with this driver gives 0.373 mV at tt and 0.317 mV at
fast, against 0.5005 mV and 0.479 mV in the last full run.
