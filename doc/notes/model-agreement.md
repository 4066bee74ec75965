# Model against transistors, one transfer at a time

The agreement bench (`python3 benches/modelrun.py agreement`, row model_agreement) converts two
inputs on the whole converter, +0.481 V and -0.481 V, and feeds the model every transfer's held
level, frozen digit and pin reference. The model's parameters come from the core bench's first
three slots at the same corner (offset and gain of the first transfer, X error for the later
ones) and the kit capacitors as drawn. Between them the two conversions reach residues from
-0.46 to +0.46 V with every digit in both MDACs, which one conversion cannot do: a residue above
+0.25 V needs an input above +0.375 V, and one below -0.25 V an input below -0.375 V.

## Records

All runs are design runs with `signoff sim signoff/adc.toml agreement`, extracted core, every
other block schematic.

| attempt | change | tt | slow | fast |
|---|---|---|---|---|
| 0 | first inputs +0.127 V and -0.31 V (residues within 0.29 V only) | 0.27 LSB | | |
| 1 | inputs +-0.481 V, converter as in run [D] | 0.68 LSB | 0.52 LSB | 0.46 LSB |
| 2 | core bench driving its X link and OUT link as the converter does | core slots moved by 0.02 mV at most, so no change | | |
| 3 | sub-ADC clocks fired 0.6 ns later (doc/notes/sampling-order.md), kept | 0.43 LSB | 0.524 LSB | 0.43 LSB |
| 4 | as 3, with OUT links and input switches opened 0.25 ns after the top plates | 0.69 LSB | 0.34 LSB | |
| 5 | as 4, with the sub-ADC clocks four slow inverters late | 0.68 LSB | 0.47 LSB | 0.45 LSB |
| 6 | circuit of 3; one held level (doc/notes/held-level.md), each transfer's pin reference, LSB of 0.977 mV, first-transfer fit from both ends, MDAC B's constant from its own core-bench transfers | 0.5285 LSB | 0.2657 LSB | 0.8091 LSB |
| 7 | as 6, with the defined start state (reset from power-up, S at the first edge, C3's top plates held at VREFN in reset; doc/notes/start-state.md) | 0.529 LSB | 0.328 LSB | 0.795 LSB |
| 8 | as 7, with the sampling release (doc/notes/sampling-order.md) in the converter and in the core bench, and C1's top-plate switch off in S | 0.5405 LSB | 0.2768 LSB | 0.8044 LSB |
| 9 | as 8, each node read once the gate of its last switch has fallen to the node (doc/notes/held-level.md) | 0.5348 LSB | 0.3182 LSB | 0.8044 LSB |

Attempt 0 is kept as a record only: its inputs never left the inner half of the residue range,
where the misses below do not show.

The best worst case is attempt 3, 0.524 LSB at slow, from the first transfer of -0.481 V
(transistors -0.46199 V, model -0.46148 V). Attempts 4 and 5 mend slow and spoil tt.

## Attempt 6: one held level

Attempt 6 (design runs at commit a79af55 for tt, 2dc2400 for slow and e4f6b26 for fast, which
differ only in how a fine phase that missed its crossing is read and in the core bench's
operating-point iteration limit) changes no circuit. Both benches read the
held level as the charge at X over C + CF (doc/notes/held-level.md), the model takes each
transfer's own pin reference and the LSB of 2 VREF / 1024, its first-transfer offset and gain come
from core-bench slots at both ends of the range with digits of both signs (-0.49 V with -1,
+0.49 V with +1), and its later-transfer constant from two MDAC B transfers in the core bench
(residues of -0.46 and +0.46 V). The first transfer of -0.481 V, the worst case before, now
differs by -0.03 LSB at tt and -0.14 LSB at slow.

At tt and fast the row still misses, at 0.5285 and 0.8091 LSB, and every later transfer of both
conversions sits on the same side (model below transistors by 0.19 to 0.53 LSB at tt and 0.32 to
0.81 LSB at fast), so the later-transfer constant is wrong, not the held level. The core bench
gives MDAC B -0.41 mV at tt (-0.19 and -0.64 mV at the two ends) and 1.50 mV at fast, while the
converter's later transfers need -0.23 to +0.10 mV at tt and about 2.1 mV at fast, close to the
first transfer's own constant (0.03 and 2.01 mV). Releasing C1's DAC at the same edge as its X link
in the core bench was tried in one design run at tt and kicked X by 8 mV, which is worse. Reading X on the waveforms
gives the cause. In the converter (waves.txt of both agreement points) X stays within 0.05 mV of
the level at which the transfer ended until 0.3 ns after the next edge, past the instant at which
the old X link opens, so the held level carries almost no X-parasitic term. In the core bench the
old link's gate falls in 100 ps from an ideal source through 200 ohm, and its edge kicks X by
-2.3 mV (the +0.46 V transfer) before the switch is off, while C1's DAC level still holds one side
of the switch. The held level subtracts that move with the Cx of the fine phase (151 fF a side),
and an X node whose capacitance at the link edge is lower than in the fine phase (the comparator
runs without E2 there) leaves the difference in MDAC B's constant, about 0.2 mV of held level for
a 100 fF error. The next step is to drive the core bench's X links with the switch driver's own
edge (or measure Cx at the link edge), then rerun the three corners.

## Attempt 7: the defined start state

Attempt 7 (agreement design runs at tt, slow and fast on commit 26ca05b, extracted core, other
blocks schematic) adds the converter's defined start state to attempt 6. A first run without the
hold of C3's top plates in reset gave 1.89, 0.46 and 1.39 LSB, from the first transfer of +-0.481 V
(the leak described in doc/notes/start-state.md). With the hold, the first transfers differ by
+0.12 and -0.08 LSB at tt and +0.23 and -0.23 LSB at fast, and the row reads 0.529, 0.328 and
0.795 LSB. The later transfers sit low as in attempt 6 and set every worst case: the cause is the
core bench's MDAC B constant read across its ideal X-link edge, unchanged by the start state. The
row stays open until the core bench drives its sampling and X-link switches through the
converter's own release logic, which is part of the sampling-order repair.

## Attempt 8: the sampling release

Attempt 8 (agreement design runs at tt, slow and fast on commit bda9b5b, extracted core, other
blocks schematic) adds the release cell of doc/notes/sampling-order.md. The converter opens its
input switches, OUT links and sub-ADC clocks from the sampling switches' gates and keeps C1's
top-plate switch off in S. The core bench drives its input switches, OUT links and sub-ADC A clock
through the same cell from its ideal X reset and top-plate sources, and keeps C1's top-plate
switch off in its first-transfer slots. The row reads 0.5405, 0.2768 and 0.8044 LSB.

| corner | T1 of +0.481 V | T1 of -0.481 V | later transfers | core bench MDAC B constant (attempt 7) |
|---|---|---|---|---|
| tt | +0.220 LSB | -0.055 LSB | -0.129 to -0.541 LSB | -0.397 mV (-0.414 mV) |
| slow | +0.076 LSB | +0.122 LSB | -0.277 to +0.241 LSB | -0.216 mV (-0.320 mV) |
| fast | +0.243 LSB | -0.116 LSB | -0.337 to -0.804 LSB | 1.506 mV (1.498 mV) |

The first transfers stay within 0.25 LSB at every corner, and the later transfers at tt and fast
still sit low together, so the MDAC B constant is still wrong. Its cause was measured on the core
bench's waveforms (a design run of the core bench's deck at commit 927cc1e with its first four
slots at tt, X written out): X moves by under 0.07 mV in the 20 ns before an MDAC B edge, and as C1's X link and C3's top-plate
switch open together it steps by -3.9 mV differential in the +0.46 V slot (+1.5 mV in the
-0.46 V slot) while its common mode falls by 50 mV. The held level is read as the X link's gate
passes VREFN + 0.1 V, in the middle of that step. The release cell does not drive either edge,
because the top-plate switch stays an ideal source and the X links are not part of the sampling
order, so attempt 8 leaves the step as it was.

The converter's X steps too. The transfer bench's waveforms at tt (commit bda9b5b, which end
0.5 ns after the T1 to T2 edge) show X within 0.02 mV of its level until 0.3 ns after that edge
and then 2.5 mV lower at 0.5 ns and still falling for +0.495 V (0.6 to 1.2 mV lower for +-0.127 V
and +0.123 V). Attempt 6 read X only up to 0.3 ns after the edge, before the converter's switches
move, which is why it found no step there. Both benches therefore read the held level inside a
step, at an instant that depends on how the X link's gate falls against the step, and the MDAC B
constant carries the difference.

One variant was run on the same deck: both X links driven by a copy of the switch driver's final
X-link stage (two 1.5 um NMOS in series, two 2 um PMOS in series) from an inverted ideal level.
MDAC B's constant moved from -0.397 to -0.379 mV and the +0.46 V slot from -0.62 to -0.71 mV, so
the edge shape alone does not set the constant. The next step is a read instant outside the
step in both benches, for instance CF and X read once the old X link's gate has fallen to X
itself (VGS at 0), when the X node holds its charge until the new link closes.

## Attempt 9: reads at a gate-source voltage of 0

Attempt 9 (agreement design runs at tt, slow and fast on commit e8134f6, extracted core, other
blocks schematic) changes no circuit. Both benches read each node once the gate of its last switch
has fallen to the node itself (doc/notes/held-level.md), so the old X link's channel charge is part
of the held level. In the converter this moves the X read to 0.455 to 0.460 ns after the edge at
tt, inside the step of attempt 8, and the new link starts to close 0.43 ns later. In the core
bench the reads move by a few picoseconds, to 0.077 ns, because its gates fall from ideal sources
in 100 ps. The row reads 0.5348, 0.3182 and 0.8044 LSB.

| corner | T1 of +0.481 V | T1 of -0.481 V | later transfers | worst | core bench MDAC B constant (attempt 8) |
|---|---|---|---|---|---|
| tt | +0.221 LSB | -0.057 LSB | -0.120 to -0.535 LSB | T5 of +0.481 V | -0.429 mV (-0.397 mV) |
| slow | +0.094 LSB | +0.089 LSB | -0.318 to +0.251 LSB | T3 of -0.481 V | -0.262 mV (-0.216 mV) |
| fast | +0.243 LSB | -0.116 LSB | -0.345 to -0.804 LSB | T9 of +0.481 V | 1.471 mV (1.506 mV) |

The later transfers at tt and fast still sit low together. Waveforms of the same runs show why the
read instant alone does not settle the constant.

X does not hold still between the read and the new link. In the converter (T2 of +0.481 V at tt)
X and OUT stay within 0.01 mV of their levels until 0.30 ns after the edge and then fall
together, X by 2.43 mV and OUT by 2.71 mV by 0.50 ns. X is read at -1.85 mV and is at -2.60 mV 0.1 ns later. In the core bench (a design run of
its deck at commit e8134f6 with the first four slots at tt, X and OUT written out) X is at -2.96 mV
at the read in the +0.46 V slot, at -3.93 mV 70 ps later with OUT 1.15 mV lower, and back at
-2.46 mV by 0.30 ns with OUT 1.50 mV higher. With its charge kept, X follows OUT by
CF/(CF + Cx). The first 70 ps after the read give Cx of 97 fF (+0.46 V slot) and 103 fF (-0.46 V
slot), while later parts of the window give X moving as far as OUT or the other way, so something
besides OUT moves X there. It was not identified. The comparator's input is the only other device
on X whose state can change in that window.

The held level removes Cx vX with the fine phase's Cx (151 fF at tt), which includes C3's top-plate
parasitics and the comparator with E2 on, while the X node at the read has about 100 fF. X at the
read lies between -1.85 and +0.44 mV in the converter's later transfers and at -2.96 and +0.41 mV
in the core bench's MDAC B slots. Taking 100 fF in both benches would move the MDAC B constant to
-0.30 mV and the converter's later transfers at tt to -0.18 to -0.52 LSB (worked out from the
waveforms and logs of these runs, not run), so the Cx term alone does not close the row.

The converter's later transfers at tt need constants of -0.31 to +0.09 mV (the model's -0.429 mV
less each transfer's difference), a spread of 0.40 mV among themselves. A constant taken from two
core-bench transfers can therefore meet the row at tt only if it lands near the middle of that
spread, about -0.11 mV. The next step is to find what moves X between the read and the new link
in both benches, with the release of the OUT links and the sub-ADC clock (through OUT) and the
comparator's input as the candidates, and to take the Cx of the held level in the state of the X node at the read rather
than from the fine phase.

## What limits it

In every attempt the largest difference is the first transfer of an input near full scale. The
converter's first transfer carries an error that is odd in the input (about +-0.35 mV at +-0.48 V
before the fix), which the core bench does not show, because its switches are driven from ideal
sources with their own timing. The model takes its first-transfer gain from the core bench, so
it cannot predict that error, and the row depends on the converter's sampling being clean at
every corner. That error moves with the order in which OUT is released, the top plate and X reset
turn off and the sub-ADC kicks back, and the three variants show that order moving between tt and
slow in opposite directions. A sampling sequence that holds at both (for instance edges taken
from separate taps of the driver's chain rather than from inverter delays) is the next step; it
changes the switch driver again and needs every whole-converter row rerun.

## Paths not taken

Run [F] of the README (commit 015f896) repeats attempt 3: 0.430, 0.524 and 0.433 LSB. Two paths
remain, neither run. Taking the switch driver's sampling edges from separate taps of its chain
changes the driver again, so every whole-converter row (about 200 CPU-minutes) is rerun for each
variant, and the three variants above show the order moving in opposite directions between tt and
slow. Giving the model a first-transfer sampling term needs a short bench of the real sampling
path (bootstrapped switch, switch driver, MDAC and sub-ADC) in every one of the model bench's 30
samples and again for its planted fault, on a sign-off that already runs above its CPU budget.

## Run [J]

The sign-off run [J] of the README (commit a222e3c: attempt 9's read instants with the protected
bootstrapped switch, the armed ramp start and the bias and ramp headroom repair merged; extracted
core, other blocks schematic) gives 0.643, 0.184 and 0.878 LSB at tt, slow and fast. The row stays
in signoff/pending.

Run [K] (commit a5a5641, eight cores), whose only change against [J] is the core bench's preset and
boost moved to the switch driver's times (doc/notes/crossing-misses.md), gives 0.663, 0.258 and
0.937 LSB. The longer preset moves the MDAC B constant further from what the converter's later
transfers need; the bench now drives the core as the converter does, so the gap is the model's or
the converter's to close, not the bench's.
