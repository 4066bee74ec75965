# Two misses at the crossed corners

## Core bench at ss, 105 C, 1.14 V

The crossed corners (`make crossings`, extracted core) give core_residue of 0.22 to 0.27 mV at
ff/105 C/1.14 V, ss/-40 C with low passives and ff/105 C with high passives, but 2.64 mV at
ss/105 C/1.14 V (design/core_crossings.toml, commit d5a270a). Five of the core bench's six slots
there end 4.1 to 5.4 mV from their ideal with X 1.8 to 2.3 mV off, as at the other corners.
Slot 0, the wrong-way step (digit +1 at +VREF/4, residue 100 mV above its preset), ends 0.08 mV
off: its coarse phase lasts 0.03 ns and its fine phase 1.4 ns, so DET was still high when the
bench started the ramp, E1 ended at once and E2 found the crossing from above. That path has
another overshoot, so that slot alone carries the whole deviation.

### Cause and what is not yet done

The bench starts the ramp 2 ns after the boost at every corner. At ss, 105 C and 1.14 V the
comparator has not recovered from the wrong-way step by then. The switch driver leaves 2.49 ns
there (doc/notes/preset-order.md), and in the whole converter at the same corner the conversions
from +0.127 V and exactly +0.125 V meet the residue row (0.387 mV, design run of the residue bench
with those two inputs, extracted core), their first transfers ending 4.80 and 4.86 mV from ideal,
in line with the others. So the converter works there, but its margin for comparator recovery at
this corner is about 0.5 ns, and the core bench shows what happens without it.

The mend is still open: a faster recovery of the comparator from the wrong-way step when hot at
low supply, or a ramp start that leaves more time at that corner, checked with the core bench at
every crossing. The case is listed in signoff/pending.

### With the eight-slot core bench

`make crossings` at commit a3ee2eb (defined start state, one held-level definition, the core bench
with eight slots, extracted core) gives core_residue of 0.21 to 0.32 mV at three crossings and
0.987 mV at ss, 105 C, 1.14 V. There the wrong-way slot (slot 4) now ends 4.77 mV from its ideal,
in line with the inner slots (4.24 to 4.77 mV), and the first transfers at the ends of the range
set the miss: 5.90 mV at -0.49 V with digit -1 (slot 0) against 3.92 mV at +0.49 V with digit +1
(slot 2), X ending 1.77 and 2.77 mV off. The whole converter at the same corner meets the residue
row (0.310 mV from -0.13 and +0.127 V). The cause of the end slots' spread was not run down. The
review of the drawn converter traces the slow part at this corner to X settling through the boost
switches before a fixed-delay ramp start, and the repair (boost switches sized to settle X, START
armed by the comparator with a late fallback) is not made yet, so the case stays in
signoff/pending.

## Residue at ss, -40 C with low passives

With a second conversion from +0.127 V in the crossing runs (`make crossings`, commit d5a270a),
the residue of the whole converter at ss, -40 C, 1.14 V with bcs resistors and capacitors is
0.541 mV against 0.5. Every later transfer of both conversions lies within 0.45 mV of the others
(-0.93 to -1.76 mV), but the first transfer ends -3.20 mV from ideal from -0.13 V and -2.12 mV
from +0.127 V, so the first-transfer group alone spans 1.08 mV. The same sign dependence of the
first transfer showed at the slow corner before the comparator's shift was retrimmed, and the
sign-off's slow corner now passes with five inputs (0.364 mV). The first transfer differs from the
later ones in that its charge comes from the input sampled in S through the bootstrapped input
switches and the X reset, so the sampling of the input is the first place to look; it was not
run down. The case is listed in signoff/pending.

## Rerun after the sub-ADC clock change

`make crossings` at commit 93fe451 (the sub-ADC clocks behind the sampling switches,
doc/notes/sampling-order.md; extracted core, rest schematic) gives the residue at ss, -40 C with
low passives as 0.412 mV from the same two conversions (-0.13 V and +0.127 V), inside the 0.5 mV
limit: the sub-ADC's kickback during sampling, which the clock change removed, was the cause of the
first transfer's sign dependence there. That case is met and leaves signoff/pending. The residue
at ss, 105 C, 1.14 V is 0.452 mV, the largest of the four crossings (doc/crossings.md).

The core bench does not contain the switch driver, so its miss at ss, 105 C, 1.14 V is unchanged:
2.64 mV, as before. That case stays in signoff/pending.

## After the ramp-start repair

The core bench now starts its ramp from cells/rampstart.spice, armed after the boost and fired
only by DET reading X below its crossing, with the boost switches three times wider and a ninth
slot whose residue lies below its preset (doc/notes/core-ramp-start.md). At ss, 105 C, 1.14 V
(signoff sim with design/core_crossings.toml, commit ae66009, extracted core) core_residue is
1.000 mV, against 0.987 mV at commit cf99413 with the fixed start, so the case stays in
signoff/pending. X is within 0.05 mV of its final level at START there (3.8 ns after the boost),
and every slot starts normally except the ninth, which steps its boost down as it should.

The miss is therefore not X settling at the ramp start. The first-transfer errors fall along the
residue, from 4.12 mV at -0.48 V (slot 0, digit -1) through 2.67 mV at 0 V to 2.12 mV at +0.48 V
(slot 2, digit +1), and the MDAC B slots follow (3.13 and 1.87 mV). Moving the start from 2 ns to
3.8 ns after the boost lowered every slot by about 0.8 mV, and the wider switches by about 1 mV
more, but the spread between the ends stayed at 2.0 mV in each of the three runs. The fine phase
is longer where the error is larger (7.2 ns in slot 0 against 5.1 ns in slot 2). The same bench at
ss, 105 C with a 1.2 V supply (a design run with that corner added to a copy of
design/core_crossings.toml) gives 0.554 mV, the ends at 2.90 and 1.83 mV, so about half of the
spread goes with the supply. That points at headroom in the ramp or the comparator at the ends of
the output range when hot at low supply. Both are drawn cells and were not changed here, and the
cause was not run down further.

## Cause: the fine PMOS source leaves saturation at the top of OUTN

Design runs of the deck that signoff sim wrote for the core bench at ss, 105 C, 1.14 V (commit
09f5330, extracted core, first three slots, with the currents, drain-source and saturation
voltages of the fine source and sink saved) show where the first-transfer spread comes from. At
the end of E2, 0.3 ns before E2 falls:

| | slot 0, residue -0.48 V | slot 2, residue +0.48 V |
|---|---|---|
| OUTP, OUTN | 0.411 V, 0.881 V | 0.835 V, 0.355 V |
| fine PMOS source into OUTN (XSP2) | 10.98 uA | 12.98 uA |
| its mirror device XMP2, VSD against saturation VSD | 0.196 V, 0.295 V | 0.282 V, 0.297 V |
| its cascode XCP2, VSD against saturation VSD | 0.051 V, 0.248 V | 0.257 V, 0.200 V |
| fine NMOS sink out of OUTP (XSN2) | 12.32 uA | 12.79 uA |
| its cascode XCN2, VDS against saturation VDS | 0.129 V, 0.181 V | 0.269 V, 0.175 V |
| slope of X | -9.48 mV/ns | -10.45 mV/ns |
| X when DET falls | 3.75 mV | 2.95 mV |

The PMOS cascode of the fine source is deep in triode in slot 0, so its source node follows OUTN
up, the mirror device loses VSD and charging those two nodes takes another 0.6 uA. The sink
loses 4 %. X then ramps 9 % slower in the last nanosecond of E2. The comparator's delay barely changes
with the slope, so its overshoot falls with it: `design/cmp_bench.py` (ramp delay, E2 on, extracted
comparator of the same run, 12.9 uA unit bias, at ss, 105 C, 1.14 V added to its corners) gives
1.092 ns and 10.38 mV at 9.5 mV/ns, and 1.077 ns and 11.31 mV at 10.5 mV/ns, so 0.94 mV of X
for each mV/ns. The 0.97 mV/ns between the slots accounts for the 0.8 mV by which X ends higher
in slot 0, about 1.9 mV at OUT, which is the 1.87 mV between the two slots' errors. The trip point
in E2 moves by 0.01 mV between X common modes of 0.348 and 0.370 V, so the comparator's
headroom plays no part.

The bias cell set the mirror devices' VSD with a triode PMOS (XP4, 0.5 um by 1 um) meant to give
about 0.18 V. Hot, its resistance rises, and at ss, 105 C it gave 0.277 V, which leaves the
cascode too little of the 0.26 V above OUTN = 0.88 V. A DC sweep of the fine source against OUTN
(built like the fine copy in design/ramp_headroom.sp, schematic, with this corner's models) gives 12.95 uA at
0.36 V, 5.8 % less at 0.84 V and 9.9 % less at 0.88 V, against 4.5 % less at 0.88 V with a 1.2 V
supply and 1.1 % at tt.

The core bench makes the top of OUTN higher than the converter does. Its preset lasts 1.3 ns
where the switch driver's lasts about 3 ns, and at this corner the preset pulls OUTP down with a
time constant of about 0.7 ns after the -1 digit's DAC step, so OUTP is still 47 mV above VREFN
when the boost comes. The common mode of OUT ends at 0.647 V in slot 0 against 0.596 V in slot
2, and OUTN climbs to 0.88 V instead of about 0.84 V. The same deck with tbst at 6.0 ns (a 3 ns
preset) gave 3.68 mV in slot 0 against 4.16 mV, still 0.705 mV over the first three slots. The
bench was not changed.

## Fix

The PMOS cascodes need room above OUTN near 0.85 V at 1.14 V, so the mirror devices now run at
a VSD near 0.1 V. XP4 in cells/bias.spice is 2 um wide in place of 0.5 um, and the mirror devices
of the ramp (XMP1 and XMP2 in cells/ramp.spice, with the dummies DUMF in layout/core.py) are 1.3
times wider, 5.2 um a finger, to give back the current that the lower VSD costs. The PMOS
current stays within 9 % of its old value and within 7 % of the NMOS sink at every corner, and
the drawn ramp keeps its rows and unit order. The NMOS side is unchanged: lowering its VDS in the same way
(XN5 wider) made the sink less flat at tt and fast and the result at this corner worse.

Fine source current (DC sweep as above, schematic):

| corner | at OUTN 0.6 V before | now | loss at 0.88 V before | now |
|---|---|---|---|---|
| tt | 9.72 uA | 9.22 uA | 1.1 % | 2.1 % |
| slow | 7.27 uA | 7.10 uA | 1.0 % | 2.3 % |
| fast | 14.25 uA | 13.12 uA | 1.7 % | 2.0 % |
| ss, 105 C, 1.14 V | 12.93 uA | 11.82 uA | 9.9 % | 5.0 % |
| ff, 105 C, 1.14 V | 11.55 uA | 10.65 uA | 7.0 % | 4.2 % |

Other levers tried at ss, 105 C, 1.14 V, as design runs of the same deck with all nine slots
(the ramp's sizes edited in its extracted netlist, the bias in the deck):

| change | core_residue |
|---|---|
| none | 0.937 mV |
| PMOS cascodes four times wider | 1.287 mV |
| PMOS and NMOS cascodes four times wider | 1.402 mV |
| XP4 1 um | 0.647 mV |
| XP4 1.5 um, PMOS current 15 % lower than the sink's | 0.449 mV |
| XP4 1.5 um, XN5 1 um | 0.519 mV |
| XP4 2 um, mirror devices 5.2 um, cascodes and their replica XP5 twice as wide | 0.544 mV |
| XP4 2 um, mirror devices 5.2 um (the fix) | 0.468 mV |

Wider cascodes alone made it worse: at the same replica XP5 their lower VSG pulled the mirror
devices' drains down, and in slot 0 they still reached triode with more capacitance to charge.

## Results

Core bench (signoff sim, extracted core, ramp and bias of commit 0f5de75):

| corner | core_residue before | now |
|---|---|---|
| ss, 105 C, 1.14 V | 0.937 mV (commit 09f5330) | 0.468 mV |
| tt | 0.246 mV (commit ae66009) | 0.267 mV |
| slow | 0.234 mV (commit ae66009) | 0.294 mV |
| fast | 0.325 mV (commit ae66009) | 0.330 mV |
| ff, 105 C, 1.14 V | 0.387 mV (commit 09f5330) | 0.382 mV |
| ss, -40 C, low passives | 0.352 mV (commit 09f5330) | 0.350 mV |
| ff, 105 C, high passives | 0.215 mV (commit 09f5330) | 0.201 mV |

The figures at commit 09f5330 come from the same signoff sim on an exported copy of that commit.
At ss, 105 C, 1.14 V the first transfers now end 3.23 to 4.16 mV
from their ideal, 4.16 mV at -0.48 V and 3.23 mV at +0.48 V (0.94 mV apart, against 1.87 mV
before), and the first-transfer constant is 3.69 mV against 3.22 mV. The case leaves
signoff/pending and stays in design/core_crossings.toml. Its margin is small (0.03 mV). Part of
what is left comes from the bench's short preset described above, which moved slot 0 by 0.48 mV
before the fix.

The transfer bench at slow (signoff sim with signoff/adc.toml, commit b55fb4d, extracted core,
other blocks schematic) gives transfer_spare 18.38 ns, transfer_spare_long 10.66 ns and x_floor
0.107 V, against 18.47 ns, 10.81 ns and 0.117 V at commit ae66009. DRC and LVS of the redrawn ramp
pass (signoff run of signoff/core.toml with only those checks).

The bias start-up at slow (signoff sim with signoff/adc.toml, commit b55fb4d, schematic) settles
in 1.338 us against 1.32 us before. The bias cell's own branch currents are unchanged, because
XP4 only sets the level of PC, and the ramp's PMOS sources draw at most 9 % less, so the power at
tt can only fall by about 5 uW. The dc bench was not rerun.

### With every repair merged

`make crossings` at commit a222e3c (the protected bootstrapped switch, the sampling release, the
armed ramp start, the bias and ramp of this section and the held level read at a gate-source
voltage of 0; extracted core, rest schematic) gives core_residue of 0.435, 0.505, 0.419 and 0.226
mV at ff/105 C/1.14 V, ss/105 C/1.14 V, ss/-40 C with low passives and ff/105 C with high passives.
The case at ss, 105 C, 1.14 V misses again, by 5 uV, and goes back to signoff/pending. The whole
converter meets its rows at all four crossings (residue 0.108 to 0.300 mV from two conversions a
corner, sampling_order 71.6 to 127.6 ps, start-up 1.19 to 1.33 us).

One variant was run on the same commit: the core bench's preset made as long as the switch
driver's (3.1 ns from 4.0 ns after the edge, boost at 7.1 ns, against 1.3 ns from 3.0 ns). It
gave 0.411 mV at ss, 105 C, 1.14 V, but core_residue rose to 0.338, 0.327 and 0.388 mV at tt,
slow and fast, and model_agreement moved to 0.663, 0.258 and 0.937 LSB (from 0.535, 0.318 and
0.804 LSB), so it was not taken. The first-transfer constant at the hot crossings is 3.6 to 4.2 mV
in the whole converter, still above the plan's 3 mV; no row of the specification reads it.

### The core bench's preset as long as the switch driver's

The variant above is now the bench: its preset runs 3.1 ns from 4.0 ns after the edge and the boost
follows at 7.1 ns, as the switch driver makes them at tt (4.8 to 7.9 ns and 8.9 ns), where it had run
1.3 ns. The shorter preset left OUTP about 47 mV above VREFN at ss, 105 C, 1.14 V, which pushed
OUTN higher than the converter ever takes it and the fine source's cascode out of saturation, so
the bench had a harsher case there than the chip. It was first left out because the sign-off rows
and the agreement read worse with it, which is no reason to keep a bench that drives the core
differently from the converter. With it the case at ss, 105 C, 1.14 V is met (0.411 mV, design run
at commit a222e3c with only this change) and leaves signoff/pending; the figures at the sign-off
corners are those of the README's latest run.

`make crossings-table` at commit a5a5641 rebuilt doc/crossings.md: its whole-converter figures are
those of `make crossings` at commit a222e3c (the converter's circuits and benches did not change
between the two), and its core figures come from `signoff sim design/core_crossings.toml core` at
a5a5641 with the longer preset: 0.212 to 0.411 mV at the four crossings, all met.
