# Ramp start before OUT has settled

The core bench first started the ramp 1.5 ns after the boost step, the nominal spacing of T6 and
T7 at tt. Moving the start in design runs at the slow corner (schematic, 20 ps step) showed that
OUT and X are still moving when the ramp starts. The slot with digit -1 and a residue of -0.48 V
moved most:

| start after the boost | 0.2 ns | 0.5 ns | 1.0 ns | 1.5 ns | 2.0 ns | 2.5 ns |
|---|---|---|---|---|---|---|
| as drawn | -19.3 mV | -9.2 mV | -1.75 mV | +0.20 mV | +0.56 mV | +0.51 mV |
| 6 um X links | | -2.98 mV | -1.61 mV | | -1.58 mV | |
| 6 um X links, boost switches four times wider | | -2.32 mV | | -2.34 mV | | |

Two things settle after the boost. The X links of cells/mdac.spice (core-slow-later-transfers.md)
let X and, through CF, OUT drift while the top plate catches up with the preset step; at slow X
rose by 130 mV in the 1.2 ns after the preset in the wrong-way slot, following OUT almost one to
one. The boost capacitors' bottom plates are driven through 2 um PMOS and 1 um NMOS switches in
cells/mdac_core.spice, which at slow settle slowly enough to move OUT during the short ramps of
this slot. With wider X links the start may come 1 ns after the boost, and with wider boost
switches as well 0.5 ns.

The drift after the preset also hits the wrong-way slot (+1 at +VREF/4, residue 0.1 V above its
preset). With the present X links and a start 2 ns after the boost, X had drifted past its
threshold before the start, so E1 ended at once and E2 found the crossing from above (an error of
-1.28 mV against +1.48 mV with a 1.5 ns start). The converter allows this path, but it shows how
little margin the preset leaves at slow. With 6 um X links the slot kept its normal path (E1 of
0.87 ns) with the same start.

The comparator itself is ready long before: it needs at most 1.2 ns at slow after X is back below
its threshold (cmp-wrong-way-recovery.md), and the preset brings X back before the boost. The
limit on T7 is set by the MDAC cells: at slow T7 must follow the boost by at least 2 ns with the
present X links and boost switches, and by 1 ns with 6 um X links. In a whole conversion at slow
T7 followed the boost by 1.84 to 2.1 ns. The core bench now starts the ramp 2 ns after the boost
at every corner.
