# Start state of the converter

The converter now starts as a chip does. RST_N is low from power-up, every latch of the switch
driver is held at a rail by it, and the first rising CLK edge after its release starts S. Before
this change the whole-converter benches started with the sequencer's outputs undefined, the
driver ran a spurious even transfer at the first edge, and T1 began from whatever state that
transfer left.

## What the sequencer gave at the operating point

d_cosim sets every output to 0 when it is initialised and runs Icarus only from the first time
step, and the Icarus shim reports an output only when its value changes. The sequencer's
registers start unknown and stay unknown until a reset edge, so no change is reported and PO and
PS sit at 0 V at the operating point, not at the out_undef level. With PO and PS both low the
driver's EVN reads an even phase, so the first rising edge ran an even transfer. This was
measured in a small deck (the sequencer alone, RST_N low through 50 ohm, CLK resting):
PO = PS = 0 V at the operating point and at 1 ps.

The shim also sets every input to 0 before the first Verilog process runs and passes only later
changes. A RST_N that is low from power-up therefore never makes the falling edge that an
asynchronous reset waits for: with the reset made asynchronous and nothing else changed, the
same deck kept PS at 0 V through 130 ns, and the registers stayed unknown after the release.

## Construction

| part | what it does in reset |
|---|---|
| `rtl/cyclic_seq.sv` | every register is cleared asynchronously by a low RST_N, PS high and PO low; release acts on the first falling edge after RST_N rises |
| `rtl/cyclic_seq_cosim.sv` | simulation only: holds the sequencer's reset input high for the first picosecond, so a RST_N that is low at power-up arrives as an edge |
| `rtl/seq.spice` | PS = PS_rtl or not RST_N, PO = PO_rtl and RST_N, in XSPICE gates, so both are defined from the operating point on |
| `cells/swdrv.spice` | RST_N holds the phase register, digit freeze, M and boost latches in their S state and CKB low, and closes C3's X link |

No synchroniser is used on the release. RST_N is specified as a synchronous input, timed by the
host against the rising edge like FH and FL, and the registers act on the falling edge half a
period later; the flow checks recovery and removal against the SDC's input delays. The flow
maps the 28 registers to sg13g2_dfrbpq_1.

The driver's reset holds the state that S itself writes, so a clock that runs during reset writes
what the reset holds and never fights it (PS is high, so EVN is low and no write stack conducts).

| latch | held at | device |
|---|---|---|
| phase register ODDQ, EVENQ | 0, 0 (S) | PMOS on ODDQN and EVENQN |
| digit freeze FH | 0 | PMOS on FHN |
| M, FL | 0, 1 (digit 0) | PMOS on FL |
| boost BST | 1 (step-up level of digit 0) | PMOS on BST |
| sub-ADC clock CKB | 0 (precharge) | RST_N is an input of CKB's NAND in the release cell (cells/release.spice) |
| sub-ADC clock CKA | 0 | follows ODDQ |

Each PMOS is 1/0.13 um against the 0.3/0.25 um pull-down of the latch inverter it overrides.
Seven devices were added to the driver's 173. In reset XRST is high, so C1 and X track the input
and VREFN as in S. TRA was high in reset too, with C3's DAC at VCOM, until the sampling release
(doc/notes/sampling-order.md) kept TRA low in S and reset: C1's top plates now reach VREFN through
their X link and the X reset, and C3's DAC is off, so C3's bottom plates float under top plates
held at VREFN. CKB rises when RST_N is released, so sub-ADC B decides on the input about 10 ns before S, which is the decision it makes in every S
(the digit that closes the previous conversion, discarded after a reset).

## Bench and runner

benches/adc_tb.sp releases RST_N at a quarter period (10 ns) with a 100 ps edge through 50 ohm,
and the first rising edge at 20 ns starts S. benches/adcrun.py's `timing()` derives every time
from the period: T1 at 1.5 periods (60 ns), the transfer bench ends at 100.5 ns (140.5 ns
before), and power is averaged over S to the next S (20 to 420 ns). The bench prints the level of
each driver latch node, FH, FL, BST, PO, PS, CKA, CKB and the four sub-ADC outputs half a
nanosecond before the first edge as `result start_NAME`.

benches/startstate.py holds the two checks that every converter run, the model bench's decks and
design/core_run.py now apply. A log that holds `Note: Transient op started`, which ngspice writes
when its operating point failed and it fell back to a transient one (tests/cases/startstate has
the log of a deck whose operating point was made to fail), fails the run. A converter run fails
when any start level lies more than 10% of the supply from both rails, or is missing or
unreadable.

## Results

Transfer bench (`taskset -c 0,1 signoff sim signoff/adc.toml transfer --corner C`), schematic
with the extracted core. Before is commit 2f73226 at tt in this worktree and run [F] at slow and
fast; after is commit d0e384f.

| figure | tt before | tt after | slow [F] | slow after | fast [F] | fast after |
|---|---|---|---|---|---|---|
| spare_ns | 21.325 | 21.312 | 19.80 | 19.861 | 22.63 | 22.629 |
| spare_below_ns | 21.362 | 21.365 | | 19.87 | | 22.649 |
| spare_full_ns | 16.784 | 16.787 | | 13.56 | | 20.028 |
| spare_long_ns | 16.169 | 16.194 | 12.66 | 12.485 | 19.56 | 19.56 |
| x_min_v | 0.1152 | 0.1153 | 0.130 | 0.1282 | 0.121 | 0.1207 |
| CPU of the bench | 139.8 s | 117.2 s | 189 s | 140.4 s | 201 s | 146.6 s |

The tt runs were made side by side at one time, so their CPU times compare: the shorter start
saves 16%. After the bias start-up change (commit aab138f, doc/notes/bias-startup.md) the bench
gave at tt 21.316, 21.365, 16.788 and 16.191 ns and 0.1153 V (105.6 s), at slow 19.861, 19.873,
13.561 and 12.486 ns and 0.1282 V (95.9 s), and at fast 22.630, 22.650, 20.027 and 19.561 ns and
0.1207 V (110.7 s), on a quieter machine. The slow and fast runs shared the two cores with short start-up runs. The first
transfer's figures move on purpose, because before they came from one arbitrary start state.

On the waveforms of the four tt points, E1, E2 and START stay below 1 mV before S and through S
(before: both enables and START reached the supply and OUT swung by up to 0.86 V before S), and
every printed start level is within 1 mV of its rail. At the operating point (the run's initial
transient solution) ODDQ, EVENQ, FH, M, BSTN, CKA and CKB are below 1 uV and their complements at
the supply, and no run fell back to a transient operating point.

The logic bench and the reset test pass on the changed sequencer (`make rtl-test`, `make
cosim-test`, and `taskset -c 0,1 signoff sim signoff/adc.toml logic`: 0 failures, 0 unknown
outputs after reset). The flow (`signoff sim signoff/adc.toml flow`, layout, commit ad559bc)
routes with 0 violations; worst setup slack 15.03 ns (15.19 ns in [F]) and hold slack 0.130 ns
(0.131 ns), and the sequencer's power is 61.8 uW at slow and 93.2 uW at fast, against 55.6 and
84.2 uW in [F], because every register now carries its reset. The driver-alone bench
(`python3 design/swdrv_check.py --corners tt,slow,fast`, schematic) passes with the reset in place.

Two whole conversions at tt (a design run of `benches/adcrun.py dc --vin -0.481 0.125` on the
netlist of the transfer run at commit aab138f, held to cores 0 and 1) pass both checks and give
codes 20 and 640, with 149 s of CPU a conversion and 0.594 mW. Review D1 reported code 19 or 18
at -0.481 V depending on the length of the old start-up; the ideal code of this input is 19.46 LSB,
and with the offset of about 0.46 LSB at tt it lands within 0.1 LSB of the edge between 19 and
20, so small shifts flip it.

## C3's top plates at power-up

The first agreement and dc runs with this start state (design runs at tt on the merged tree,
commit 4f8c608) found the first transfer of +-0.481 V off by 1.8 LSB, odd in the input, and the dc
bench's residue at 1.948 mV with a code error of 1.044 LSB. The held level was right (0.480985 V)
and X ended where it should, but the charge on X had changed by 0.9 fC between the sampling instant
and the end of T1. In reset C3 is idle: its top-plate switch and X link are off, so its top plates
floated from the operating point (0.082 V), and its DAC held the bottom plates at VCOM. In the
first S sub-ADC B decides on the input and C3's DAC steps to that digit, which pulled one top plate
to -0.16 to -0.26 V. The off X link TXB (gate at 0 V) then saw 0.16 to 0.26 V of gate to source and
leaked X's charge into C3 through S and T1. In a normal S, C3 opens at VREFN and its DAC step leaves
its top plates above about 0.1 V, so this happens only after reset.

Reset now also closes C3's X link (two devices on TXB: a series NMOS that lets RST_N block the
EVENQN pull-down, which only holds TXB low, and a 1 um PMOS pull-up). C3's top plates then sit on X,
which XRST holds at VREFN, and open there at the release, as in a normal S. With it the first
transfer of +-0.481 V agrees with the model within 0.12 LSB at tt (design runs of the agreement
bench at tt, slow and fast on the fixed tree). Nine devices in all were added to the driver's 173.

Not run for this change: the power split and the crossings' conversions.
