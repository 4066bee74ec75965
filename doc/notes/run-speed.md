# Solver settings of the whole-converter benches

Each setting was tried on one whole conversion from -0.13 V (design runs of
`benches/adcrun.py residue --vin -0.13`, schematic, single-threaded, on an otherwise lightly loaded
machine) and compared transfer by transfer with the bench as it was (`tran 20p`, which also caps
the internal step at 20 ps, method gear, reltol 1e-4).

| setting | CPU at tt | largest residue move at tt | CPU at slow | code |
|---|---|---|---|---|
| as it was | 332 s | | 270 s | |
| step capped at 100 ps | 231 s | 0.024 mV | 188 s | unchanged at tt |
| step capped at 100 ps, reltol 1e-3 | 125 s | 0.29 mV | not run | |

The 100 ps cap keeps every residue within 0.05 mV at tt and runs 1.44 times faster. reltol 1e-3
moves residues by up to 0.29 mV and is not used. At the slow corner the residues of the two runs
differed by several millivolts transfer by transfer, because the converter itself was not
repeatable there (design-review case L1), so the cap could not be judged at slow then.

Once the X links and the coarse pair were mended and the switch driver reworked (extracted core,
commit d0479f8 with the switch driver of 165 MOS), the same conversion was run again with both
steps:

| corner | CPU, 20 ps | CPU, 100 ps cap | largest residue move | code |
|---|---|---|---|---|
| tt | 261 s | 173 s | 0.034 mV (T3) | 374 in both |
| slow | 264 s | 157 s | 0.037 mV (T1) | 374 in both |

Every transfer moved by less than 0.05 mV and the code did not move, so the benches cap the step
at 100 ps (`tran 100p ... 0 100p` in benches/adc_tb.sp).

## Operating point at fast

In the full sign-off run of commit 22267e5 the dc point at -0.31 V failed at the fast corner:
gmin stepping, source stepping and the transient operating point all stopped ("timestep too
small"), and the run gave no code. A current tolerance of 10 pA (abstol 1e-11, against the default
1 pA) lets that operating point converge. The same conversion from -0.13 V with both tolerances
(design runs, extracted core) moved no transfer by more than 0.006 mV at tt and 0.009 mV at slow,
and gave code 379 at both corners with both, so the benches use abstol 1e-11.

## Two cores

A CI machine may have only two cores. `.ci/run` of commit 015f896 in a clean clone, held to two
cores with `taskset -c 6,7` on the eight-core machine, took 130 min of wall time and 232
CPU-minutes (run [F2] of the README), above the 120 minutes a CI run may take: the adc
configuration's rows took 102 min, its two faults 21 min (the model bench's 30 samples again)
and the core configuration 6 min. Three ways to make a conversion cheaper were tried on the
residue bench's conversion from -0.481 V (design runs, each ngspice pinned to its own core, the
rest of the machine partly loaded):

| setting | CPU at tt | CPU at slow |
|---|---|---|
| as the benches run (step cap 100 ps, method gear, reltol 1e-4) | 183 s | |
| step cap 150 ps | 174 s | 173 s |
| step cap 200 ps | 184 s | 162 s |
| KLU as the linear solver (ngspice `option klu`), a dc conversion from +0.011 V | 151 s against 149 s | |

None is worth its risk: the solver's own truncation-error control, not the cap, sets most steps,
and KLU solves this circuit no faster than the default sparse solver. The cost sits in the
circuit's own switching over the 485 ns of a conversion. With each bench's job count taken from the cores it may use (commit dd0ec56, run [G]) the
two-core run took 124 min and 221 CPU-minutes, still above the limit. The CI time on two cores
stays open in signoff/pending (ci_two_cores).

The residue and agreement benches both convert +0.481 and -0.481 V on the whole converter at
every corner (six conversions, about 20 CPU-minutes a run): sign-off runs each bench in its own
folder and the benches share no results, so neither can read the other's waveforms. Merging the
two, so that the agreement bench is the only one that converts those inputs, would need the
residue row to come from the agreement bench, whose name the lock fixes as `residue`; it is
not done.
