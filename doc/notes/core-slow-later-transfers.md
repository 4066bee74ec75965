# Later transfers at the slow corner: the X link lags

## Failure

In a whole conversion at the slow corner the first transfer ended on its ideal and the later ones
did not. The design runs below are `benches/adc_tb.sp` at slow with -0.13 V in, stopped after
three phases, with the switch controls, the MDAC plates and the comparator's first stage saved
(schematic). Each error is the end of the phase against 2v - D VREF, where v is OUT at the moment
the transferring capacitor's top plate opened.

| run | phase 1 (C1, -1) | phase 2 (C3, +1) | phase 3 (C1, 0) | X slope / OUT slope in E2 | X at the end |
|---|---|---|---|---|---|
| as landed | -0.04 mV | -9.92 mV | +6.48 mV | 0.44, 0.82, 0.63 | +0.1, -5.5, -1.3 mV |
| coarse pair cascoded | -0.42 mV | +2.69 mV | +2.88 mV | 0.48, 0.58, 0.54 | -0.1, -1.2, -0.6 mV |
| and 6 um X links | -2.46 mV | +4.49 mV | +0.88 mV | 0.43, 0.43, 0.43 | -1.0, -0.8, -0.9 mV |

With C3 on X the fine slope at X should be OUT's times CF/(CF + C3 + Cx), about 0.44. In phase 2
as landed it was 0.82, so X moved almost with OUT and C3 hardly took part. The switch that joins
C3's top plate to X (XTXP and XTXN in cells/mdac.spice, 2 um NMOS with its gate at VDD) has about
1.0 kohm at slow with X at 0.30 V and 1.75 kohm at 0.39 V (10 uA probe, design run), and with
0.5 pF behind it a time constant near 0.9 ns. During the coarse ramp X ran 30 mV ahead of the top
plate. When the currents reversed, that lag unwound inside a fine phase of only 1.6 ns, so X fell
twice as fast as it should, the comparator tripped early and X settled 5.5 mV below its level
once E2 had ended. The longer loop delay measured from the zero crossing follows from the same
fast fall, because the trip point in E2 lies above zero.

The X level made the difference between phases. As landed, the coarse source and sink differed
by 25 % at slow (ramp-coarse-cascode.md), so the first transfer's 0.9 V ramp left OUT's common
mode 74 mV low. C3 sampled OUT there, and when the next preset restored the common mode, X rose
to 0.39 V, where the link is slowest.

## Fix

The coarse source and sink are cascoded units of the fine pair (cells/ramp.spice), so OUT's
common mode stays within 25 mV of VCOM and X within 0.33 to 0.37 V. That cut the phase 2 error
from -9.9 to +2.7 mV. The rest sits in cells/mdac.spice, which this change does not touch: with
XTXP and XTXN at 6 um (w=6u, as=ad=2.04p, ps=pd=12.68u) the slope ratio is 0.43 in every phase
and X ends within 0.25 mV of the same level each time. The errors that remain differ between the
first transfer, MDAC B and MDAC A, which are the three constants that the residue bench removes.
In the core bench 4 um links already do as well as 6 um (core-bench-slow.md), with smaller
offsets; the whole conversion was run with 6 um only.
The core bench shows the same link at work inside a single transfer (core-bench-slow.md).
