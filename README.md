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

Every figure below is from the schematic (transistor level, kit models, estimated wire loads); no
block is drawn yet. Each names the run that made it.

| row | limit | tt | slow | fast | status |
|---|---|---|---|---|---|
| dc_error_typ: code error after offset removal, eight DC inputs | 1 LSB at tt | 0.52 LSB (offset 0.46 LSB) [A] | | | met |
| dc_error: the same at every corner | 2 LSB | 0.52 LSB [A] | 2.18 LSB (offset -1.20 LSB) [A] | 0.404 LSB (offset 1.90 LSB) [A] | not met at slow |
| power, with reference charge at 1.2 V | 0.8 mW at tt | 0.649 mW [A] | (0.482 mW) [A] | (0.959 mW) [A] | met |
| transfer_spare: time left in T1 after the fine phase, input +VREF/4 + 2 mV | at least 4 ns | 27.78 ns [A] | 19.89 ns [A] | 29.25 ns [A] | met |
| residue: departure from 2 Vin - D VREF after offset removal, 12 inputs | 0.5 mV | 0.5005 mV (offset 0.24 mV) [A] | 0.933 mV (offset 0.96 mV) [A] | 0.479 mV (offset 2.04 mV) [A] | not met at tt and slow |
| sadc_offset: sub-ADC latch offset sigma, 30 mismatch samples | 10 mV | 8.98 mV [A] | | | met |
| startup: bias within 2% after a 1 us supply ramp | 2 us | 1.20 us [A] | 1.31 us [A] | 1.11 us [A] | met |
| logic_reset: unknown outputs after reset in Icarus | 0 | 0 [A] | | | met |
| fast_clock_stretch: dc error at 30 MHz (stretch) | 1 LSB at tt | 0.52 LSB, 0.659 mW [A] | | | met |
| x_floor (own row): lowest X level in T1 | at least 0.05 V | 0.044 V [A] | 0.031 V [A] | -0.049 V [A] | not met |
| model_sndr, model_agreement, logic_bench, flow_* | | | | | not built yet |

Run [A]: the full sign-off run, `signoff run signoff/adc.toml` through `.ci/run` in a clean
clone of commit 6f08379, which ended SIGNOFF OPEN in about 40 minutes on eight cores. Other
figures from the same run: the spare at full scale is 24.2, 22.5 and 26.8 ns and just below
+VREF/4 25.5, 19.3 and 27.7 ns (tt, slow, fast). One conversion takes about 8.5 minutes of one
core at tt.

Rows still unmet, and parts not built yet, are listed in `signoff/pending`, which CI prints.

## Use

The project needs `signoff`, the sign-off tool installed on the design machines, besides ngspice
45 with XSPICE d_cosim, Icarus Verilog and the IHP SG13G2 kit under `$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the
pending list.

```
make signoff      # the main job: build from source, then every check of the specification
make test         # the tests of the measurement code
```

`make` alone builds the sequencer image for d_cosim and the gm/ID tables. `make rtl-test` runs the
sequencer's Icarus bench. `.ci/run` does all of this from a clean clone.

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
| `design/` | gm/ID tables from ngspice sweeps, design-time decks |
| `benches/` | sign-off benches and the measurement code they use |
| `rtl/` | the sequencer, its Icarus bench and its d_cosim wrapper |
| `signoff/` | the configuration, the locked limits copy and `pending` |
| `tests/` | pytest for the measurement code, with `cases/` |
| `doc/` | design review table and design notes |
