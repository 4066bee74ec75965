# Phase counter advanced twice per clock edge in the converter

In the first whole-converter run the phase after S came out even, so the
driver treated T1 as a sampling phase and C1 never transferred. The sequencer
alone had passed its demo deck.

Cause: the d_cosim input bridge had separate thresholds (0.5 V and 0.7 V).
Between them it reports an unknown state, and a falling clock edge through the
band is the two transitions 1 to X and X to 0, each a negedge in the RTL. The
demo's ideal clock has no time point inside the band, so it never showed. In
the converter the clock node is loaded by the switch driver, the solver puts
time points on the edge, and the phase counter advanced twice.

Fix: one threshold at VDD/2 (in_low = in_high = 0.6 V) in rtl/seq.spice, so
the bridge never reports unknown on a clean edge.
