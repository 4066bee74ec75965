# Preset and DAC step: order and length

Starting the preset and the DAC step on the same edge still let XP dip to
about 0 V at full scale (transfer bench, +0.495 V), because the DAC switch
turned on about 0.2 ns after the preset switch (one more gate, and a 24 um
PMOS gate to charge). For that moment C1's bottom plate floated and X took
the whole preset step through CF.

The preset now waits for a DAC window to be open (the preset latch's set
stack includes TRB or WB), so the bottom plate is driven before OUT moves.
That made the preset start about 0.8 ns after T4, and with the old T5 end it
no longer settled: OUT stopped about 90 mV short of -VREF/2 - 100 mV, residues
just above VREF/4 then began above their preset, and the E2-from-above path
gave a 6 mV error on one point of the residue bench. The preset now ends at
T6, which is about 0.8 ns after T5, and the boost follows it through the
latch's slower set path. The ramp start, T7, sits about 2 ns after T6.

At the slow corner the first full sign-off run showed no preset at all: the
four-device set stack, opened only from the DAC window's rise to T5, was too
weak against the latch keeper at -40 C and let go before the latch flipped.
The stack is now 2 um wide and open until T6 (swdrv design run at slow: the
preset lasts 1.35 ns and ends before the boost).

Still open: with the wider, faster stack the preset now follows the DAC window
latch within about 0.3 ns, ahead of the DAC switches themselves (a NAND3 with
a 1 um stack drives the 24 um PMOS), and X dips again during the preset. The
full sign-off run of this state gives x_min_v of 0.044 V at tt, 0.031 V at
slow and -0.049 V at fast, under the 0.05 V goal. The next step is to start the
preset window at T5, about 1.3 ns after the DAC step, and lengthen T5 to T6.
