# Coupling between long tracks in the comparator

## Failure

The first wiring of the core ran every Metal2 track to a Metal3 spine at the right edge of the
cell, with the spines side by side 0.6 um apart. The layout was DRC and LVS clean, but Magic's
extraction of cmp gave 333.5 fF of wiring, with 37.5 fF between O1N and O1P, 24.8 fF between O2N
and O2P and 12.6 fF from the detector output DET to O1P. A fast DET edge coupled into one side of
the first stage is a kickback that the threshold would see.

## Fix

Each spine is placed beside the middle of its net's pins and moved sideways in 0.6 um steps only
where it would overlap another spine, so tracks are short and spines of unrelated nets rarely run
side by side. The same extraction then gave 166.4 fF of wiring in cmp (ramp 325.6 to 134.7 fF,
rampctl 129.3 to 73.5 fF), 6.3 fF between O1N and O1P, and no DET to O1P coupling above 1 fF. The
cells also became narrower (cmp 39.1 to 31.2 um, ramp 56.4 to 48.7 um).
