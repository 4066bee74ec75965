# Digit -1 was not frozen at the slow corner

In the first cut of the reworked switch driver, the latch that freezes a
digit of -1 (M, whose complement is FL) was set by a PMOS stack from VDD:
the sub-ADC's LO in parallel, in series with two PMOS gated by the chain taps
T3N and T4. The driver-alone bench (design/swdrv_check.py, schematic) passed
at tt, but at the slow corner (ss, 1.14 V, -40 C) M never rose in S and T1,
where the bench decides -1. FL stayed high, the DAC took 0, and the boost
went up instead of down.

Cause: T3N and T4 come from single long-channel inverters and ramp over
more than a nanosecond. Both PMOS conduct well only while T3N is near 0 V
and T4 is still near 0 V, and cold, with |VTP| near 0.5 V, that overlap
shrank to almost nothing. The stack never beat the latch's NMOS keeper.

Fix: M is set like FH, through an NMOS stack gated by the window W34, a
NOR of the same taps with sharp edges, and by LOR = NAND(LOA, LOB), which
is high once either LO has fallen. The same bench then flips M within the
first 29 % of its window at slow and within the first 20 % at tt, fast and
the crossings ss/105 C/1.14 V and ff/105 C/1.14 V (schematic). No latch
in the driver is now written through a PMOS gated by a chain tap.
