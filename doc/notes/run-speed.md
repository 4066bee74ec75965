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
differed by several millivolts transfer by transfer, because the converter itself is not
repeatable there yet (design-review case L1), so the cap cannot be judged at slow until that is
mended; the benches keep the 20 ps step until then.
