# The residue row over the whole residue range

**Failure.** The residue bench's five conversions started within 0.127 V of zero, so no transfer
it measured held more than about 0.28 V: the row said nothing about the outer half of the +-0.5 V
residue range, where the agreement bench's transistor side showed first-transfer errors of +0.31
and -0.39 mV at slow (design run, no offset removed).

**Cause.** A 1.5-bit residue 2 v - D VREF stays within about +-VREF/2 once the first digit has
been taken, so only inputs near full scale reach the outer range, and the bench had none.

**Fix.** benches/adcrun.py adds two conversions from -0.481 and +0.481 V to the residue points.
Their digits stay at -1 (or +1) for five transfers, so they measure residues of 0.46, 0.42, 0.35
and 0.20 V of both signs, first transfer and later ones alike. Design runs of the bench alone
(`signoff sim signoff/adc.toml residue --corner C`, extracted core, rest schematic, at the commit
after 0dae391):

| corner | five conversions, run [E] | seven conversions |
|---|---|---|
| tt | 0.345 mV | 0.3445 mV |
| slow | 0.309 mV | 0.429 mV |
| fast | 0.233 mV | 0.274 mV |

The row holds. The bench's CPU time grows from about 5 to 7 conversions a corner (1274, 1107 and
1255 s of CPU at tt, slow and fast in these runs), about 18 CPU-minutes a full run.

The full sign-off run [F] of the README (commit 015f896) gave the same three figures, with
1442, 1394 and 1469 s of CPU for the bench at tt, slow and fast on a fully loaded machine.
