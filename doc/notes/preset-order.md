# Preset and DAC step: order and length

Starting the preset and the DAC step on the same edge still let XP dip to
about 0 V at full scale (transfer bench, +0.495 V), because the DAC switch
turned on about 0.2 ns after the preset switch (one more gate, and a 24 um
PMOS gate to charge). For that moment C1's bottom plate floated and X took
the whole preset step through CF.

The next version made the preset wait for a DAC window to be open (the
preset latch's set stack included TRB or WB), so that the bottom plate was
driven before OUT moved.
That made the preset start about 0.8 ns after T4, and with the old T5 end it
no longer settled: OUT stopped about 90 mV short of -VREF/2 - 100 mV, residues
just above VREF/4 then began above their preset, and the E2-from-above path
gave a 6 mV error on one point of the residue bench. The preset was then
made to end at T6, about 0.8 ns after T5, with the boost following it
through the latch's slower set path and the ramp start, T7, about 2 ns
after T6.

At the slow corner the first full sign-off run showed no preset at all: the
four-device set stack, opened only from the DAC window's rise to T5, was too
weak against the latch keeper at -40 C and let go before the latch flipped.
The stack was widened to 2 um and left open until T6 (swdrv design run at
slow: the preset lasted 1.35 ns and ended before the boost).

With the wider, faster stack the preset then followed the DAC window
latch within about 0.3 ns, ahead of the DAC switches themselves (a NAND3
with a 1 um stack drives the 24 um PMOS), and X dipped again during the
preset. The full sign-off run of that state gave x_min_v of 0.044 V at tt,
0.031 V at slow and -0.049 V at fast, under the 0.05 V goal. The driver-alone
bench (design/swdrv_check.py with that driver and --ports-only, schematic,
tt) showed the cause: when PRE rose, the transferring capacitor's bottom
plate was still up to 90 mV from its DAC level.

Fix: the reworked driver starts the preset from the chain itself, at T5,
one long-channel stage after T4, and ends it at T6 (PRE = NOR3(PS, T5N,
T6)). Nothing waits on a latch any more, so the order holds at every corner
by construction. The preset lasts about 3 ns, because a 1.6 ns preset left
OUT's common mode high at the slow corner (doc/notes/swdrv-preset-common-mode.md).
The DAC step, the preset, the boost and the ramp start now come at these
times (driver-alone bench, design/swdrv_check.py, schematic, commit 0e52b68,
worst of four transfers):

| corner | DAC step to preset | preset | boost to ramp start | bottom plate when PRE rises |
|---|---|---|---|---|
| tt | 1.42 ns | 3.08 ns | 1.78 ns | within 2.5 mV |
| slow | 1.37 ns | 2.93 ns | 1.81 ns | within 3.7 mV |
| fast | 1.62 ns | 3.41 ns | 2.08 ns | within 1.7 mV |
| ss, 105 C, 1.14 V | 2.17 ns | 4.26 ns | 2.69 ns | within 2.6 mV |
| ff, 105 C, 1.14 V | 1.79 ns | 3.83 ns | 2.48 ns | within 1.8 mV |

The boost latch is written by PRE and then from the end of the preset
(PREN and T6) to the falling edge, so the boost always steps after the
preset switches have opened. The transfer bench with this driver
(`signoff sim signoff/adc.toml transfer`, schematic, commit 0e52b68) gives:

| corner | x_min_v | spare_ns | spare_below_ns | spare_full_ns |
|---|---|---|---|---|
| tt | 0.113 V | 24.73 | 24.71 | 20.76 |
| slow | 0.116 V | 24.70 | 23.75 | 20.00 |
| fast | 0.120 V | 25.11 | 25.10 | 22.52 |

The ramp now starts about 3 ns later at tt than before (10.3 ns against
7.1 ns), which the spare absorbs. If the comparator needs more time to
recover from the boost, T7 is the stage to lengthen (its MIM load, XL7).

## Since the armed ramp start

T7 and its MIM load are gone. The ramp start is now cells/rampstart.spice, armed about 2 ns after
T6 and fired once DET reads the side the preset chose, with a boost step-down and a late start as
fallbacks (doc/notes/core-ramp-start.md). The figures above are those of the fixed T7.
