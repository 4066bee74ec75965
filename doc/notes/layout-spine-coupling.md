# Wire load and coupling in the drawn comparator

## Failure

The first wiring of the core ran every Metal2 track to a Metal3 spine at the right edge of the
cell, with the spines side by side 0.6 um apart, and gave every net a track of its own. The layout
was DRC and LVS clean, but Magic's extraction of cmp gave 333.5 fF of wiring, with 37.5 fF between
O1N and O1P, 24.8 fF between O2N and O2P and 12.6 fF from the detector output DET to O1P. A fast
DET edge coupled into one side of the first stage is a kickback that the threshold would see. In
all, O1P and O1N carried 68.8 and 77.1 fF and the stage-3 nodes O3 and D3 62.4 and 39.2 fF, against
the 2 fF a node that the schematic estimates. In design/cmp_loop.sp (see layout-loop-delay.md) the
coarse detection then took 2.78 ns with a 194 mV overshoot at X, and E2 did not end in the 30 ns
run.

## Fix

Three changes in `layout/core.py`, each checked with `signoff run signoff/core.toml --only
drc,pex`:

| change | cmp wiring | O1P, O1N in all | O3, D3 in all | O1N to O1P |
|---|---|---|---|---|
| first wiring | 333.5 fF | 68.8, 77.1 fF | 62.4, 39.2 fF | 37.5 fF |
| spines beside the middle of their pins | 166.4 fF | 21.2, 22.6 fF | 21.9, 11.8 fF | 6.3 fF |
| the three stages and the detector PMOS in one row of wells, the NMOS row turned so its gates face them, tracks sharing levels, stage 3 under its load | 144.1 fF | 19.6, 21.2 fF | 9.9, 6.2 fF | 6.8 fF |

The second stage's outputs carry 11.1 and 9.4 fF, DET 3.8 fF, and no DET to O1P coupling is above
1 fF. The input pair is drawn with eight fingers of 5 um a side (the schematic has four of 10 um)
to halve the height of its row, and LVS merges the fingers. Most of what remains on O1P and O1N is
the coupling to the tail node S1 along the drain strips of the input pair (6.6 and 8.5 fF) and
between the two clamps' strips.
