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

## One set of conversions, and the cores kept busy

Each change below was run once at tt on two cores (`taskset -c 2,3`, extracted core, rest
schematic) beside the figure it replaces. The machine was shared with other work in both cases,
so CPU seconds compare only roughly across runs, and exactly only side by side.

| change | before | after |
|---|---|---|
| conversions a corner | 15: the dc bench's 8 and the residue bench's 7 | 10, the dc bench's |
| dc bench at tt | 1640 s for 8 conversions, and 1442 s for the residue bench's 7 [F] | 1718 s for 10 (172 s each) |
| codes at tt | offset 0.46 LSB, largest error 0.52 LSB [F] | offset 0.244 LSB, largest error 0.304 LSB |
| power at tt | 0.594 mW [F] | 0.5932 mW |
| residue row at tt | 0.3445 mV, constants 0.11, 0.20 and 0.14 mV, residue bench [F] | 0.3495 mV, constants 0.1155, 0.184 and 0.1404 mV, dc bench |
| one agreement conversion, +0.481 V, two runs side by side | 152.6 s, run to the code at 485 ns | 144.5 s, ended after T9 at 460.5 ns |
| agreement bench at tt | 361 s [F], core bench before the conversions | 360.8 s, core bench in the first free slot |
| a model sample's decks at tt | 43.7 s, one after another | 42.3 s (the core bench's), side by side |
| configurations in `make signoff` | adc, then core | core from adc's fault stage on |

The dc run is `taskset -c 2,3 signoff sim signoff/adc.toml dc --corner tt --out build/dc_tt` at
commit a2d1fda. Its codes are 19, 194, 382, 386, 523, 638, 640, 642, 829 and 1004 for the ten
inputs from -0.481 to +0.481 V. Taken alone, the residue bench's seven inputs among them give
0.3445 mV with constants 0.1105, 0.201 and 0.1404 mV, the figures of [F] to the last digit, so the
dc bench reads the transfers exactly as the residue bench did. The row moves to 0.3495 mV because
of the new +0.31 V input, whose first transfer lies 0.3495 mV above the first transfer's constant
(the first transfer of -0.127 V lies as far below it).

The agreement run is `taskset -c 2,3 signoff sim signoff/adc.toml agreement --corner tt --out
build/ag_tt` at commit 429f4ef: residue_error_lsb 0.4296, against 0.430 in [F]. Its two
conversions took 155 and 168 s and its core bench 38 s. The two conversions compared side by side
were design runs of `benches/adcrun.py`'s run_point from +0.481 V with `timing("dc", 40.0)` and
`timing("dc", 40.0, readout=False)`. They read the same held level and OUT at every transfer to
the last printed digit. The end of the run saves 5.3 % of a conversion, as the kit notes give for
reading the code after T9. On two cores the core bench starts as soon as one conversion ends, so
the bench took 193 s of wall time against about 206 s with the core bench first.

The transfer bench, whose runs end after T1 and so never reach the readout parameter, was run
the same way at commit 6e80573 (`signoff sim signoff/adc.toml transfer --corner tt`): spare 21.325 ns,
longest coarse ramp 16.169 ns and X floor 0.1152 V, the figures of [F], in 147.2 s of CPU.

## Device count after the sampling and ramp-start repairs

The sampling release, the armed ramp start and the protected bootstrapped switch add about 130 MOS
to the converter. One transfer-bench point (+0.127 V, tt) was run with ngspice's `rusage all` on
the circuits of commit 09f5330 (release and ramp start, old bootstrapped switch), each run pinned
to its own core: 29.4 s of analysis, of which 25.8 s is matrix load (device evaluation), 2.1 s
factoring and 0.5 s solving. Against the same point at commit 4fa3d9c (release only) it took
5 % more iterations and 17 % more time, and a paired run of the whole transfer bench against
commit cf99413 took 28 % more CPU (135.2 against 105.9 s). KLU as the solver (28.96 s), device
bypass (29.9 s) and trtol=10 (33.8 s) gave nothing, because the cost is the evaluation of the
OSDI PSP103 devices. The protected switch then adds six MOS to each of ten instances. In run [J]
a conversion took about 45 % more CPU than in run [H] (README, run time).
