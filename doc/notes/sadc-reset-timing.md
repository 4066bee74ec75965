# Idle sub-ADC leaked a stale decision into the freeze

Two problems with when each sub-ADC's clock falls.

First, the sub-ADCs were reset on the falling CLK edge, 20 ns into the phase
in which they fired. The reset kicks the latch's internal nodes back onto
OUT, which by then holds the finished residue that the sampling capacitor is
tracking, and about 1 mV of differential kickback reached the residue.

Second, moving the reset to T3 of the next phase put it inside the freeze
window. The idle sub-ADC still showed its old decision while the freeze
latches read HI = HIA or HIB and LO = LOA and LOB, so every input froze as
HI = 1, LO = 0 (digit 0) or worse.

Fix: each sub-ADC resets in the T2 to T3 window of the phase after it fired,
under the condition that excludes its own set. By T2 the new sampling
capacitor's top plate has opened (T1), nobody needs OUT except the other
sub-ADC, whose coarse decision tolerates a few millivolts, and the reset is
complete well before the freeze at T3.
