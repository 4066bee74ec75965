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
  CLK ---------> swdrv: edges T1..T6 from the rising edge, digit freeze, DAC decode, switch drive
                   |              release: input switches, OUT links, sub-ADC clocks after the instant
                   |              rampstart: START once DET reads low after the boost (DET from cmp)
                   ^ PO,PS        | FH,FL (frozen digit)
                   +------- cyclic_seq (RTL): phases, digit capture, correction --> CODE[9:0], VALID
  bias (beta multiplier, rppd) --> VBP, VBN, VBPC, VBNC
```

## Results

The shared comparator, ramp control and current sources (cmp, rampctl, ramp) are drawn
(layout/core.py, plots in layout/*.png) and every transistor row below simulates them as extracted
from their layout (capacitance only); every other block is simulated from its schematic with
junction areas and estimated wire loads. The model rows come from the real-number model
(rtl/cyclic_adc_model.sv) with its parameters from block runs at the same corner (capacitors and
noise from each sample). Each figure names the run that made it. The datasheet (doc/datasheet.md) has the same table, made by
doc/plots.py from the same run, with the main curves.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| dc_error_typ: code error after offset removal, ten DC inputs | 1 LSB at tt | 0.392 LSB (offset -0.156 LSB) [J] | | | met |
| dc_error: the same at every corner | 2 LSB | 0.392 LSB [J] | 0.56 LSB (offset -0.5 LSB) [J] | 0.56 LSB (offset 1.5 LSB) [J] | met |
| power, with reference charge at 1.2 V | 0.8 mW at tt | 0.602 mW [J] | (0.440 mW) [J] | (0.900 mW) [J] | met |
| transfer_spare: time left in T1 after the fine phase, input +VREF/4 + 2 mV | at least 4 ns | 20.32 ns [J] | 18.40 ns [J] | 21.84 ns [J] | met |
| residue: every transfer of the dc bench's ten conversions against 2 Vin - D VREF, three offsets removed | 0.5 mV | 0.3305 mV [J] | 0.3225 mV [J] | 0.388 mV [J] | met |
| sadc_offset: sub-ADC latch offset sigma, 30 mismatch samples | 10 mV | 7.14 mV [J] | | | met |
| startup: bias within 2% after a 1 us supply ramp, every cell that the bias feeds attached | 2 us | 0.93 us [J] | 1.34 us [J] | 1.25 us [J] | met |
| model_sndr: model, -1 dBFS at 1.249 MHz, 4096 coherent samples, 30 mismatch samples | at least 55 dB | 59.20 to 59.49 dB [K] | | | met |
| model_sndr_stretch (stretch) | at least 58 dB | 59.20 dB worst [K] | | | met |
| model_agreement: model residue against the transistors', one transfer at a time | 0.5 LSB | 0.663 LSB [K] | 0.258 LSB [K] | 0.937 LSB [K] | missed at tt and fast, pending |
| logic_bench: self-checking bench around the model and the sequencer | 0 failures | 0 [J] | | | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 [J] | | | met |
| flow_violations: sequencer through the kit's OpenROAD flow | 0 | 0 [J] | | | met |
| flow_setup, flow_hold: worst slack, slow and fast corners, 5% derate | at least 0 ns | 15.03 ns, 0.130 ns [J] | | | met |
| x_floor (own row): lowest X level in T1 | at least 0.05 V | 0.114 V [J] | 0.106 V [J] | 0.117 V [J] | met |
| transfer_spare_long (own row): spare of the longest coarse ramp, input -VREF/4 - 2 mV | at least 4 ns | 15.01 ns [J] | 10.69 ns [J] | 18.59 ns [J] | met |
| oxide_stress (own row): largest thin-oxide VGS or VGD over S and T1 at full scale | at most 1.65 V | 1.442 V [J] | 1.382 V [J] | 1.517 V [J] | met |
| sampling_order (own row): smallest gap between the sampling edges (edge-order bench) | at least 0 ps | 90.6 ps [J] | 123.2 ps [J] | 70.9 ps [J] | met |
| core_residue (signoff/core.toml): drawn core alone, nine transfers | 0.5 mV | 0.338 mV [K] | 0.327 mV [K] | 0.388 mV [K] | met |
| fast_clock_stretch: dc error at 30 MHz (stretch, `make stretch`) | 1 LSB at tt | 0.52 LSB (offset 0.46 LSB), 0.602 mW, `make stretch` at 93fe451, before the defined start state | | | met, outside CI, not rerun |

Run [J]: `.ci/run` in a clean clone of commit a222e3c, in a folder with capitals
(/tmp/CiRunJ.H8sO), with an empty HOME and ../shared beside it, held to two of the machine's eight
cores (`taskset -c 0,1`; other work ran on the remaining cores). It ran `make all`, the RTL and
d_cosim tests, `make test` (322 passed) and `make signoff`, and ended with exit status 0 in
108 minutes and 202 CPU-minutes: signoff/adc.toml ended SIGNOFF OPEN with model_agreement as its
only open row (listed in signoff/pending), and signoff/core.toml SIGNOFF PASS. Every planted fault
was caught: in signoff/adc.toml the MDAC capacitor slip by model_sndr (42.0 to 42.3 dB) and the
sequencer's phase-count slip by logic_bench (770 failures); in signoff/core.toml the layout's dump
gate by LVS and the ramp's fine-dump phase by core_residue (no fine phase found at any corner, so
the row has no value and fails). The residue offsets (first transfer, MDAC A, MDAC B) are -0.66,
-0.72 and -0.77 mV at tt, -1.02, -1.16 and -1.12 mV at slow, and 1.60, 1.60 and 1.55 mV at fast.
Power at slow and fast is printed for reference only; the sequencer's own power, which the flow
reports (93.2 uW at fast, layout), is not in the power row. The model's noise terms at tt (all
`.noise` estimates, because ngspice has no periodic noise analysis): comparator 106 to 115 uV rms
through a noise gain of 2.24 to 2.26, input sampling 95.8 uV, the next capacitor's kT/C 136 uV, so
276 to 291 uV added to each residue. The model bench prints that its sub-ADC latch offsets are
zero, because the redundancy absorbs them and the agreement bench feeds the transistors' own
frozen digits.

Against run [H] (commit a3ee2eb), every bootstrapped switch is protected so no thin oxide sees more
than 1.52 V (doc/notes/bootsw-oxide.md); one switch sets each sampling instant and
cells/release.spice opens the input switches, OUT links and sub-ADC clocks from its gate level,
with C1's top-plate switch off in S (doc/notes/sampling-order.md); the ramp start is armed after the
boost and fired by DET, with a boost step-down and a late start as fallbacks, and the boost
switches are three times wider (cells/rampstart.spice, doc/notes/core-ramp-start.md); the bias
and the ramp's PMOS mirror keep the fine source's cascode in saturation at the top of the output
range when hot at low supply (doc/notes/crossing-misses.md); each held level is read once the gate
of its last switch has fallen to the node (doc/notes/held-level.md); and the model bench takes the
core bench's gain error and offsets from one nominal run a corner (doc/notes/model-nominal-core.md).
The margins fell: dc_error 0.304 to 0.392 LSB at tt and 0.56 LSB at slow and fast, the residue row
0.2245 to 0.3305 mV at tt (0.388 mV at fast, from 0.4695), the spare by about 1 ns (the ramp now
starts about 0.5 ns later at tt), and the residue offsets moved by about -0.7 mV at tt, which the
comparator's E2 shift trim (doc/notes/cmp-shift-trim.md) has not been redone for. model_agreement
still misses at tt and fast (doc/notes/model-agreement.md, attempts 8 and 9).

Run [K]: the same `.ci/run` in a clean clone of commit a5a5641 on all eight cores, with an empty
HOME and ../shared beside it. It ended with exit status 0 in 30 minutes (1820 s) and 189
CPU-minutes; make test passed 322, adc ended SIGNOFF OPEN with model_agreement its only open row,
core SIGNOFF PASS, and all four planted faults were caught as in [J]. Against [J] the commit changes
the core bench's preset and boost to the switch driver's times (3.1 ns of preset, where the bench
had 1.3 ns; doc/notes/crossing-misses.md), folds the edge-order runner's copy of a model-runner
function, and changes documents. Every whole-converter row gave the figures of [J]. The core
bench's rows moved: core_residue 0.338, 0.327 and 0.388 mV, model_agreement 0.663, 0.258 and
0.937 LSB, and model_sndr 59.20 to 59.49 dB; the table above carries them as [K].

The crossed corners (fast and slow, hot at 1.14 V, and MOS against passives) run outside CI with
`make crossings` (doc/crossings.md, at commit a222e3c, the circuits of [J]; extracted core, rest
schematic). Every whole-converter row holds there (residue 0.108 to 0.300 mV from two conversions a
corner, sampling_order 71.6 to 127.6 ps, oxide stress at most 1.517 V, start-up 1.19 to 1.33 us
with the real loads). The core bench, with its preset now as long as the switch driver's, meets
core_residue at all four (0.212 to 0.411 mV, at commit a5a5641, doc/notes/crossing-misses.md). The
first-transfer constant at the hot crossings is 3.6 to 4.2 mV, above the plan's 3 mV, which no row
of the specification reads. `make core-mismatch` at commit a222e3c gives core_residue of 0.313 to
0.438 mV over 30 samples at tt (doc/core-mismatch.md).

### Run time

CPU time of the single-threaded ngspice runs of run [J] (the runners report it per bench), held to
two cores with other work on the remaining six.

| bench | runs a corner | CPU, tt | slow | fast |
|---|---|---|---|---|
| transfer | 4 single transfers | 183 s | 179 s | 181 s |
| dc | 10 conversions | 2581 s | 2595 s | 2361 s |
| agreement | core bench and 2 conversions that end after T9 | 564 s | 564 s | 591 s |
| edges | the switch driver and what it drives, reset to T3 | 41 s | 39 s | 38 s |
| model | 30 samples at tt, each two .noise decks, and one nominal core bench shared by them | 180 s in all | | |

The model bench runs a second time for the MDAC capacitor fault, again with one nominal core bench.
`make signoff` starts signoff/core.toml once adc's fault stage has begun, so the core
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
| [J] | a222e3c | 2 (`taskset -c 0,1`) | 108 min | 202 |
| [K] | a5a5641 | 8 | 30 min | 189 |

Run [J] took 108 minutes on two cores (6491 s of wall time, 12137 CPU-seconds of user and system
time of `.ci/run` and all it started, from /usr/bin/time): within the 120 minutes a CI run may take,
but 8 minutes over the 100 minutes it aims at. The adc rows took 89 minutes (5327 s), its two faults
5 minutes (284 s), and the core configuration, started as that fault stage began, ran another 14
minutes after adc had ended (rows 519 s, faults 585 s). Against [H] every whole-converter run costs
about 45 % more CPU, because the protected bootstrapped switches (15 MOS each, ten of them), the
release cell (34 MOS) and the ramp-start cell (52 MOS) add about 130 MOS to the converter's 450 and
ngspice spends nine tenths of a run evaluating them (doc/notes/run-speed.md). The model bench,
which had cost about 50 CPU-minutes with its fault, now runs the core bench once a corner (3
CPU-minutes for both), and the edge-order bench caps its step at 50 ps. The rest of the overrun is
the core configuration's tail, which runs on a single core's worth of work after adc ends; the
levers left are a smaller ramp-start cell and the core configuration started beside adc's rows
rather than after them (design review K1).

Run [H] took 97 minutes on two cores (5841 s of wall time, 10618 CPU-seconds), within the 100
minutes it aimed at. Its adc rows took 71 minutes (4248 s) and its two faults 26 minutes (1541 s,
the model fault's 30 samples one after another on one core), and the core configuration ran beside
them.

Run [I] repeated `.ci/run` on all eight cores at commit 153615d, which differs from a3ee2eb only
in documents. It took 24 minutes (1410 s) and 164 CPU-minutes and failed: three of the model
bench's 30 samples read a `.spiceinit` that a sibling deck was rewriting, so model_sndr had no
value there and the MDAC capacitor fault could not be judged. Every other row gave the figures of
[H], and core ended SIGNOFF PASS. The runner was mended at commit c17daa8
(doc/notes/model-spiceinit-race.md), and the model bench over its 30 samples on eight cores then
gave 59.14 to 59.51 dB, as in [H]. The whole run was not repeated after the mend.

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints:
model_agreement (attempt 9 of doc/notes/model-agreement.md), the two-core run time of `.ci/run`
(108 minutes in run [J] against 100), and an error in the kit notes that the project cannot
change.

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
