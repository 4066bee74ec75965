# Fine-source steering in the drawn ramp

## Failure

With the extracted core, `signoff run signoff/core.toml` gave core_residue 0.904 mV at tt,
0.889 mV at slow and 1.205 mV at fast (limit 0.5 mV). The six slot errors at tt ran from -5.15 to
-6.96 mV and fell in step with the level at which OUT stops, about -1.9 mV per volt of OUT, which
no trim of the comparator removes.

Design runs of `benches/core.sp` at tt (`design/core_run.py --cells` with a folder that mixes
extracted and schematic cells, netlists from `--only pex`) put the slope in the ramp:

| cells from the extraction | max_deviation_mv | offset_mv |
|---|---|---|
| cmp only | 0.211 | -4.75 |
| rampctl only | 0.092 | -1.79 |
| ramp only | 0.943 | 0.21 |
| ramp without its wiring capacitance | 0.139 | 0.39 |
| ramp without the 5.0 fF between E2 and E2N and the other E1, E1N, E2, E2N couplings | 0.245 | 0.36 |
| ramp without the couplings of OUTP and OUTN to N1D, P1D, N2D, P2D | 0.943 | 0.21 |

The E2 and E2N spines ran side by side from the NMOS switch row to the PMOS switch row, past the
four rows of current sources, and the 5.0 fF between them sat across the 1 um / 0.5 um E2N
inverter. E2N then rose about 0.1 ns after E2 fell. In that gap the fine PMOS source's switch to
OUTN (XSP2, gate E2N) and its dump (XDP2, gate E2) were both on, so OUTN was discharged into VSS
through the two after the comparator had tripped. How much charge left depends on the level of
OUTN, which gives the slope. The NMOS side breaks before it makes at the end of E2 and has no such
path. The same overlap at the start of E2, and at the end of E1, comes before the fine crossing,
and the loop corrects it.

## Fix

Three changes, each in `cells/ramp.spice` and the table of `layout/core.py`:

| change | old | new |
|---|---|---|
| rows of the ramp | PMOS switches on top | PMOS switch row turned down and placed against the NMOS switch row, so E1, E2 and their inverses cross no current-source row (E2 to E2N 5.0 to 2.5 fF) |
| XI2P, XI2N (E2N inverter) | 1 um, 0.5 um | 3 um, 1.5 um |
| XDP2 gate | E2 | E2D, E2N inverted once more (new XI3P 1 um, XI3N 0.5 um), so XSP2 is off before XDP2 turns on |

Design runs at tt with the schematic comparator and ramp control: the new rows alone gave
0.627 mV, with the E2N inverter at 2 um / 1 um 0.412 mV, at 3 um / 1.5 um 0.330 mV and at 4 um / 2 um
0.293 mV.

The fast corner needed more (core-extracted-residue.md). There the fine sources' drains N2D and
P2D still swing by an OUT-dependent amount when E2 ends, and couple to OUT through their own
switch. Wider fine switches helped where narrower ones hurt, in design runs of the extracted core
at fast with the four widths scaled in the ramp's netlist:

| XSN2, XDN2 / XSP2, XDP2 | max_deviation_mv at fast |
|---|---|
| 0.5 / 1 um (both pairs halved, one pair at a time) | 0.647, 0.652 |
| 1 / 2 um | 0.540 |
| 1.5 / 3 um | 0.360 |
| 2 / 4 um | 0.308 |

The fine switches are now 2 um (NMOS) and 4 um (PMOS). Keeping the OUTP and N2D tracks, and the
OUTN and P2D tracks, a lane apart (`APART` in `layout/core.py`) took OUTP to N2D from 0.57 to
0.40 fF. Most of what remains of those couplings is inside the switch.
