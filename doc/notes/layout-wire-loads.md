# Estimated wire loads in the drawn schematics

## Failure

`signoff run signoff/core.toml --only drc,lvs` stops the LVS of cmp and rampctl before any
comparison: "the schematic holds ideal elements, which can't be drawn". The items are the
estimated wire loads (XCW1 to XCW6 in cells/cmp.spice, XCW1 to XCW4 in cells/rampctl.spice), kit
`cparasitic` capacitors that stand in for wiring while a block is simulated from its schematic.
cells/ramp.spice has none, and its LVS matches (20 devices, 10 ports).

## Fix

A drawn block loses its estimated wire loads, because the extracted netlist carries the real
wiring: the XCW lines go from cells/cmp.spice and cells/rampctl.spice. With copies of the two
schematics without those lines (build/diag/, not committed), signoff's LVS matches the drawn cells
(cmp 22 devices and 8 ports, rampctl 28 devices and 6 ports). The extracted wiring that replaces
them is larger than the estimate of 1 to 2 fF a node, for example 19.6 and 21.2 fF on O1P and O1N
and 11.1 and 9.4 fF on O2P and O2N (Magic's extraction in `signoff run signoff/core.toml --only
pex`), so the estimates say little about the drawn cells (layout-loop-delay.md).
