# Held level

Every bench that compares a residue with its ideal needs the level that went into the transfer.
The converter bench (benches/adc_tb.sp, which the dc, residue and agreement benches run), the core
bench (benches/core.sp) and the model's agreement bench now read it the same way: the charge at X
over C + CF, where C is the transferring capacitor and CF the feedback capacitor.

## Derivation

Once X floats, the charge on the X node is kept until the transfer ends. With vC and vF the
voltages across C and CF (bottom plate or OUT minus top plate), vX the X level and Cx the X
parasitics (comparator input, wires, off switches), all differential,

    Q = -(C vC + CF vF) + Cx vX

At the end of the transfer the bottom plate sits at the DAC level and X is back at vX', so

    CF (OUT' - vX') = C vC + CF vF - Cx vX - C VDAC + (C + Cx) vX'
    OUT' = (1 + C/CF) h - (C/CF) VDAC + (1 + (C + Cx)/CF) vX'
    h = (C vC + CF vF - Cx vX) / (C + CF)

The last term of OUT' is the same in every transfer of a kind, because X ends where the comparator
trips, and the model carries it as the three offsets (first transfer, MDAC A, MDAC B). With C = CF
the ideal is the familiar 2 h - D VREF. Each side is taken with its own kit capacitors as drawn in
the run (`@c.xadc.xmda.xcp.c1[capacitance]` and so on), so a mismatch sample reads its own
charge.

Cx is measured in the transfer's own fine phase. There X, with C and CF on it, moves by
CF/(C + CF + Cx) of OUT, so two readings 2 ns and 0.3 ns before E2 ends give
Cx = CF dOUT/dX - C - CF. At tt this is 151 fF a side in every transfer of both agreement
conversions (151.5 to 151.8 fF), 0.30 CF, against the 126 fF that the model's noise gain takes
from the comparator's .noise deck and the wire loads.

## Read instants

Each node is read once it is isolated and its charge no longer changes, which is when the gate of
the last switch on it has fallen to the node's own level on both sides. The switch's VGS is then 0
and its channel charge has left, so whatever share of that charge the node took is counted as part
of the level that the transfer moves. The node keeps its charge until the next switch on it starts
to conduct.

| transfer | capacitors | read at |
|---|---|---|
| T1, after S | C1 and CF, both on X | the X reset's gate at X on both sides (and TRA's at C1's top plates, were TRA on in S) |
| T2 to T9 | the sampling capacitor (C3 in even phases, C1 in odd ones) | its top-plate switch's gate at the top plate on both sides |
| T2 to T9 | CF and the X parasitics | the old X link's gate at X on both sides |

The new X link counts as closing when its gate has risen to X on either side, and the old link
must be off before that. After the read the gate still falls from X to ground, which couples into X
through the overlap capacitance. Both sides see the same edge, so the differential level moves only
by the mismatch of the two overlaps.

The bench reports no held level when the old link is not off before the new one starts to close,
when a gate does not reach its node within 2 ns of the edge, or when the fine phase gives no Cx, so
the runner fails. Each measure starts from an impossible value, because a failed measure keeps its
old one. Both benches print the read instants beside the held level (`read instants of T2:
capacitor 0.5288 ns, X 0.455 ns, next X link 0.9005 ns from the edge` in the converter).

At tt the converter reads CF and X 0.455 to 0.460 ns after the edge, the sampling capacitor 0.529
(C3) and 0.547 ns (C1) after it, and the new X link starts to close 0.888 to 0.901 ns after it, so
the window is 0.43 ns wide (agreement design run at tt, commit e8134f6, extracted core). The core
bench, whose X links and top-plate switches are ideal sources through 200 ohm, reads CF and X
0.077 ns after the edge, C3 0.078 ns after it, C1 and CF after S 0.273 ns after it, and closes C3's
X link 0.331 ns after it (core design run at tt, same commit).

The rows that use the held level moved little with these reads. core_residue (`signoff sim
signoff/core.toml core`, extracted core, commit e8134f6) reads 0.253, 0.288 and 0.335 mV at tt,
slow and fast, against 0.220, 0.264 and 0.324 mV with the earlier reads (doc/notes/sampling-order.md,
core bench at commits 927cc1e and 23b804d), and the dc bench's residue row
(`signoff sim signoff/adc.toml dc --corner fast`, same commit, extracted core, other blocks
schematic) reads 0.358 mV at fast, against 0.4695 mV in run [H] of the README.

The result names are unchanged: `held{k}`, `vout{k}`, `vref{k}`, `fh{k}` and `fl{k}` for T1 to T9,
and `cx{k}` in farad is new.

## What it changed

Before, the converter bench read the sampling capacitor's voltage alone (C1 for T1) and the core
bench read OUT 0.2 ns after the edge, before any switch had opened. C1 and CF hold levels 0.3 to
0.4 mV apart near full scale, odd in the input, so neither matched the charge that the transfer
moves. With the new definition (agreement design runs, commits a79af55 and 2dc2400) the first
transfer of -0.481 V differs from the model by -0.03 LSB at tt and -0.14 LSB at slow, where it was
the worst case at -0.52 LSB. The row's figures are in doc/notes/model-agreement.md (attempt 6).

The core bench had to follow the converter more closely before the MDAC B slots gave a usable
constant. Three things each moved X between the end of one transfer and the next X link change,
and with it the share of the X node's charge that the plain charge mean of C and CF misses: the
boost plates stepping back at the slot start (up to 0.3 V at X, now stepped during the next
preset as the switch driver does), C1's DAC switch opening while C1 was still on X (50 mV at X,
now released 0.3 ns after C1's X link opens), and C1 left floating while C3 transferred (OUT then
carried half its load, the ramp ran twice as fast and the fine phase ended 9 mV low, so C1 now
samples OUT in MDAC B slots).

The core bench now has eight slots: a first transfer and an MDAC B transfer at each end of the
range, then the four inner first transfers of before. Its first four serve the model (a first
transfer of each digit sign spanning -0.48 to +0.48 V of residue, and MDAC B at -0.46 and
+0.46 V), and core_residue removes one constant from the first transfers and one from MDAC B's.
Design runs of `signoff sim signoff/core.toml core` at commit e4f6b26 (extracted core) give:

| corner | core_residue | offset, first transfers | offset, MDAC B | CPU |
|---|---|---|---|---|
| tt | 0.226 mV | 0.121 mV | -0.414 mV | 88 s |
| slow | 0.257 mV | 0.024 mV | -0.320 mV | 89 s |
| fast | 0.344 mV | 2.101 mV | 1.498 mV | 91 s |

The planted fault tests/faults/ramp-fine-dump-phase.patch, applied to a copy with its layout
rebuilt, gives 57.6 mV at tt with the core bench of commit 2dc2400, so the row still catches it.
The model bench's block runs for one sample (cpu_blocks_s, `signoff sim signoff/adc.toml model
--corner tt --samples 0`) went from 38.6 s with three slots (commit 2f73226) to 47.0 s with four
(commit e4f6b26); the added slot and the 12 ns that an MDAC B slot spends before its edge make up
the difference.

Over the 30 mismatch samples at tt (`signoff sim signoff/adc.toml model --corner tt`, commit
f5d892a, two samples side by side) the blocks took 52.1 s a sample on average, 26.4 CPU-minutes in
all, and model_sndr read 59.135 to 59.498 dB, against 59.08 to 59.44 dB in run [F] of the README.

The MDAC B slots needed 2000 operating-point iterations (itl1) before ngspice found the core
bench's operating point at every corner; with 500 the fast corner fell back on a transient one.
The model runner now fails a deck whose log shows that fallback.
