# C3's X link stayed on through T1

The residue of two of the twelve inputs of the residue bench came out 24 mV
and 121 mV low. The top plate of C3 was still joined to X during T1, so C1
and C3 shared the transfer.

Cause: the ratioed latch behind TXB was reset in the window from T1 to the
fall of T2N, about 0.2 ns at tt. The reset stack pulled the latch halfway,
the window closed, and the latch fell back to its old state. Whether it
flipped depended on the run.

Fix: the X-link latches reset from T1 to T4 under a condition that excludes
their own set (TXA resets only in even phases, TXB only in the others), so
set and reset windows may overlap. The ramp start latch is cleared from the
rising edge to T4 for the same reason.
