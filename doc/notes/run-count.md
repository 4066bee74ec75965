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

## One set of conversions a corner

The residue row is read on every transfer of the dc bench's conversions (figure
`dc.max_deviation_mv`), so the residue bench is gone and the dc bench converts ten inputs that keep
its coverage: -0.481 and +0.481 V (19 mV in from full scale, first residues near -0.46 and
+0.46 V), -0.127, -0.123, +0.123 and +0.127 V on either side of the thresholds, +0.125 V exactly on
one, and -0.31, +0.011 and +0.31 V between them. Ten inputs take five rounds on two cores and three
on eight, as eleven would take six and three.

The runs of the sign-off after the change are below. The CPU before is run [F]'s per bench (README,
run time). The estimate after scales a conversion by 0.907 to 0.976 and a single transfer by 0.60
to 0.68, the share that starting S at the first rising edge removes (2.4 to 9.3 % of a conversion
and 32 to 40 % of a single transfer, as the design review measured it), and takes the agreement
bench's conversions 5.3 % shorter because they end after T9 (doc/notes/run-speed.md).

| configuration | bench | runs before | runs after | CPU-min, [F] | CPU-min after |
|---|---|---|---|---|---|
| adc | dc | 8 conversions at 3 corners | 10 conversions at 3 corners | 81.5 | 92.5 to 99.6 |
| adc | residue | 7 conversions at 3 corners | none | 71.8 | 0 |
| adc | transfer | 4 single transfers at 3 corners | the same | 9.9 | 5.9 to 6.7 |
| adc | agreement | core bench and 2 conversions at 3 corners | the same, conversions ending after T9 | 18.0 | 15.7 to 16.8 |
| adc | model | 30 samples at tt of 3 decks | the same, the 3 decks side by side | 22.0 | 22.0 |
| adc | model under the MDAC capacitor fault | 30 samples of 3 decks | the same | about 22 | 22.0 |
| adc | sadc | 30 samples at tt | the same | 6.5 | 6.5 |
| adc | flow | one ORFS run | the same | 1.4 | 1.4 |
| both | the rest of [F]'s 239: startup, logic, the sequencer fault, the core configuration, builds and tests | | | about 6 | about 6 |
| | total | 51 conversions, 12 single transfers, 60 samples | 36 conversions, 12 single transfers, 60 samples | 239 | 172 to 181 |

A model sample's three decks are the core bench's first three slots (42.3 s at tt), the
comparator's `.noise` (1.2 s) and the sampling networks' `.noise` (0.2 s), measured in one
nominal model run (`signoff sim signoff/adc.toml model --corner tt --samples 0`, commit 429f4ef,
extracted core, rest schematic, two cores). The core bench therefore sets a sample's time, and
running the `.noise` decks beside it shortens a sample by about 1.4 s only.

## Two-core estimate

Run [G] took 221 CPU-minutes held to two cores for the work that took 239 in [F], so the estimate
above becomes 159 to 167 CPU-minutes on two cores. signoff runs a configuration's checks first and
its faults last. Its rows take as many runs at once as the process has cores, started in the
order of the configuration's benches (a command bench's corner or sample counts as one), and in the
fault stage each fault gets the cores divided by the number of faults, with the affinity left as
it is (seen with a configuration of sleeping command benches under `taskset -c 2,3`: two runs at a
time, then each of two faults one run at a time).

- Builds and tests before the sign-off: about 3 minutes.
- The adc configuration's rows: about 134 to 142 CPU-minutes, 67 to 71 minutes with both cores busy.
  The dc and agreement benches now come first, so the short samples of the model and sadc benches
  fill the cores at the end.
- The adc fault stage: the model fault's 30 samples of about 41 s one after another, about 20
  minutes. The sequencer fault and the whole core configuration (about 6 minutes on two cores in
  [F2]) run on the other core meanwhile, because `make signoff` starts the other configurations
  once adc's fault stage has begun.

That gives 90 to 94 minutes on two cores, against 124 in [G] and the target of 100, with little
margin. On eight cores the rows are bound by about 140 CPU-minutes over eight cores and by the dc
bench's three rounds of four conversions a corner, and the model fault runs four samples at a time,
so about 27 minutes.

Run [H] of the README (commit a3ee2eb, `.ci/run` in a clean clone held to two cores) measured the
two-core figure: 97 minutes and 177 CPU-minutes in all, with the adc rows taking 71 minutes and its
fault stage 26 (the model fault's samples averaged 50 s, longer than the 41 s assumed above,
because the core bench gained a fourth slot). The eight-core figure was not measured.
