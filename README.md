# Cyclic ADC, 10 bit, 2.5 MS/s, IHP SG13G2

This IP is a 10-bit, 2.5 MS/s opamp-free cyclic ADC for supply and load-current telemetry in a
power-management chip. It runs from one 1.2 V supply (1.14 to 1.26 V) over -40 to 105 C and
converts a 1 Vpp differential input about VCOM against a 0.5 V differential reference. A
conversion takes ten 40 ns phases of a 25 MHz clock: one samples the input, nine transfer charge.

The converter is comparator-based switched-capacitor. One threshold-detection comparator and one
pair of switched current sources replace the residue amplifier, and two MDAC and sub-ADC pairs
take turns around them, so there is no sample-and-hold. Before each transfer the output is preset
to a level chosen by the sub-ADC digit (multi-level input-tracking boosted preset), so the coarse
ramp stays short for any residue. Every block is a hand-written SPICE subcircuit on the kit's
sg13_lv MOS, rppd and cap_cmim devices; the sequencer is synthesisable SystemVerilog.

```
                 VREFP VCOM VREFN
                   |    |    |
 INP,INN --bootsw--+--> OUTP,OUTN <---------------- ramp (I1, I2 = I1/8) <-- rampctl <--+
                   |    |   ^  \                                                        |
                   |    |   |   CF (0.5 pF) --- XP,XN --- cmp (3 preamps, E2 shift) -- DET
                   |    |   |                     |
                   |    |   +-- mdac A (C1), mdac B (C3): top to X or VREFN, bottom to OUT or DAC
                   |    |   +-- preset to -VREF, boost capacitors CB (mdac_core)
                   |    +-- sadc A, sadc B (StrongARM, thresholds +-VREF/4 from the ladder)
                   |              | HI,LO
  CLK ---------> swdrv: edges T1..T8 from the rising edge, digit freeze, DAC decode, switch drive
                   ^ PO,PS        | FH,FL (frozen digit)
                   +------- cyclic_seq (RTL): phases, digit capture, correction --> CODE[9:0], VALID
  bias (beta multiplier, rppd) --> VBP, VBN, VBPC, VBNC
```

## Results

The shared comparator, ramp control and current sources (cmp, rampctl, ramp) are drawn
(layout/core.py, plots in layout/*.png) and every transistor row below simulates them as extracted
from their layout (capacitance only); every other block is simulated from its schematic with
junction areas and estimated wire loads. The model rows come from the real-number model
(rtl/cyclic_adc_model.sv) with its parameters from block runs at the same corner and sample. Each
figure names the run that made it. The datasheet (doc/datasheet.md) has the same table, made by
doc/plots.py from the same run, with the main curves.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| dc_error_typ: code error after offset removal, ten DC inputs | 1 LSB at tt | 0.304 LSB (offset 0.244 LSB) [H] | | | met |
| dc_error: the same at every corner | 2 LSB | 0.304 LSB [H] | 0.304 LSB (offset 0.244 LSB) [H] | 0.392 LSB (offset 1.844 LSB) [H] | met |
| power, with reference charge at 1.2 V | 0.8 mW at tt | 0.595 mW [H] | (0.432 mW) [H] | (0.898 mW) [H] | met |
| transfer_spare: time left in T1 after the fine phase, input +VREF/4 + 2 mV | at least 4 ns | 21.31 ns [H] | 19.70 ns [H] | 22.63 ns [H] | met |
| residue: every transfer of the dc bench's ten conversions against 2 Vin - D VREF, three offsets removed | 0.5 mV | 0.2245 mV [H] | 0.3185 mV [H] | 0.4695 mV [H] | met |
| sadc_offset: sub-ADC latch offset sigma, 30 mismatch samples | 10 mV | 7.14 mV [H] | | | met |
| startup: bias within 2% after a 1 us supply ramp, every cell that the bias feeds attached | 2 us | 1.03 us [H] | 1.32 us [H] | 1.22 us [H] | met |
| model_sndr: model, -1 dBFS at 1.249 MHz, 4096 coherent samples, 30 mismatch samples | at least 55 dB | 59.14 to 59.51 dB [H] | | | met |
| model_sndr_stretch (stretch) | at least 58 dB | 59.14 dB worst [H] | | | met |
| model_agreement: model residue against the transistors', one transfer at a time | 0.5 LSB | 0.529 LSB [H] | 0.328 LSB [H] | 0.795 LSB [H] | missed at tt and fast, pending |
| logic_bench: self-checking bench around the model and the sequencer | 0 failures | 0 [H] | | | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 [H] | | | met |
| flow_violations: sequencer through the kit's OpenROAD flow | 0 | 0 [H] | | | met |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | at least 0 ns | 15.03 ns, 0.130 ns [H] | | | met |
| x_floor (own row): lowest X level in T1 | at least 0.05 V | 0.115 V [H] | 0.118 V [H] | 0.121 V [H] | met |
| transfer_spare_long (own row): spare of the longest coarse ramp, input -VREF/4 - 2 mV | at least 4 ns | 16.19 ns [H] | 12.34 ns [H] | 19.56 ns [H] | met |
| core_residue (signoff/core.toml): drawn core alone, eight transfers | 0.5 mV | 0.223 mV [H] | 0.257 mV [H] | 0.344 mV [H] | met |
| fast_clock_stretch: dc error at 30 MHz (stretch, `make stretch`) | 1 LSB at tt | 0.52 LSB (offset 0.46 LSB), 0.602 mW, `make stretch` at 93fe451, before the defined start state | | | met, outside CI, not rerun |

Run [H]: `.ci/run` in a clean clone of commit a3ee2eb, in a folder with capitals
(/tmp/CiRunH.NsWz), with an empty HOME and ../shared beside it, held to two of the machine's eight
cores (`taskset -c 0,1`; other work ran on the remaining cores). It ran `make all`, the RTL and
d_cosim tests, `make test` (288 passed) and `make signoff`, and ended with exit status 0 in
97 minutes and 177 CPU-minutes: signoff/adc.toml ended SIGNOFF OPEN with
model_agreement as its only open row (listed in signoff/pending), and signoff/core.toml SIGNOFF
PASS. Every planted fault was caught: in signoff/adc.toml the MDAC capacitor slip by model_sndr (42.0 to 42.6 dB) and the sequencer's phase-count slip by logic_bench (770 failures); in signoff/core.toml the layout's dump gate by LVS and the ramp's fine-dump phase by core_residue (29 to 72 mV). The residue offsets (first transfer, MDAC A, MDAC B) are 0.04, -0.04 and -0.08 mV
at tt, 0.05, -0.22 and -0.21 mV at slow, and 2.01, 2.05 and 1.98 mV at fast. Power at slow and fast
is printed for reference only; the sequencer's own power, which the flow reports (93.2 uW at fast,
layout), is not in the power row. The model's noise terms at tt (all `.noise` estimates, because
ngspice has no periodic noise analysis): comparator 106 to 115 uV rms through a noise gain of 2.24 to 2.26, input sampling 95.7 uV, the next capacitor's kT/C 136 uV, so 276 to 291 uV added to each residue. The model bench prints that its sub-ADC latch offsets are zero, because the redundancy absorbs them and the agreement bench feeds the transistors' own frozen digits.

Against run [F] (commit 015f896), the converter now starts from reset at power-up with S at the
first clock edge (doc/notes/start-state.md), every bench reads one held level, the charge at X over
C + CF (doc/notes/held-level.md), the residue row reads the dc bench's ten conversions a corner in
place of the residue bench's seven, the start-up bench carries every cell that the bias feeds,
and the core bench has eight slots with MDAC B transfers of its own. The residue row fell to
0.2245 and 0.3185 mV at tt and slow and rose to 0.4695 mV at fast (0.3445, 0.429 and 0.274 mV in
[F]). model_agreement now misses at tt and fast rather than at slow: its first transfers agree
within 0.24 LSB, and every later transfer sits low because the core bench's MDAC B constant is read
across the bench's ideal X-link edge (doc/notes/model-agreement.md, attempts 6 and 7). It stays in
signoff/pending until the core bench drives its switches through the converter's own release
logic.

After [H] only documents, the text of signoff/pending's own rows and one sentence that doc/plots.py (the datasheet's generator, which the sign-off does not use) writes changed, and after run [I] the model runner's copy of `.spiceinit` (commit c17daa8); `make test` was rerun on them.

The crossed corners (fast and slow, hot at 1.14 V, and MOS against passives) run outside CI with
`make crossings` (doc/crossings.md, last at commit a3ee2eb, the circuits of [H]; extracted core,
rest schematic). Every whole-converter row holds there (residue 0.054 to 0.310 mV from two
conversions a corner, start-up 1.18 to 1.29 us with the real loads). One row misses and is listed
in signoff/pending (doc/notes/crossing-misses.md): the core bench at ss, 105 C, 1.14 V (0.987 mV,
from the first transfers at the two ends of the range). `make core-mismatch` last ran at commit
93fe451 with the six-slot core bench (doc/core-mismatch.md) and was not rerun.

### Run time

CPU time of the single-threaded ngspice runs of run [H] (the runners report it per bench), held to
two cores with other work on the remaining six.

| bench | runs a corner | CPU, tt | slow | fast |
|---|---|---|---|---|
| transfer | 4 single transfers | 130 s | 131 s | 119 s |
| dc | 10 conversions | 1702 s | 1681 s | 1538 s |
| agreement | core bench and 2 conversions that end after T9 | 359 s | 370 s | 388 s |
| model | 30 samples at tt, each the core bench's first four slots and two .noise decks | 1515 s in all (45 to 59 s a sample) | | |
| sadc | 30 samples at tt | about 13 s a sample | | |
| flow | one ORFS run, no corner | about 90 s | | |

The model bench runs a second time for the MDAC capacitor fault, about as long again, on one core
of two. `make signoff` starts signoff/core.toml once adc's fault stage has begun, so the core
configuration runs beside that fault.

| full run | commit | cores | wall | CPU-minutes |
|---|---|---|---|---|
| first landing, `.ci/run` | 6f08379 | 8 | 86 min | 621 |
| [B] | 22267e5 | 8 | 28 min | 188 (one dc point missing) |
| [C] | d1c535b | 8 | 21 min | 151 |
| [D] | 5df3b2f | 8 | 25 min | 172 |
| (core fault not built) | b294ce1 | 8 | 31 min | 210 |
| [E] | 7106ccb | 8 | 32 min | 204 |
| [F] | 015f896 | 8 | 36 min | 239 |
| [F2] | 015f896 | 2 (`taskset -c 6,7`) | 130 min | 232 |
| [G] | dd0ec56 | 2 (`taskset -c 4,5`) | 124 min | 221 |
| [H] | a3ee2eb | 2 (`taskset -c 0,1`) | 97 min | 177 |
| [I] | 153615d | 8 | 24 min | 164, failed: 3 model samples (doc/notes/model-spiceinit-race.md) |

Run [H] took 97 minutes on two cores (5841 s of wall time, 10618 CPU-seconds of user and system
time of `.ci/run` and all it started, from /usr/bin/time), within the 100 minutes it aims at and the
120 a CI run may take. The adc rows took 71 minutes (4248 s), its two faults 26 minutes (1541 s,
the model fault's 30 samples one after another on one core) and the core configuration ran beside
them. Against [G] the sign-off saves the residue bench's 21 conversions, the idle phase before S in
every run, the agreement conversions' code readout and the core configuration's own 6 minutes at the
end, while the dc bench's conversions went from 24 to 30 a run and the model's core bench from three
slots to four. An eight-core run was not made for this commit; doc/notes/run-count.md estimates it
at about 27 minutes. The two-core figure is the one that matters, because a later machine may have
only two cores.

Run [I] repeated `.ci/run` on all eight cores at commit 153615d, which differs from a3ee2eb only
in documents. It took 24 minutes (1410 s) and 164 CPU-minutes and failed: three of the model
bench's 30 samples read a `.spiceinit` that a sibling deck was rewriting, so model_sndr had no
value there and the MDAC capacitor fault could not be judged. Every other row gave the figures of
[H], and core ended SIGNOFF PASS. The runner was mended at commit c17daa8
(doc/notes/model-spiceinit-race.md), and the model bench over its 30 samples on eight cores then
gave 59.14 to 59.51 dB, as in [H]. The whole run was not repeated after the mend.

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints:
model_agreement (attempt 9 of doc/notes/model-agreement.md), the drawn core's bench at ss, 105 C,
1.14 V, 5 uV over its limit (doc/notes/crossing-misses.md), and an error in the kit notes that the
project cannot change.

## Use

The project needs the `signoff` tool, which is installed on the machine and is the project's
sign-off: its last line decides, and only SIGNOFF PASS is signed off. Two commands run
everything from a fresh clone (with ../shared beside it for the locked limits):

```
make test      # builds the Python environment and runs the tests of the measurement code
make signoff   # builds the RTL, tables and layout, then runs signoff on every configuration
```

`.ci/run` installs what it needs and runs both. Runs outside CI: `make crossings`,
`make core-mismatch`, `make stretch`, `make model-records` (the model's long records),
`make power-split` and `make datasheet` (doc/datasheet.md and its plots from a sign-off run).

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| INP, INN | in | analog input, 0.35 to 0.85 V each, through 50 ohm |
| VREFP, VREFN, VCOM | in | 0.85 V, 0.35 V, 0.6 V from a buffered source through 10 ohm |
| CLK | in | 25 MHz, one phase per period |
| RST_N | in | reset, asserted asynchronously and released synchronously; low from power-up, the first phase after it is S |
| CODE[9:0] | out | corrected code, offset binary |
| VALID | out | one period high per new CODE |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the gdstk script that draws the core, and its plots |
| `design/` | gm/ID tables from ngspice sweeps, design-time decks, the configurations run outside CI |
| `benches/` | sign-off benches and the measurement code they use |
| `rtl/` | the sequencer, the real-number model, their Icarus benches, the d_cosim wrapper and bench |
| `signoff/` | the configurations (adc, core), the locked limits copies and `pending` |
| `flow/` | the sequencer's OpenROAD flow configuration and its script |
| `tests/` | pytest for the measurement code, with `cases/`, and the planted faults in `faults/` |
| `doc/` | datasheet and its plots (doc/plots.py), design review table, design notes |
