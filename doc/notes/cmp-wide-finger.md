# Wide single-finger devices in the comparator

## Failure

The first comparator netlist drew the stage-1 tail as one finger of 40 um (l = 1 um). At tt it carried 17.6 uA where ten unit devices give about 96 uA, so stage 1 ran at a fifth of its current and its outputs sat at 50 mV. A width sweep against the unit PMOS showed the cause: the PSP model keeps its current density up to a finger width of about 12 um (2.39 uA/um at 10 um) and falls off beyond it (1.99 uA/um at 20 um, 0.44 uA/um at 40 um).

## Fix

Every device wider than 10 um is drawn with `ng` fingers of 10 um or less, with junction areas for the shared drains. The 40 um tail as four fingers carries 95.8 uA. The same rule applies to the ramp sources and any other wide mirror.
