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

## Start armed by the comparator

A fixed start has a silent failure. The ramp control (cells/rampctl.spice) reads DET high at START
as a residue below its preset: latch A sets at once, E1 never runs and E2 runs from above. If X
has not yet come back below its crossing when a fixed START arrives, the transfer takes that path
with another overshoot, and nothing flags it. The core bench at the slow corner shows it on the
wrong-way slot (digit +1 at +VREF/4 + 2 mV): at commit cf99413 its coarse phase lasted 0.003 ns and
its fine phase 3.9 ns, against 1.5 to 9 ns and 7 to 8.4 ns in the other slots.

The ramp start is now its own cell, cells/rampstart.spice. The switch driver instantiates it (XJ,
from T6, XRST, CLK, PRE and DET), and the core bench instantiates the same cell (XSTA) with sources
that stand for T6 and the clock, so the core bench shows the converter's start.

| signal | made from | role |
|---|---|---|
| ARM | T6 through one slow inverter (ARMN), low while XRST is high | start allowed, about 2.3 ns after the boost at tt |
| GO | ARM and DET low | X is below its crossing, the side the preset chose |
| START | latch set by GO or LATE, cleared from the rising CLK edge until ARM | E1 and E2 may run |
| FALL | ARM through two inverters, about 1.5 ns later | fallback edge |
| DOWN | latch set by FALL while DET is high and START is not set, cleared by PRE | boost latch to its -1 level |
| LATE | FALL through two slow inverters, about 2.7 ns later | starts the ramp whatever DET reads |

START can therefore never rise while DET reads X above its crossing, except through LATE. The order
holds by logic on DET itself and does not rest on the delay from the boost. The delay to ARM only
has to exceed the time DET needs to follow the boost, so that a low DET at ARM is not the level it
held during the preset. START is latched because DET rises again at the end of E1, and it is
cleared exactly as before, by the rising edge, so the spare time is measured as before.

When FALL finds DET still high, the residue really is below its preset (more than the 100 mV
margin off), or X is late. Running E2 from above would then start under the comparator's E2
threshold shift (about +9 mV at X), DET would fall within one comparator delay and X would end up
to 9 mV low, about 19 mV in the residue. DOWN instead releases the up level of the boost latch
(XIC in series with its FL stack) and writes the -1 level (XIJ beside M), which moves OUT down by
about 0.3 V differential. DET then falls, GO fires START, and E1 and E2 run as usual. Both cases
end correctly, a late X merely costs the time of the longer coarse ramp. DOWN holds until the next
preset, because the boost latch must keep its level while OUT floats. LATE is only for a comparator
that has not read low by then, and it comes late enough for DET to follow the step down at the
slow corner.

Delays of the cell alone (design run of cells/rampstart.spice with a 200 ohm source at BOOST,
schematic):

| corner | ARM after the boost | FALL after ARM | LATE after FALL | START after DET low |
|---|---|---|---|---|
| tt | 2.34 ns | 1.49 ns | 2.72 ns | 0.03 ns after ARM |
| slow | 2.63 ns | 1.50 ns | 2.62 ns | 0.08 ns after ARM |

The cell holds 52 MOS and 5 MIM capacitors, the switch driver loses T7's inverter and capacitor and
XJ's six devices and gains the boost latch's two. Its two latches are held at a rail by RST_N
through one PMOS each, as the driver's other latches are (doc/notes/start-state.md).

## Boost switches

The boost capacitors' bottom plates were driven through 2 um PMOS and 1 um NMOS switches
(cells/mdac_core.spice). They are now 6 um and 3 um. With the ramp held off (a copy of the core
bench with E1 and E2 tied low, extracted core), X of the first-transfer slots was off its final
level by:

| corner, switches | 1 ns after the boost | 2 ns after the boost | at START |
|---|---|---|---|
| ss, 105 C, 1.14 V, 2 um and 1 um | up to 12.4 mV | up to 1.22 mV | within 0.03 mV (3.8 ns) |
| ss, 105 C, 1.14 V, 6 um and 3 um | up to 5.1 mV | up to 0.38 mV | within 0.05 mV (3.8 ns) |
| slow, 2 um and 1 um | up to 36 mV | up to 7.1 mV | up to 2.3 mV (2.8 ns) |
| slow, 6 um and 3 um | up to 20 mV | up to 4.8 mV | up to 1.75 mV (2.8 ns) |

The first-transfer slots (0, 2, 5, 6 and 7) are compared; the others follow a slot whose ramp did
not run. With the wider switches every slot but one is within 0.06 mV at START at both corners. The
exception is slot 5 (digit -1, residue +0.246 V), whose X settles with a time constant of about
0.8 ns at slow and is 1.75 mV off at START there, where the narrow switches left it within
0.05 mV. Its coarse ramp lasts 9.5 ns at slow, so X has long settled when the fine phase ends. Why
the wider switches slow that one slot was not run down. The table comes from design runs by hand of
the deck that signoff sim wrote for the core bench (at commit ae66009 for slow, and for ss, 105 C,
1.14 V from a run before LATE was made later, which does not touch a normal start), with E1 and E2
tied low and the boost switches set in the deck; the script is not part of the repository.

The boost latch in the switch driver drives three times the gate area. In the transfer bench the
spare time fell by 1.0 to 1.5 ns (table below), mostly from the later start.

## Results

Core bench with nine slots at commit ae66009 (extracted core, signoff sim at each corner):

| corner | core_residue | before, eight slots | normal start after the boost | slots stepped down |
|---|---|---|---|---|
| tt | 0.246 mV | 0.223 mV | 2.46 ns | 8 (5.23 ns) |
| slow | 0.234 mV | 0.257 mV | 2.80 ns | 4 and 8 (6.04 and 6.14 ns) |
| fast | 0.325 mV | 0.344 mV | 2.50 ns | 8 (4.98 ns) |
| ss, 105 C, 1.14 V | 1.000 mV | 0.987 mV | 3.80 ns | 8 (7.57 ns) |

The figures before come from run [H] (commit a3ee2eb) at tt and fast and from signoff sim at
commit cf99413 at slow and at ss, 105 C, 1.14 V, where the bench started the ramp 2 ns after the
boost. Slot 8 (the ninth, +0.05 V with the digit +1, residue -0.40 V under the -0.35 V preset) steps down
at every corner and ends in line with the others (-1.17 mV at tt against -0.84 to -1.20 mV for the
other first transfers, -1.06 mV at slow, 0.84 mV at fast). At the slow corner the wrong-way slot
(slot 4) now takes the same path, and for a real reason. The bench's preset lasts 1.3 ns (PRE from
3.0 to 4.3 ns after the edge), where the switch driver's lasts about 3 ns, and at -40 C it pulls
OUT only to -0.33 V, so the boost lifts OUT to -0.19 V, above the residue of -0.246 V, and X sits
24.5 mV above its crossing (design run of the bench's deck with its waveforms written, slow,
commit ae66009). DET is then still high at FALL, the boost steps down, and the slot ends at
-1.03 mV against -1.07 to -1.41 mV for the other first transfers. The fixed start had taken the
E2-from-above path there (coarse phase 0.003 ns). The miss at ss, 105 C, 1.14 V is not changed by the
start or the switches (doc/notes/crossing-misses.md).

Transfer bench (signoff sim, extracted core, other blocks schematic):

| row | tt before | tt now | slow before | slow now |
|---|---|---|---|---|
| transfer_spare | 21.31 ns | 20.31 ns | 19.70 ns | 18.47 ns |
| transfer_spare_long | 16.19 ns | 15.17 ns | 12.34 ns | 10.81 ns |
| x_floor | 0.115 V | 0.114 V | 0.118 V | 0.117 V |

In the switch driver alone (design/swdrv_check.py at tt and slow, schematic) every latch reaches
its rails and the order DAC step, preset, boost, start holds in every phase. The boost latch now
drives three times the gate area, and its rising side (the 1 um by 0.25 um PMOS of XI2 and XI4)
follows the end of the preset 0.33 ns later than before at tt (0.97 against 0.64 ns). START comes
1.93 to 2.45 ns after the boost at tt and 2.05 to 2.61 ns at slow, 0.5 ns later after the clock
edge than with T7 at tt.

The dc bench at tt (signoff sim at commit f43fe9f, the circuits of ae66009, extracted core) meets
its rows: residue 0.2404 mV (0.2245 mV in run [H]), dc_error 0.56 LSB (0.304 LSB), power 0.603 mW
(0.595 mW). The residue's three constants moved to -1.10, -1.21 and -1.22 mV (first transfer, MDAC
A, MDAC B; 0.04, -0.04 and -0.08 mV in run [H]), and the code offset to -0.5 LSB. The core bench
shows the same shift: its first-transfer constant at tt is -0.49 mV with the new start and the
narrow switches and -1.02 mV with the wide ones. The comparator's E2 threshold shift was trimmed
for the old constant (doc/notes/cmp-shift-trim.md) and was not retrimmed here, because the
comparator is drawn.
