# Comparator recovery from the wrong-way DAC step

With the DAC step first, a digit of +1 at +VREF/4 lifts X by about 0.18 V past the comparator's
threshold before the preset pulls it back. DET then shows a crossing that has not happened, and
the ramp must not start until DET is low again. `design/cmp_bench.py wrongway` holds the
differential input at +20, +180 or +300 mV for 3 ns and then moves it within 100 ps to -10 or
-50 mV, and prints the time from the end of that edge to DET falling. The bench bias is 10 uA at tt
and, at the other corners, the unit current that `design/ramp_headroom.sp` gives there (7.2 uA
at slow, 14.2 uA at fast). The input common mode is 0.35 V and E2 is off.

| held | back to | tt | slow | fast |
|---|---|---|---|---|
| +20 mV | -10 mV | 0.76 ns | 0.87 ns | 0.64 ns |
| +180 mV | -10 mV | 1.04 ns | 1.14 ns | 0.87 ns |
| +300 mV | -10 mV | 1.06 ns | 1.17 ns | 0.87 ns |
| +180 mV | -50 mV | 0.59 ns | 0.70 ns | 0.47 ns |

The first-stage clamps already bound the overdrive: past 180 mV the recovery hardly grows, and the
wrong-way step costs about 0.3 ns over a small step. In `benches/core.sp` (its first slot is this
case) X peaks at +154 mV (tt) and +117 mV (slow) and falls back below zero as the preset starts,
0.6 ns after the DAC step. DET is low again 0.47 ns later at tt and 0.58 ns later at slow, still
0.6 ns before the boost.

The ramp start (T7) must therefore follow the moment X is back below its threshold by at least
1.2 ns at slow (1.1 ns at tt, 0.9 ns at fast). The preset brings X back before the boost, so the
comparator sets no limit after the boost. The boost itself does: T7 must follow it by 2 ns at
slow (core-ramp-start.md). In a whole conversion at slow (design run of `benches/adc_tb.sp`,
-0.13 V, three phases) T7 followed the boost by 1.84 to 2.1 ns.

Wider clamps do not help. With XMC1 and XMC2 at 4 um the same runs at slow give 0.94 ns for the
small step and 1.26 ns for the +180 mV step, both slower than with the 1 um clamps, because the
clamps load the first stage. The comparator is left as it was.
