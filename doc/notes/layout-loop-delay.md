# Comparator loop delay after extraction

## Failure

The comparator and ramp control were sized with estimated wire loads of 1 to 2 fF a node. With
their extracted netlists (Magic, capacitance only, from `signoff run signoff/core.toml --only
pex`) the coarse detection is 29% slower in the design bench design/cmp_loop.sp (tt, ideal bench
ramp of 70 mV/ns up and 9 mV/ns down), run outside sign-off with its two `.include` lines pointed at
build/signoff/core/netlists/:

| netlists | coarse delay (E1 falls after X crosses) | overshoot at X | E2 length | X at the end of E2 |
|---|---|---|---|---|
| schematic cmp and rampctl | 0.773 ns | 54.1 mV | 6.43 ns | -3.5 mV |
| extracted cmp, schematic rampctl | 0.947 ns | 66.2 mV | 7.94 ns | -5.0 mV |
| schematic cmp, extracted rampctl | 0.825 ns | 57.6 mV | 6.90 ns | -4.3 mV |
| extracted cmp and rampctl | 0.998 ns | 69.7 mV | 8.41 ns | -5.7 mV |

Runs with the schematic plus added node capacitance (20 fF on O1P and O1N, 12 fF on O2P and O2N,
20 and 10 fF on O3 and D3) put the cost at about 4 ps per fF on O1P and
O1N, 7 ps per fF on O2P and O2N, and 5 ps per fF on O3 with D3. The end of E2 moves 2.2 mV lower,
which the E2 threshold shift (XMSH) was trimmed to cancel on the schematic.

## Fix

The layout was changed to cut the wire load (layout-spine-coupling.md), which brought the
extracted coarse delay from 2.78 ns with the first wiring and 1.123 ns with the spines beside their
pins to 0.998 ns. What remains is for the
circuit: the transfer spare and the trim of XMSH must be taken from the extracted core, which
every row does once the cells are listed with their layout, and the wire-load estimates in the
schematics are too low for the first stage (about 20 fF drawn).
