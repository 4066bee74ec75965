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
