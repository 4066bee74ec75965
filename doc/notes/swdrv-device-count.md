# Switch driver device count and run time

The switch driver held 297 of the converter's roughly 560 MOS, and in a
whole-converter run it cost about a third of the CPU time. The reworked
driver has 165 MOS and 3 MIM capacitors (before, 6), with the same ports, the
same edge order and the same windows.

## What changed

Most of the old driver was thirteen ratioed latches, one for each window, set
and reset from the edge chain and each with its own buffers. A window that
runs from an edge to a later edge of the same period needs no state: it is a
two-input gate of the chain's taps. Only three kinds of state outlive the
chain, and only they are still latches:

- the phase register, two latches (ODDQ, EVENQ) written from T2 to T3, because
  the sequencer changes PO and PS on the falling edge while several windows
  run on to T1 of the next phase;
- the digit freeze (FH, and M for a digit of -1, whose complement is FL),
  cleared from T2 to T3 and set from T3 to T4;
- the boost level, which must hold while the next digit is frozen.

Everything else is a gate of the chain taps and these latches:

| output | made as |
|---|---|
| CKA, CKB | inverters on the phase register, so A fires at T2 of odd phases and resets at T2 of the next |
| TRA, SMPAN | NOR of ODDQ and W14 (T1 to T4), so T4 to the next T1 in S and even phases |
| TRB, SMPBN | NOR of ODDQN and W14, in odd phases |
| XRST, INSN | NOR of ODDQ, EVENQ and W14, in S |
| TXA, TXB | from EVENQ, opened at T1 by the sequencer's level until the register changes at T2 |
| DAC decode | NAND of the window with FH, M or their NOR, then an inverter for the NMOS switches |
| PRE, PREN | NOR3 of PS, T5N and T6 |
| START | NOR of XRST and (CLK and T7N) |

Merged or shared:

- C3's DAC window is C1's sampling window (TRA), and C1's DAC window is C3's
  (TRB), as before. C3's bottom plate therefore also follows the DAC in S,
  while C3 is idle.
- The two MDACs share the decode's zero term and the digit device at the foot
  of each pair of NANDs, because TRA and TRB are never high together.
- TRA, TRB and XRST share one pull-up from W14.
- The sub-ADC clocks are the phase register itself.
- The chain is one inverter a tap (T1N, T2, T3N, ... T7N), and the clock
  buffer is gone: T1N and START take CLK directly.

| function | before | after |
|---|---|---|
| clock buffer and edge chain | 34 | 14 |
| windows W14, W23, W34 | 0 | 14 |
| phase levels and sub-ADC outputs | 18 | 6 |
| phase register | 0 | 17 |
| sub-ADC clocks | 28 | 4 |
| X reset, input switches, sampling and DAC windows | 52 | 17 |
| X links | 28 | 12 |
| digit freeze | 30 | 20 |
| DAC decode | 52 | 33 |
| preset | 14 | 8 |
| boost | 28 | 14 |
| ramp start | 13 | 6 |
| total | 297 | 165 |

## Function kept

The sequencer and the DAC still read only the frozen digit: FH takes HI and
M takes a fallen LO in the window T3 to T4, an undecided latch leaves the
digit at 0, and both read FH and FL. One device holds FH low while M is set,
so the impossible HI without LO freezes as -1 for both (the old decode read
it as 0). The
sub-ADC clock windows of doc/notes/sadc-reset-timing.md and the X-link
windows of doc/notes/swdrv-reset-window.md come out of the same gates. Where
a latch is written on both nodes (the phase register and the boost), the
window device sits next to the latch node, so a data edge while the window
is closed never joins the latch's two nodes. The edge
times at every corner are in doc/notes/swdrv-chain-slopes.md and the preset
order in doc/notes/preset-order.md.

## Run time

CPU seconds of one single-threaded ngspice run, at tt, schematic, before
(commit 652ff52) and after (commit 0e52b68), on the shared design machine
with one other run of ours beside it (other users' runs move the figures by
10 to 20 % from run to run):

| run | before | after |
|---|---|---|
| driver-alone bench, design/swdrv_bench.sp (236 ns, loaded by both MDACs and the shared core), back to back | 79.8 s | 49.7 s |
| one transfer point, transfer bench, +0.127 V | 95.7 s | 62.8 s |
| one whole conversion, dc bench, +0.23 V | 304.5 s | 222.8 s |

The converter keeps its codes: the dc points at +0.23 V and +0.125 V
(exactly on the threshold) give 748 and 640 at tt with the reworked driver
(schematic, a scratch copy of the dc bench with one point, commit 0e52b68),
as in the last full run.

The driver-alone bench checks every output level in six phases (T8, T9, S,
T1, T2, T3, with every digit in both MDACs), glitches, the order of the DAC
step, preset, boost and ramp start, the bottom plate's level when the preset
starts, and how early each ratioed latch flips in its window. Run it with
`python3 design/swdrv_check.py`; it covers tt, slow, fast and the crossings
ss/105 C/1.14 V and ff/105 C/1.14 V, and every latch flips within the first
30 % of its window at all five (slow is the worst, at 29 %).

Later the sub-ADC clocks each gained two slow inverters (doc/notes/sampling-order.md), which
brings the driver to 173 MOS.
