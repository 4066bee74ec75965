# The sequencer bench and the free-running converter

## Symptom

After the ten cases of `rtl/tb_cyclic_seq.sv` had all given the right code, the bench reported `VALID without a conversion` once per conversion until the end of the run.

## Cause

The converter never stops. Once the case list was exhausted, the switch-driver model of the bench kept driving digits (all -1), the sequencer correctly produced a code and a VALID pulse for each of those conversions, and the bench had no expected code for them.

## Fix

The bench now gives every conversion a case. After the list, it repeats a filler case (0 V, code 512). The driver model pushes the case number into a queue when it presents D9, and the output check takes one entry from the queue for every VALID period. A VALID with an empty queue is a failure, as is one that lasts two periods. The model assigns a case at the start of T1, so the S phase in which RST_N rises counts as the first conversion's sample, and a conversion cut short by a reset is dropped from the queue.
