# Runs that the rows force

Every row runs at tt, slow and fast unless the lock names fewer corners, benches share no
results, and each [[fault]] reruns its row at every corner. One whole conversion is about 485 ns
of simulated time and one single transfer about 140 ns.

| configuration | bench | runs | conversion equivalents |
|---|---|---|---|
| adc | transfer | 4 single transfers at 3 corners | about 4 |
| adc | residue | 5 conversions at 3 corners (7 since doc/notes/residue-full-range.md) | 15 (21) |
| adc | dc | 8 conversions at 3 corners | 24 |
| design/stretch.toml (outside CI) | dc30 | 8 conversions at 30 MHz, tt only | about 7 |
| adc | sadc | 30 mismatch samples of a 4 us deck, tt only | |
| adc | startup | 3 short decks | |
| adc | logic | one Icarus run | |
| core | core | 3 corners, and again for its planted fault | |
| next step | agreement | 1 or 2 conversions at 3 corners | 3 to 6 |
| next step | model | 30 samples of the core bench and the model | |

The whole-converter part is about 43 conversion equivalents in CI once the 30 MHz stretch row runs
outside it (`make stretch`), and 46 to 49 with the agreement bench. Measured in the full sign-off
run of commit d1c535b (README, run [C]; extracted core, switch driver of 165 MOS, 100 ps step cap,
every bench side by side on eight cores):

| run | CPU |
|---|---|
| one conversion (residue and dc benches, all corners) | 186 to 195 s |
| one single transfer (transfer bench, all corners) | 55 to 57 s |
| sadc, 30 samples at tt | about 6.6 min |
| core configuration, three corners and its two faults | about 8 min |
| whole run, `.ci/run` | 151 min |

The first landing's conversion took 8.5 minutes of one core at tt; the switch driver's rework
(doc/notes/swdrv-device-count.md) and the step cap (doc/notes/run-speed.md) brought it to about
3. At 151 CPU-minutes a two-core machine needs about 80 minutes. The next step's model bench must
keep each of its 30 samples to about a minute of the core bench to stay near 180 in all.
