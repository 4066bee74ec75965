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
(layout/core.py, plots in layout/*.png) and every row below simulates them as extracted from
their layout (capacitance only); every other block is simulated from its schematic with junction
areas and estimated wire loads. Each figure names the run that made it.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| dc_error_typ: code error after offset removal, eight DC inputs | 1 LSB at tt | 0.376 LSB (offset 0.316 LSB) [C] | | | met |
| dc_error: the same at every corner | 2 LSB | 0.376 LSB (offset 0.316 LSB) [C] | 0.376 LSB (offset 0.316 LSB) [C] | 0.404 LSB (offset 1.904 LSB) [C] | met |
| power, with reference charge at 1.2 V | 0.8 mW at tt | 0.593 mW [C] | (0.429 mW) [C] | (0.899 mW) [C] | met |
| transfer_spare: time left in T1 after the fine phase, input +VREF/4 + 2 mV | at least 4 ns | 21.32 ns [C] | 19.80 ns [C] | 20.91 ns [C] | met |
| residue: every transfer of five conversions against 2 Vin - D VREF, three offsets removed | 0.5 mV | 0.223 mV [C] | 0.364 mV [C] | 0.298 mV [C] | met |
| sadc_offset: sub-ADC latch offset sigma, 30 mismatch samples | 10 mV | 7.14 mV [C] | | | met |
| startup: bias within 2% after a 1 us supply ramp | 2 us | 1.20 us [C] | 1.31 us [C] | 1.11 us [C] | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 [C] | | | met |
| x_floor (own row): lowest X level in T1 | at least 0.05 V | 0.115 V [C] | 0.120 V [C] | 0.121 V [C] | met |
| transfer_spare_long (own row): spare of the longest coarse ramp, input -VREF/4 - 2 mV | at least 4 ns | 21.42 ns [C] | 12.71 ns [C] | 19.57 ns [C] | met |
| core_residue (signoff/core.toml): drawn core alone, six transfers | 0.5 mV | 0.142 mV [C] | 0.146 mV [C] | 0.353 mV [C] | met |
| fast_clock_stretch: dc error at 30 MHz (stretch, `make stretch`) | 1 LSB at tt | 0.52 LSB, 0.601 mW [B] | | | met in [B] |
| model_sndr, model_agreement, logic_bench, flow_* | | | | | not built yet |

Run [C]: `.ci/run` in a clean clone of commit d1c535b with an empty HOME and ../shared beside it,
which ran `make signoff` (signoff/adc.toml, then signoff/core.toml, SIGNOFF PASS for core and
SIGNOFF OPEN for adc with only the rows of the next step open) in 21 minutes on eight cores
and 151 CPU-minutes in all. Run [B]: the same at commit 22267e5, 28 minutes and 188
CPU-minutes, in which the dc point at -0.31 V failed its operating point at fast (mended by the
current tolerance, doc/notes/run-speed.md); its 30 MHz dc bench was still part of CI then. Power
at slow and fast is printed for reference only. The residue offsets (first transfer, MDAC A,
MDAC B) are 0.29, 0.15 and 0.27 mV at tt, 0.11, -0.07 and 0.05 mV at slow, and 2.17, 1.14 and
1.19 mV at fast. The stretch row was measured in [B] and is not part of [C].

The crossed corners (fast and slow, hot at 1.14 V, and MOS against passives) were run once outside
CI with `make crossings` (doc/crossings.md). Two rows miss there and are listed in signoff/pending
(doc/notes/crossing-misses.md): the residue at ss, -40 C with low passives (0.541 mV, from the
first transfer alone) and the core bench at ss, 105 C, 1.14 V (2.64 mV, its wrong-way slot); the
whole converter meets the residue at that second corner from +0.127 V and +0.125 V (0.387 mV). The core bench over
30 fixed-seed mismatch samples at tt (`make core-mismatch`, extracted core, doc/core-mismatch.md)
holds core_residue in every sample, 0.13 to 0.45 mV, while its constant offset spreads from -5.0
to 11.8 mV (sigma 3.95 mV), which the residue rows remove.

### Run time

CPU time of each ngspice run of run [C] (single-threaded; the runner reports it per bench as
`cpu_point_s`). The machine ran every bench side by side, so these are above what a quiet core
gives by 10 to 20 %.

| bench | runs a corner | CPU a run, tt | slow | fast |
|---|---|---|---|---|
| transfer | 4 single transfers | 56.8 s | 55.1 s | 56.5 s |
| residue | 5 conversions | 194 s | 195 s | 192 s |
| dc | 8 conversions | 186 s | 187 s | 191 s |
| sadc | 30 samples at tt | about 13 s | | |
| core (core.toml) | one deck | about 60 s | about 60 s | about 60 s |

| full run | commit | wall, eight cores | CPU-minutes |
|---|---|---|---|
| first landing, `.ci/run` | 6f08379 | 86 min | 621 |
| [B] | 22267e5 | 28 min | 188 (one dc point missing) |
| [C] | d1c535b | 21 min | 151 |
| [D] | 5df3b2f | 25 min | 172 |

Run [D] is the last full run: `.ci/run` in a clean clone of commit 5df3b2f in a folder with
capitals in its name (/tmp/CiRun.wsTL, which d_cosim's lower-casing had broken before, see
doc/notes/rtl-cosim-vvp-path.md), exit 0, with every figure of the results table the same as in
[C]; its ngspice runs took 52 to 53 s a single transfer and 206 to 229 s a conversion. The count of
runs behind these figures is in doc/notes/run-count.md. A two-core machine runs [D]'s 172
CPU-minutes in about 90 minutes.

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V |
| INP, INN | in | analog input, 0.35 to 0.85 V each, through 50 ohm |
| VREFP, VREFN, VCOM | in | 0.85 V, 0.35 V, 0.6 V from a buffered source through 10 ohm |
| CLK | in | 25 MHz, one phase per period |
| RST_N | in | synchronous reset, the first phase after it is S |
| CODE[9:0] | out | corrected code, offset binary |
| VALID | out | one period high per new CODE |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | the gdstk script that draws the core, and its plots |
| `design/` | gm/ID tables from ngspice sweeps, design-time decks, the configurations run outside CI |
| `benches/` | sign-off benches and the measurement code they use |
| `rtl/` | the sequencer, its Icarus bench, its d_cosim wrapper and d_cosim bench |
| `signoff/` | the configurations (adc, core), the locked limits copies and `pending` |
| `tests/` | pytest for the measurement code, with `cases/`, and the planted faults in `faults/` |
| `doc/` | design review table and design notes |
