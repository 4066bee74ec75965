# Residue of the extracted core

## Failure

`signoff run signoff/core.toml` (extracted cmp, rampctl and ramp, capacitance only) missed
core_residue at every corner before the changes of layout-ramp-steering.md and cmp-shift-trim.md:

| corner | max_deviation_mv | offset_mv | X off, six slots |
|---|---|---|---|
| tt | 0.904 | -6.06 | -2.24 to -3.00 mV |
| slow | 0.889 | -5.19 | -1.88 to -2.66 mV |
| fast | 1.205 | -5.55 | -1.88 to -2.86 mV |

## Fix

The changes are in layout-ramp-steering.md (switch rows, E2N inverter, delayed PMOS dump, wider
fine switches, track spacing) and cmp-shift-trim.md (XMSH at 1.2 um). The same run on the
extracted core then passes drc, lvs, pex and spec:

| corner | max_deviation_mv | offset_mv | X off, six slots |
|---|---|---|---|
| tt | 0.142 | 0.20 | +0.05 to +0.16 mV |
| slow | 0.146 | 0.05 | -0.04 to +0.09 mV |
| fast | 0.353 | 2.29 | +0.88 to +1.16 mV |

On the way there, with the fine switches still at 1 um and 2 um, the fast corner gave 0.540 mV.
Its slot errors fell with the level at which OUT stops, and design runs at fast
(`design/core_run.py --corner fast --cells`) split that figure:

| cells | max_deviation_mv |
|---|---|
| all schematic, comparator at the old 0.8 um shift | 0.334 |
| extracted ramp without its wiring capacitance, the rest schematic | 0.392 |
| extracted ramp, the rest schematic | 0.528 |
| extracted ramp without the couplings of OUTP and OUTN, the rest schematic | 0.428 |

About 0.33 mV of it is in the schematic at fast, and most of what extraction added was coupling
from the fine sources' drains (N2D, P2D) to OUT, which the wider switches reduce.

## Planted fault of the ramp

The fault tests/faults/ramp-fine-dump-phase.patch drives the fine sink's dump from E2. The spec
runs simulate the extracted ramp, so a slip in cells/ramp.spice alone leaves them unchanged: in
the sign-off run above, the patched copy gave 0.139, 0.146 and 0.360 mV against 0.142, 0.146 and
0.353 mV for the clean one, and the fault was not caught. The patch now makes the same slip in the drawing's table
too, and it only reaches the extracted netlist when the fault's entry in signoff/core.toml
rebuilds the GDS with `build = "python3 layout/core.py ramp"`, as the layout fault's entry does.
