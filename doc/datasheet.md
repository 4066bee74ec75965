# Cyclic ADC datasheet

This IP, built in IHP SG13G2, converts a differential voltage into a 10-bit offset-binary code
every 400 ns (2.5 MS/s). It is meant
for supply and load-current telemetry in a power-management chip, runs from one 1.2 V supply and
takes its references, common mode and 25 MHz clock from outside. The whole converter is
transistors on the kit's sg13_lv MOS, rppd resistors and cap_cmim capacitors, with a synthesisable
SystemVerilog sequencer.

## How it works

The converter is a cyclic (algorithmic) ADC without an opamp. In place of a residue amplifier, one
threshold-detection comparator watches the summing node X while a pair of switched current
sources ramps the output OUT, first with a coarse current I1 (phase E1) until X crosses its
threshold and then back with I2 = I1/8 (phase E2) until it crosses again. When the ramp stops,
charge conservation on the feedback capacitor CF leaves OUT at 2 Vin - D VREF, where D is the
1.5-bit digit (-1, 0 or +1) that a sub-ADC decided with thresholds at +-VREF/4. Two MDACs (C1 and
C3, both 0.5 pF like CF) take turns: while one transfers its charge, the other samples OUT, so the
residue goes round the loop nine times with no sample-and-hold.

Before each ramp the output is preset below the residue it is heading for. The preset level is
chosen by the digit (multi-level input-tracking boosted preset): -VREF, lifted to about
-VREF/2 - 100 mV by boost capacitors for a digit of 0 or +1, or pushed to about -VREF - 150 mV for
-1. The coarse ramp therefore only has to cover part of the range, and a full-scale residue still
ends well inside its 40 ns phase. During E2 the comparator carries a designed threshold shift, so
that X ends on the level at which the capacitors were sampled and the fine overshoot adds no
constant to the residue.

The sequencer counts the phases, captures each digit that the switch driver froze and used, and
forms the code from the ten digits D0 to D9: with Y the sum of D_k 2^(9-k), CODE is
(Y + 1024) >> 1, clamped to 0 to 1023. The digits are redundant, so a sub-ADC offset well below
VREF/4 costs no code, and the preset's 100 mV margin covers twice the 4-sigma sub-ADC offset.

## Ports

| port | direction | description |
|---|---|---|
| INP, INN | in | analog input, 1 Vpp differential about VCOM, each pin 0.35 to 0.85 V |
| VREFP, VREFN | in | references, 0.85 V and 0.35 V (VREF = 0.5 V differential) |
| VCOM | in | common mode, 0.6 V |
| CLK | in | 25 MHz clock, one phase a period |
| RST_N | in | synchronous reset, active low, read on the falling CLK edge, after which the first phase is S |
| CODE[9:0] | out | corrected code, offset binary, changes on a falling CLK edge |
| VALID | out | high for one period with every new CODE |
| VDD, VSS | supply | 1.2 V and ground, for analog blocks and logic alike |

The subcircuit is `adc` in cells/adc.spice, with the ports in the order INP INN VREFP VREFN VCOM
CLK RST_N CODE9 ... CODE0 VALID VDD VSS. In every bench the sequencer runs as RTL in Icarus through
ngspice's d_cosim, so CODE and VALID come from digital bridges that swing from 0 to VDD with 100 ps
edges into 5 fF. The same sequencer goes through the kit's stock OpenROAD flow (flow/flow.py), whose
route and slack figures are in the results table.

## Operating conditions

| quantity | value |
|---|---|
| supply VDD | 1.14 to 1.26 V, 1.2 V typical |
| temperature | -40 to 105 C |
| input | +-VREF differential (1 Vpp) about VCOM |
| VREFP, VREFN, VCOM | 0.85, 0.35 and 0.6 V from a buffered source through 10 ohm each |
| input source | 50 ohm a pin |
| clock | 25 MHz, 100 ps edges from 50 ohm |
| LSB | 2 VREF / 1024 = 0.977 mV differential |

The references and the clock come from the bench and do not follow the corner. The sign-off
corners are tt (tt MOS, 1.2 V, 27 C, typical passives), slow (ss, 1.14 V, -40 C, worst-case
passives) and fast (ff, 1.26 V, 105 C, best-case passives).

## Timing of a conversion

A conversion is ten periods of CLK: the sample phase S, then nine transfers T1 to T9 of 40 ns
each, so one conversion starts every 400 ns (2.5 MS/s). In S, OUT follows the input through
bootstrapped switches while C1 and CF sample it and X is reset to VREFN. The input is held when
the top plates open, about 0.5 ns after the rising edge that starts T1. The sub-ADC that fires at
the start of T1 decides D0 from the held input, and each later transfer's sub-ADC decides the next
digit from the residue before it; D9 is decided at the start of the following S.

The sequencer sets the phase levels on the falling edge, and the switch driver makes every
accuracy edge from the rising edge with a chain of inverter delays. One switch sets each sampling
instant: the X reset in S, and the sampling capacitor's top-plate switch in a transfer. The input
switches, then the OUT links, then the sub-ADC clock open only once a gate that reads that switch's
own gate has seen it off (cells/release.spice, doc/notes/sampling-order.md), so no corner can
reorder them. The ramp starts once DET reads the side that the preset chose, armed about 2 ns after
the boost; if DET still reads the other side at the fallback edge, the boost steps down once more
before the ramp runs (cells/rampstart.spice, doc/notes/core-ramp-start.md). At tt a phase (T9
into S, the driver's bench) runs as follows (driver-alone bench, `python3 design/swdrv_check.py
--corners tt` at commit a222e3c, schematic, 87.9 s of CPU):

| step, from the rising CLK edge | tt |
|---|---|
| old X link opens | 0.43 ns |
| top plates of the sampling capacitor open | 0.49 ns |
| new X link closes | 0.92 ns |
| sub-ADC fires | 1.26 ns |
| digit frozen, DAC step | 3.32 ns |
| preset of OUT | 4.77 to 7.91 ns |
| boost | 8.86 ns |
| ramp start, E1 (DET reading low) | 10.83 ns |

The same check flags FL at the start of T2 as a 2 ps pulse: read from its waveform, FL's rising
edge pauses for about 10 ps at exactly VDD/2 with a 0.4 mV dip before it goes on to the rail, which
the check's crossing count reads as two edges. It is not a second edge of the digit.

E1 then runs until the comparator trips, and E2 until it trips back. The rising edge of the next
phase forces both off, so a missed crossing cannot carry a running source into the next phase. The
first transfer from +0.127 V (digit +1, residue just above its preset) in the whole converter
looks as follows.

<!-- plots.py transfer begin -->
Generated by doc/plots.py from run [K] (commit a5a5641), transfer bench at tt, input +0.127 V (extracted core, rest schematic).

| step, from the rising edge of T1 | time |
|---|---|
| ramp start (START) | 10.84 ns |
| coarse phase E1 ends | 12.82 ns |
| fine phase E2 ends | 19.68 ns |
| spare in the 40 ns phase | 20.32 ns |

![First transfer at tt](transfer.png)
<!-- plots.py transfer end -->

CODE and VALID change on the falling edge in the middle of the S phase that follows T9, 9.5
periods (380 ns) after the input was held and 10.5 periods after the start of its own S. VALID
stays high for one period, and CODE holds until the next VALID. After reset the first S yields no
code.

## Results

Every row of signoff/adc.limits.toml, the project's own rows of signoff/adc.toml and the core's
row of signoff/core.limits.toml are listed below with the figures of one full sign-off run. The
comparator, ramp control and ramp sources (cmp, rampctl, ramp) are simulated as extracted from
their layout (capacitance only) in every whole-converter row. Every other block is simulated from
its schematic with junction areas and estimated wire loads, which the tables call "extracted core,
rest schematic". signoff's own table (spec/table.md) calls the whole-converter rows met on the
schematic. Its notes in report.json name bias, ladder, sadc, bootsw and swdrv as the blocks
simulated from their schematic, and the column "simulated on" is taken from those notes.

The figures come from run [K] of the README: `.ci/run` in a clean clone of commit a5a5641, which
ran `make signoff` on signoff/adc.toml and signoff/core.toml. Rerunning `make datasheet` on a later
run replaces the table and the curves. The model rows come from the real-number model
(rtl/cyclic_adc_model.sv); its parameters come from block runs at the same corner (the core bench
without mismatch, extracted core, shared by the samples, and in each sample the kit capacitors and
`.noise` decks of the comparator and the sampling network), and the column names the views of
those runs. The agreement row compares the model
with the whole converter (extracted core, rest schematic) one transfer at a time.

<!-- plots.py results begin -->
Generated by doc/plots.py from run [K] (commit a5a5641) of signoff/adc.toml and signoff/core.toml. Every figure in the tables comes from that run.

| row | limit | unit | tt | slow | fast | simulated on | run | status |
|---|---|---|---|---|---|---|---|---|
| transfer_spare | at least 4 | ns | 20.32 | 18.4 | 21.84 | extracted core, rest schematic | [K] | met |
| dc_error_typ | at most 1 (tt only) | LSB | 0.392 |  |  | extracted core, rest schematic | [K] | met |
| dc_error | at most 2 | LSB | 0.392 | 0.56 | 0.56 | extracted core, rest schematic | [K] | met |
| residue | at most 0.5 | mV | 0.3305 | 0.3225 | 0.388 | extracted core, rest schematic | [K] | met |
| sadc_offset | sigma at most 10 over 30 samples at tt | mV | 7.139 (sigma of 30 samples) |  |  | schematic | [K] | met |
| power | at most 0.8 (tt only) | mW | 0.6019 |  |  | extracted core, rest schematic | [K] | met |
| startup | at most 2 | us | 0.9339 | 1.338 | 1.252 | extracted core, rest schematic | [K] | met |
| model_sndr | at least 55 over 30 samples at tt | dB | 59.2 (worst of 30 samples, 59.2 to 59.49) |  |  | model, parameters from extracted core, rest schematic | [K] | met |
| model_sndr_stretch | at least 58 over 30 samples at tt (stretch) | dB | 59.2 (worst of 30 samples, 59.2 to 59.49) |  |  | model, parameters from extracted core, rest schematic | [K] | stretch, measured |
| model_agreement | at most 0.5 | LSB | 0.6628 | 0.258 | 0.9366 | model against transistors, parameters from extracted core, rest schematic | [K] | open (signoff/pending) |
| fast_clock_stretch | at most 1 (tt only) (stretch) | LSB | not run |  |  |  |  | stretch, not run |
| logic_bench | at most 0 (tt only) |  | 0 |  |  | RTL | [K] | met |
| logic_reset | at most 0 (tt only) |  | 0 |  |  | RTL | [K] | met |
| flow_violations | at most 0 (tt only) |  | 0 |  |  | layout | [K] | met |
| flow_setup | at least 0 (tt only) | ns | 15.03 |  |  | layout | [K] | met |
| flow_hold | at least 0 (tt only) | ns | 0.1301 |  |  | layout | [K] | met |
| x_floor | at least 0.05 | V | 0.1141 | 0.1055 | 0.1174 | extracted core, rest schematic | [K] | met |
| transfer_spare_long | at least 4 | ns | 15.01 | 10.69 | 18.59 | extracted core, rest schematic | [K] | met |
| oxide_stress | at most 1.65 | V | 1.442 | 1.382 | 1.517 | extracted core, rest schematic | [K] | met |
| sampling_order | at least 0 | ps | 90.6 | 123.2 | 70.9 | schematic | [K] | met |
| core_residue | at most 0.5 | mV | 0.3376 | 0.3274 | 0.3876 | extracted core, rest schematic | [K] | met |

Figures that the benches print beside their rows in the same run (extracted core, rest schematic):

| figure | unit | tt | slow | fast |
|---|---|---|---|---|
| dc offset removed | LSB | -0.156 | -0.5 | 1.5 |
| power (the row holds at tt only) | mW | 0.6019 | 0.4395 | 0.8997 |
| residue constant, first transfer | mV | -0.6565 | -1.015 | 1.602 |
| residue constant, MDAC A | mV | -0.7235 | -1.155 | 1.599 |
| residue constant, MDAC B | mV | -0.7735 | -1.119 | 1.552 |
<!-- plots.py results end -->

The last digit D9 is decided with the same +-VREF/4 thresholds as the others, so every code
transition sits 0.25 LSB early (an input of -0.3 V gives code 205 where the ideal real code is
204.3). The dc rows remove it with the constant offset, which the table above lists beside the
code error.

The residue row measures every transfer of the dc bench's ten whole conversions against
2 Vin - D VREF, where Vin is the level held by the capacitors that carry it into the transfer: the
charge at X over C + CF, read as the last switch on the sampled node opens
(doc/notes/held-level.md). It removes three constants apart (the first transfer's, MDAC A's later
transfers' and MDAC B's), because the first transfer carries about 2.1 times the end error of X and
every later transfer about once. The conversions start from -0.481, -0.31, -0.127, -0.123, +0.011,
+0.123, +0.125, +0.127, +0.31 and +0.481 V: both sides of each threshold, one input on +VREF/4 and
one 19 mV in from each end, whose first transfers hold up to 0.48 V of either sign, so one set of
conversions a corner gives the codes, the power and the residue over the whole residue range. The
curve shows each transfer's error with its constant removed, and the legend gives the constants.

![Residue at tt, slow and fast](residue.png)

## Power

The dc bench measures only the total, from the supply and the three reference sources, with the
charge drawn from the references counted at 1.2 V. The split by block comes from a separate run of
one conversion at tt (`make power-split`, design/power_split.py), in which the blocks of `adc` are
lifted to the top level of the deck unchanged and ngspice's `.probe` measures the current into
every supply and reference pin. The ladder's current, which flows from VREFP to VREFN, is counted
with the sub-ADCs; the reference charge is what the MDACs, the preset and the boost draw from the
references. The sequencer runs as RTL in every bench, so its power is not included in the power
row. The kit's OpenROAD flow reports it for the placed and routed sequencer (flow/flow.py, run
[J], the flow's own default switching activity, layout): 93.2 uW at fast and 61.8 uW at slow, with
every register carrying its asynchronous reset. Even the fast figure added to the converter's 0.602 mW at tt gives
0.695 mW, inside the 0.8 mW row.

<!-- plots.py power begin -->
Generated by doc/plots.py from design/power_split.txt, which `make power-split` wrote at commit a222e3c: one conversion at tt from +0.011 V (code 523), extracted core, rest schematic, 212 s of CPU.

| block | power | share |
|---|---|---|
| comparator | 293.9 uW | 48.9 % |
| ramp sources | 191.5 uW | 31.8 % |
| ramp control | 5.0 uW | 0.8 % |
| bias | 20.5 uW | 3.4 % |
| sub-ADCs and ladder | 28.3 uW | 4.7 % |
| switch driver and bootstrap switches | 39.2 uW | 6.5 % |
| reference charge | 23.0 uW | 3.8 % |
| total | 601.3 uW | |

![Power by block](power.png)
<!-- plots.py power end -->

The split ran at commit a222e3c, the circuits of run [J]. Its total (0.601 mW at +0.011 V, code 523)
is within 0.1 % of the dc bench's mean over its ten inputs in run [J] (0.602 mW). Against the
architecture's budget, the same split puts the ramp sources above theirs (about 160 uA against
110 uA) and the switch driver, bootstrap switches and ramp control below theirs (about 37 uA against
70 uA), with the total at 0.60 mW against the 0.8 mW row.

## Model

rtl/cyclic_adc_model.sv is a real-number SystemVerilog model around the real sequencer. At the
rising edge that ends S it samples the input with its kT/C noise; in each transfer the
transferring MDAC's sub-ADC compares the held level v with +-VREF/4 plus its latch offsets, and the
residue is (1 + C/CF) v - (C/CF) D VREF with C = C1 or C3, plus that MDAC's constant offset (the
first transfer's apart) and a noise term. The digits go to rtl/cyclic_seq.sv, which forms CODE as
on the chip. Every parameter comes from block runs at the same corner, none is typed in: C1/CF and C3/CF from
the sample's draw of the kit capacitors, the gain and the three offsets from the core bench's first
four slots without mismatch, run once a corner and shared by the samples (extracted core: a first
transfer of each digit sign at the two ends of the range, and MDAC B's own transfers there,
doc/notes/model-nominal-core.md), the comparator's noise and the sampling network's noise from the
sample's `.noise` decks. ngspice has no periodic noise analysis, so the noise
terms are estimates from `.noise` of the comparator with its preamps and of the sampling network,
and the bench says so.

In run [J] (tt, 30 fixed-seed mismatch samples; run [K] gives the same noise terms and ratios and SNDR 59.20 to 59.49 dB) the comparator's input-referred noise was 106 to
115 uV rms, carried to the residue with a noise gain of 2.24 to 2.26, the input sampling 95.8 uV
rms and the next capacitor's kT/C 136 uV rms, which add 276 to 291 uV rms to each residue. C1/CF
and C3/CF ranged from 0.9992 to 1.0011, and SNDR at -1 dBFS and 1.249 MHz from 59.20 to 59.48 dB
(SFDR 77.4 to 84.6 dB, ENOB 9.54 to 9.59). The model reaches 59 dB rather than the 61.9 dB of an
ideal 10-bit quantizer because of these noise terms, which are comparable to the 282 uV rms of the
quantization step (0.977 mV / sqrt 12).

Outside CI, `make model-records` (commit a222e3c, tt, nominal parameters from one run of the model
bench) converts a 65536-point slow ramp, DNL -0.220 to +0.235 LSB and INL -0.133 to +0.133 LSB with
no missing code, and sweeps the input frequency: SNDR 59.41, 59.28, 59.36, 59.32 and 59.34 dB at
61.6, 305.8, 611.0, 916.1 and 1249.4 kHz.

The model uses ideal sub-ADC thresholds (latch offsets set to zero): the 1.5-bit redundancy
corrects any sub-ADC decision error within +-VREF/4, far beyond the latch offset of the sadc row,
and the agreement bench feeds the model the transistors' own frozen digits, so neither model
figure depends on the latch offsets. The model bench prints that it sets them to zero.

The agreement bench (model_agreement) feeds the model, one transfer at a time, the level that the
transistors' capacitors held (the same held level as the residue row), their frozen digit and
that transfer's reference at the pins, over two whole conversions from +-0.481 V at each corner,
and counts the difference in LSB of 2 VREF / 1024. In run [K] it misses at tt and fast (0.663 and
0.937 LSB; slow 0.258 LSB). The later transfers at tt and fast sit low against the MDAC B constant
that the core bench measures on its own transfers, and X still moves in both benches between the
held level's read and the new X link. Nine attempts are recorded in doc/notes/model-agreement.md,
and the row is listed in signoff/pending.

<!-- plots.py model begin -->
Generated by doc/plots.py from the model's outputs: the linearity of model, `make model-records` at tt with nominal parameters, commit a222e3c, and the model bench's tt_sample_1 of run [K] (commit a5a5641).

![Model linearity](model-linearity.png)

![Model spectrum](model-spectrum.png)
<!-- plots.py model end -->

## Layout of the core

The shared comparator, ramp control and ramp sources are drawn with gdstk (layout/core.py) and
plotted by layout/plot.py.

| comparator (cmp) | ramp control (rampctl) | ramp sources (ramp) |
|---|---|---|
| ![cmp](../layout/cmp.png) | ![rampctl](../layout/rampctl.png) | ![ramp](../layout/ramp.png) |

## What was not run

ngspice has no periodic noise analysis, and its devices are silent in transient, so no transistor
row above contains noise. The converter's noise is an estimate from `.noise` of the comparator
(about 115 uV rms at tt and 170 uV at 105 C, doc/notes/cmp-noise-hot.md) and the kT/C of the
capacitors, and it reaches a figure only through the real-number model (model_sndr, at tt over 30
mismatch samples). The model's SNDR row runs at tt only, as the specification sets it; the model
was not run over mismatch at slow or fast.

The sign-off corners are tt, slow and fast. The crossed corners that the ranges allow (ss and ff
MOS at 105 C and 1.14 V, and MOS against passives) run outside CI with `make crossings`, last at
commit a222e3c, whose circuits are those of run [J]; their results are in doc/crossings.md
(extracted core, rest schematic), with each block's shortest bench and two conversions a corner
rather than the sign-off's benches. Every whole-converter row holds there (residue 0.108 to
0.300 mV, transfer spare at least 11.5 ns, sampling order at least 71.6 ps, oxide stress at most
1.517 V, start-up with the real loads 1.19 to 1.33 us). The drawn core's bench, with its preset as long
as the switch driver's, meets core_residue at all four crossings (0.212 to 0.411 mV at commit
a5a5641, doc/notes/crossing-misses.md).

The stretch row at 3 MS/s from a 30 MHz clock runs outside CI with `make stretch` and is not part
of run [J]. Its last run, at commit 93fe451 (the circuits of run [F], before the defined start
state, extracted core, rest schematic, 1237 s of CPU), gave 0.52 LSB after removing an offset of
0.46 LSB, and 0.602 mW, against 1 LSB: met. It was not rerun on the circuits of run [J].

Mismatch enters the transistor rows only through the sub-ADC's 30 samples; it enters the model
through each sample's capacitor ratios and noise, while the core bench's gain error and offsets
come from its nominal run at the corner (doc/notes/model-nominal-core.md). The drawn core's bench over 30 fixed-seed
mismatch samples at tt was run outside CI (`make core-mismatch`, doc/core-mismatch.md). The power
split covers one input at tt only. The sequencer's power comes from the flow's report with its
default activity, not from a simulation of the converter's own switching. The logic bench and the
flow run once, without corners: the logic bench is RTL, and the flow times the slow and fast
corners in one run.
