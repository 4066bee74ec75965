# Sampling order

One switch sets each sampling instant: the X reset (XRST) in S, and the top-plate switch of the
sampling capacitor in transfers (TRA for C1 at the end of an even phase, TRB for C3 at the end of
an odd one). The input switches, the OUT links and the sub-ADC clocks are released from that
switch's own gate through the release cell (cells/release.spice), which the switch driver and the
core bench both instantiate.

## Hazard

The driver used to open every sampling switch from one window net (W14) through separate gates
and take the sub-ADC clocks from the phase register through two slow inverters. From the rising
edge at tt and slow the X reset opened at 0.40 and 0.47 ns, C1's top plate at 0.42 and 0.49 ns,
the input switch at 0.57 and 0.71 ns, the OUT link at 0.62 and 0.78 ns and the sub-ADC clock at
1.11 and 1.26 ns. That order rested on unequal loads and inverter delays, which move with the
corner. In S two switches also clamped the sampled node: C1's X link stays closed from T9 through
S into T1, so X and C1's top plates are one node, held to VREFN by the X reset (2 um) and by C1's
top-plate switch (6 um, with about 25 um of gate on its net against the X reset's 10 um), and the
node floated only when the later of them opened, 20 ps after the X reset at tt.

## Construction

Every sampling switch is an NMOS with its source at VREFN (0.35 V). The release cell reads its
gate net with an NMOS whose source is at ground, under a weak PMOS (0.3/0.25 um against 2/0.13 um),
so the reading gate trips near the NMOS threshold. That is about VREFN below the level at which
the switch itself stops conducting. DC sweeps of one reading gate against a 2 um switch with 10 mV
across it (design/release_trip.sp run by hand with the corner header of design/kit.py, schematic):

| corner | reading gate trips at | switch conducts 1 nA at | switch conducts 100 nA at |
|---|---|---|---|
| tt | 0.46 V | 0.60 V | 0.77 V |
| slow | 0.50 V | 0.75 V | 0.87 V |
| fast | 0.40 V | 0.44 V | 0.65 V |

Nothing downstream can move while the switch still conducts, and a mismatch of a few millivolts
does not change that. The logic after the reading gates is:

| output | opens (rises) when | gates |
|---|---|---|
| INSN | the X reset has been released | reading gate on XRST, two inverters |
| SMPAN | C1's top plates and the input switches have been released | reading gate on TRA, NAND with INSN, inverter |
| SMPBN | C3's top plates have been released | reading gate on TRB, two inverters |
| CKA | ODDQ is high and SMPAN has risen | NAND, inverter |
| CKB | ODDQN and RST_N are high and SMPBN has risen | NAND3, inverter |

In transfers INSN stays high, so SMPAN follows TRA alone. CKA and CKB still reset with the phase
register at T2 of the next phase, and RST_N holds CKB low in reset as before. The cell has 34 MOS,
and the driver lost the old INSN, SMPAN and SMPBN inverters and the 14 devices of the old clock
chains and gained two on TRA.

## C1's top plate in S

TRA is now a NOR of W14, ODDQ and EVENQN, so it is high only in even phases and C1's top-plate
switch stays off in S, where C1's top plates already sit on X through C1's X link. The X reset
alone sets the instant in S. TRA is also C3's DAC window, so C3's DAC no longer moves in S, where
C3 is idle, and in reset C3's bottom plates float while its top plates stay on X through the
closed X link, held at VREFN by the X reset. Before, C3's DAC stepped to the digit that closes the
previous conversion in every S, which nothing used. TRA and XRST share the pull-up of W14 and
ODDQ and split on EVENQ.

## Edge-order bench

The bench (`signoff sim signoff/adc.toml edges`, benches/orderrun.py with benches/order.sp)
runs the switch driver with both MDACs, the shared core devices, the ladder and both sub-ADCs,
from reset at power-up through S, T1, T2 and T3, with OUT and X held loosely (5 kohm to VCOM and
20 kohm to VREFN), and measures three rising edges: S to T1, T1 to T2 (odd to even, C3 samples)
and T2 to T3 (even to odd, C1 samples). It takes about 70 to 90 s of CPU a corner. The
definitions, in benches/ordermeas.py, are:

- A sampling switch is open once its gate has fallen to the lower of its drain and source (VGS at
  0). The instant is the latest opening over the sampling switches on the sampled node that were
  on at the edge (X reset and C1's top plates in S, so a top-plate switch left on in S would count).
- A released switch (input switch, OUT link, each bootstrapped) starts to open when its gate first
  falls 50 mV below its level at the edge, and a sub-ADC clock starts when it rises 50 mV.
- Each gap takes the latest side of the earlier event and the earliest side of the later one.

A missing edge or node, a sampling switch that was off at the edge or a clock that was already
high fails the run. The row sampling_order (figure edges.gap_min_ps) needs every gap above 0 ps.

## Measured gaps

Design runs of the edges bench at commit 927cc1e (tt, slow and fast with signoff/adc.toml, the
crossed corners with design/crossings.toml, ff_hot_rc_high at d8900ce on the same circuit), every
block schematic. Gaps in ps:

| corner | S: input | S: OUT link | S: clock | odd: OUT link | odd: clock | even: OUT link | even: clock | smallest |
|---|---|---|---|---|---|---|---|---|
| tt | 291.5 | 93.2 | 374.8 | 292.0 | 368.7 | 303.4 | 365.1 | 93.2 |
| slow | 378.6 | 126.9 | 356.4 | 387.4 | 364.9 | 403.6 | 354.1 | 126.9 |
| fast | 231.8 | 72.7 | 380.5 | 230.7 | 362.7 | 240.1 | 360.0 | 72.7 |
| ff_hot_low | 278.9 | 87.1 | 432.3 | 281.3 | 417.2 | 293.4 | 413.6 | 87.1 |
| ss_hot_low | 412.4 | 130.1 | 485.3 | 416.8 | 480.5 | 432.2 | 473.9 | 130.1 |
| ss_cold_rc_low | 378.6 | 126.5 | 352.4 | 385.4 | 361.2 | 403.6 | 350.1 | 126.5 |
| ff_hot_rc_high | 231.8 | 72.9 | 382.9 | 231.0 | 366.2 | 240.5 | 362.5 | 72.9 |

From the rising edge at tt the X reset opens at 0.45 ns, the input switches start to open at
0.75 ns, C1's OUT links at 0.84 ns and sub-ADC A's clock at 1.22 ns (slow: 0.55, 0.93, 1.06 and
1.42 ns). The clocks wait for the phase register rather than for the OUT links, so their gap is
the largest one. The switch driver check (`python3 design/swdrv_check.py --corners tt,slow` at
commit 2514ed7, driver alone with its loads, schematic) finds every output at its level in every
phase and the sub-ADC clocks crossing VDD/2 at 1.23 to 1.26 ns (tt) and 1.43 to 1.46 ns (slow),
about 0.15 ns later than before, with the DAC step still 2 ns after them.

## Effect on the other rows

Design runs at commit bda9b5b (the core bench at 927cc1e and, for slow and fast, at 23b804d),
extracted core, other blocks schematic, against run [H] of the README:

| row | corner | before [H] | with the release |
|---|---|---|---|
| transfer_spare | tt / slow | 21.31 / 19.70 ns | 21.30 / 19.42 ns |
| transfer_spare_long | tt / slow | 16.19 / 12.34 ns | 16.18 / 12.37 ns |
| x_floor | tt / slow | 0.115 / 0.118 V | 0.119 / 0.108 V |
| core_residue | tt / slow / fast | 0.223 / 0.257 / 0.344 mV | 0.220 / 0.264 / 0.324 mV |
| residue (dc bench) | tt | 0.2245 mV | 0.2223 mV |
| dc_error | tt | 0.304 LSB | 0.304 LSB |
| power | tt | 0.595 mW | 0.597 mW |
| model_agreement | tt / slow / fast | 0.529 / 0.328 / 0.795 LSB | 0.5405 / 0.2768 / 0.8044 LSB |

The agreement row stays open for the reason given in attempt 8 of doc/notes/model-agreement.md.
Not run for this change: the transfer, dc and agreement benches at the crossed corners, the dc
bench at slow and fast, the model bench and the power split.

## Earlier history

The first agreement bench found the first transfer near full scale off by up to 0.42 mV at tt,
odd in the input: the sub-ADC clocks fired while C1 and CF were still being sampled, and the
latches' kickback reached OUT and, through CF, X. Two slow inverters on each clock fired the
latches about 0.6 ns later and brought the agreement row from 0.68 to 0.43 LSB at tt. Releasing
OUT 0.25 ns later as well mended slow and spoiled tt, which showed the order moving between the
corners (attempts 3 to 5 of doc/notes/model-agreement.md). The release cell replaces those delays.

## After the merge with the armed ramp start

The armed ramp start gave the switch driver a DET input, and the edge-order bench, written against
the driver's old port list, then stopped with an ngspice error at its first run on the merged tree
(a design run at tt). The bench now drives DET low through 1 kohm, as for a residue above its
preset, and includes cells/rampstart.spice; its gaps came out as before (93.5 ps the smallest at
tt). The oxide reader's test had the leaf-cell list typed in and failed on the new cells the same
way; it now reads the list from signoff/adc.toml.
