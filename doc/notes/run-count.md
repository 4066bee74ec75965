# Runs that the rows force

Every row runs at tt, slow and fast unless the lock names fewer corners, benches share no
results, and each [[fault]] reruns its row at every corner. One whole conversion is about 485 ns
of simulated time and one single transfer about 140 ns.

| configuration | bench | runs | conversion equivalents |
|---|---|---|---|
| adc | transfer | 4 single transfers at 3 corners | about 4 |
| adc | residue | 5 conversions at 3 corners | 15 |
| adc | dc | 8 conversions at 3 corners | 24 |
| adc | dc30 | 8 conversions at 30 MHz, tt only | about 7 |
| adc | sadc | 30 mismatch samples of a 4 us deck, tt only | |
| adc | startup | 3 short decks | |
| adc | logic | one Icarus run | |
| core | core | 3 corners, and again for its planted fault | |
| next step | agreement | 1 or 2 conversions at 3 corners | 3 to 6 |
| next step | model | 30 samples of the core bench and the model | |

The whole-converter part is about 50 conversion equivalents today and 53 to 56 with the agreement
bench. The figures measured so far (schematic except where named, `time` of `signoff sim`, on a
machine shared with other runs, so they move by 10 to 20 %):

| run | CPU |
|---|---|
| one conversion at tt, switch driver of 297 MOS, 20 ps step | 5.5 min |
| one conversion at tt, switch driver of 165 MOS, extracted core, 20 ps step (residue bench, 5 conversions) | 4.6 min |
| one single transfer at tt, 165 MOS, extracted core (transfer bench, 4 points) | 1.4 min |
| sadc, 30 samples at tt | 6.6 min |
| core configuration, whole run with its two faults | 7.3 min |

At 4.6 CPU-minutes a conversion the whole-converter part is about 230 CPU-minutes, above the
180 that a two-core machine can run in 120 minutes. The 100 ps step cap of doc/notes/run-speed.md
would bring it to about 160. The README records what each full run took.
