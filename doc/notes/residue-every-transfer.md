# Residue of every transfer at typical

The first residue bench measured only the first transfer of MDAC A, at twelve inputs, and gave
0.50 mV at tt. The bench now measures every transfer T1 to T9 of whole conversions for both MDACs,
each against the level its capacitor held when its top plate opened and its own frozen digit. One
conversion from -0.13 V at tt (schematic, design run of `benches/adcrun.py residue --vin -0.13`
with the bench's first form, which read the held level 0.1 ns after the top-plate switch's gate
crossed VDD/2 and took VREF as 0.5 V) gave 0.80 mV:

| transfer | T1 | T2 | T3 | T4 | T5 | T6 | T7 | T8 | T9 |
|---|---|---|---|---|---|---|---|---|---|
| digit | -1 | +1 | 0 | 0 | 0 | -1 | +1 | -1 | +1 |
| error, mV | 0.00 | +1.05 | +0.20 | +0.38 | +0.17 | -0.56 | +0.81 | -0.56 | +1.09 |

The error followed the digit (about 0.2 + 0.77 D mV). Reading the charge at X from the plate and X
levels of the same run, three parts were found.

- The ladder draws 10 uA through the bench's 10 ohm reference resistors, so the reference at the
  converter's pins is 0.4998 V. That is 0.2 D mV of the error. The bench now takes VREFP - VREFN
  at the pins during each transfer, because the DAC uses the pins' reference.
- The held level was read too late. The sampling capacitor's OUT link opens at T1 together with
  its top-plate switch, and the bootstrap's turn-off kicks both floating plates down by about
  0.2 V within 0.3 ns. The charge stays, but the plates' parasitics then change the voltage across
  the capacitor by up to 0.6 mV, depending on the level. The bench now reads the held level as the
  top-plate switch's gate falls to VREFN + 0.1 V.
- The kick started before the top plate was open. The link's enable led the top-plate switch by
  one inverter (TRA was driven from SMPAN in the switch driver), so part of the bootstrap's kick on
  the bottom plate reached the top plate while it was still tied to VREFN, and a level-dependent
  charge was taken in. Driving TRA from the latch and SMPAN from TRA (a design run of the same
  conversion) took the deviation from 0.40 to 0.33 mV. The reworked switch driver makes SMPAN from
  TRA, so the top plate opens first (doc/notes/swdrv-device-count.md).

Recomputed from the same run's waveforms with the bench's present form, the deviation is 0.40 mV
(MDAC A 0.09 mV, MDAC B 0.40 mV, first transfer alone). This is a reading of run data, not a
bench run. A design run of the bench's present form on the same circuit gave 0.3995 mV. The
bench's own figures for the whole first-input set, with the mended converter and the extracted
core, are in the README.

At the slow corner the same conversion gave errors of -11.9 to +3.8 mV (8.0 mV after the three
offsets), the fault of design-review case L1, and two runs that differed only in the solver's step
limit gave errors that differed by several millivolts transfer by transfer. The cause was the X
link and the coarse pair (doc/notes/core-slow-later-transfers.md).
