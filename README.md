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
| dc_error_typ: code error after offset removal, eight DC inputs | 1 LSB at tt | 0.52 LSB (offset 0.46 LSB) [F] | | | met |
| dc_error: the same at every corner | 2 LSB | 0.52 LSB [F] | 0.376 LSB (offset 0.316 LSB) [F] | 0.404 LSB (offset 1.904 LSB) [F] | met |
| power, with reference charge at 1.2 V | 0.8 mW at tt | 0.594 mW [F] | (0.429 mW) [F] | (0.897 mW) [F] | met |
| transfer_spare: time left in T1 after the fine phase, input +VREF/4 + 2 mV | at least 4 ns | 21.33 ns [F] | 19.80 ns [F] | 22.63 ns [F] | met |
| residue: every transfer of seven conversions against 2 Vin - D VREF, three offsets removed | 0.5 mV | 0.3445 mV [F] | 0.429 mV [F] | 0.274 mV [F] | met |
| sadc_offset: sub-ADC latch offset sigma, 30 mismatch samples | 10 mV | 7.14 mV [F] | | | met |
| startup: bias within 2% after a 1 us supply ramp | 2 us | 1.20 us [F] | 1.31 us [F] | 1.11 us [F] | met |
| model_sndr: model, -1 dBFS at 1.249 MHz, 4096 coherent samples, 30 mismatch samples | at least 55 dB | 59.08 to 59.44 dB [F] | | | met |
| model_sndr_stretch (stretch) | at least 58 dB | 59.08 dB worst [F] | | | met |
| model_agreement: model residue against the transistors', one transfer at a time | 0.5 LSB | 0.430 LSB [F] | 0.524 LSB [F] | 0.433 LSB [F] | missed at slow, pending |
| logic_bench: self-checking bench around the model and the sequencer | 0 failures | 0 [F] | | | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 [F] | | | met |
| flow_violations: sequencer through the kit's OpenROAD flow | 0 | 0 [F] | | | met |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | at least 0 ns | 15.19 ns, 0.131 ns [F] | | | met |
| x_floor (own row): lowest X level in T1 | at least 0.05 V | 0.115 V [F] | 0.130 V [F] | 0.121 V [F] | met |
| transfer_spare_long (own row): spare of the longest coarse ramp, input -VREF/4 - 2 mV | at least 4 ns | 16.17 ns [F] | 12.66 ns [F] | 19.56 ns [F] | met |
| core_residue (signoff/core.toml): drawn core alone, six transfers | 0.5 mV | 0.142 mV [F] | 0.146 mV [F] | 0.353 mV [F] | met |
| fast_clock_stretch: dc error at 30 MHz (stretch, `make stretch`) | 1 LSB at tt | 0.52 LSB (offset 0.46 LSB), 0.602 mW, `make stretch` at 93fe451 | | | met, outside CI |

Run [F]: `.ci/run` in a clean clone of commit 015f896, in a folder with capitals (/tmp/CiRunF.Qz),
with an empty HOME and ../shared beside it, on a machine with eight cores. It ran `make all`, the
RTL and d_cosim tests, `make test` (238 passed) and `make signoff`, and ended with exit status 0:
signoff/adc.toml ended SIGNOFF OPEN with model_agreement as its only open row (listed in
signoff/pending), and signoff/core.toml SIGNOFF PASS. Every planted fault was caught: in
signoff/adc.toml the MDAC capacitor slip by model_sndr (41.7 to 42.4 dB) and the sequencer's
phase-count slip by logic_bench (770 failures); in signoff/core.toml the layout's dump gate by LVS
and the ramp's fine-dump phase by core_residue (up to 70 mV). The residue offsets (first transfer,
MDAC A, MDAC B) are 0.11, 0.20 and 0.14 mV at tt, 0.04, 0.06 and 0.02 mV at slow, and 2.09, 1.09
and 1.11 mV at fast. Power at slow and fast is printed for reference only; the sequencer's own
power, which the flow reports (55.6 uW at slow, 84.2 uW at fast, layout), is not in the power row.
The model's noise terms at tt (all `.noise` estimates, because ngspice has no periodic noise
analysis): comparator 106 to 115 uV rms through a noise gain of 2.24 to 2.26, input sampling
96.5 uV, the next capacitor's kT/C 137 uV, so 276 to 291 uV added to each residue.

After [F] only documents changed, and doc/plots.py (the datasheet's script, which the sign-off
does not use) learned to read the model bench's per-sample figures, with four new tests: `make
test` at commit f693ace then passed 242. The sign-off was not rerun for it.

Against run [E] (commit 7106ccb) only the residue row moved, because its bench gained two
conversions from -0.481 and +0.481 V that cover the outer half of the residue range
(doc/notes/residue-full-range.md): 0.345, 0.309 and 0.233 mV at tt, slow and fast became 0.3445,
0.429 and 0.274 mV. Every other figure is the same to its last printed digit.

model_agreement misses at slow by 0.024 LSB. Its five recorded attempts are in
doc/notes/model-agreement.md: the first transfer of an input near full scale carries an error
odd in the input, which the core bench (the source of the model's first-transfer gain) does not
show, and the sampling order that removes it at tt spoils slow and the other way round.

Outside CI, on the model (`make model-records`, commit 015f896, tt, no mismatch, parameters from
one model bench run): a 65536-conversion ramp gives DNL -0.17 to +0.20 LSB and INL -0.17 to
+0.17 LSB with no missing code, and SNDR is 59.32 to 59.38 dB from 62 kHz to 1.249 MHz. Nominal
model runs at slow and fast (design runs at commit 7106ccb, `signoff sim ... model --samples 0`)
gave 60.0 and 58.6 dB.

The crossed corners (fast and slow, hot at 1.14 V, and MOS against passives) run outside CI with
`make crossings` (doc/crossings.md, last at commit 93fe451, which has the circuits of [F]; extracted
core, rest schematic). Every whole-converter row holds there (residue 0.082 to 0.452 mV from two
conversions a corner, the case at ss, -40 C with low passives that missed at 0.541 mV before the
sub-ADC clock change now 0.412 mV). One row misses and is listed in signoff/pending
(doc/notes/crossing-misses.md): the core bench at ss, 105 C, 1.14 V (2.64 mV, its wrong-way slot). The core bench over 30 fixed-seed mismatch samples at tt
(`make core-mismatch`, extracted core, doc/core-mismatch.md) holds core_residue in every sample,
0.13 to 0.45 mV.

### Run time

CPU time of the single-threaded ngspice runs of run [F] (the runners report it per bench). The
machine ran every bench side by side, so these are above what a quiet core gives by 10 to 15 %
(the residue bench alone took 1274 s at tt on a lightly loaded machine against 1442 s here).

| bench | runs a corner | CPU, tt | slow | fast |
|---|---|---|---|---|
| transfer | 4 single transfers | 204 s | 189 s | 201 s |
| residue | 7 conversions | 1442 s | 1394 s | 1469 s |
| dc | 8 conversions | 1640 s | 1613 s | 1637 s |
| agreement | core bench and 2 conversions | 361 s | 341 s | 376 s |
| model | 30 samples at tt, each the core bench's first three slots and two .noise decks | 1318 s in all | | |
| sadc | 30 samples at tt | about 13 s a sample | | |
| flow | one ORFS run, no corner | 86 s | | |

The model bench runs a second time for the MDAC capacitor fault, about as long again.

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

Run [F] is 35 CPU-minutes above [E]: the residue bench's two new conversions account for about 21
(two conversions of about 205 s at three corners). The other 14 were not run down; two design runs
(the model's long records and the switch driver's bench) shared the machine during [F]. The whole
sign-off is above the 180 CPU-minutes it aims at; the largest shares are the dc bench's 24
conversions (82 CPU-minutes), the residue bench's 21 (72) and the model bench's 30 samples, run
twice with its planted fault (about 44).

A CI machine may have only two cores, so [F2] and [G] ran `.ci/run` in clean clones held to two
of the machine's cores (every other condition as in [F]; other work ran on the remaining cores).
[F2] took 130 minutes, above the 120 that a CI run may take: the adc rows 102 min, its faults
21 min, the core configuration 6 min. In [F2] each whole-converter bench still started four
ngspice runs, because Python counts the machine's eight cores; from commit dd0ec56 a bench takes
no more runs than the cores it may use, and [G] measures that. [G] took 124 minutes and 221 CPU-minutes, still above the limit, and gave every figure of [F] unchanged, with the same verdicts (adc SIGNOFF OPEN with model_agreement its only open row, core SIGNOFF PASS, all four faults caught) and `make test` 242 passed. The two-core time is
listed in signoff/pending (ci_two_cores); wider step caps and another linear solver gave no speed
(doc/notes/run-speed.md).

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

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
