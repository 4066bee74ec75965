# E2 threshold shift trimmed on the extracted core

## Failure

XMSH sets the comparator's threshold shift in E2 so that the fine overshoot ends with X on its
sampled level. It was trimmed to 0.8 um on the schematic. The drawn comparator is slower
(layout-loop-delay.md), and with the extracted core X ended 2.2 to 3.0 mV below its sampled level
at tt in `signoff run signoff/core.toml`, an offset of -6.06 mV at OUT.

## Fix

Design runs of `benches/core.sp` at tt (`design/core_run.py --cells`, extracted comparator with
XMSH edited in its netlist, schematic ramp control and ramp) gave the slope of the trim:

| XMSH width | X off, six slots |
|---|---|
| 0.6 um | -3.64 to -3.78 mV |
| 0.8 um | -1.98 to -2.14 mV |
| 1.0 um | -0.30 to -0.46 mV |

That is about 8.4 mV of X for each um. With the drawn ramp of layout-ramp-steering.md, XMSH is
now 1.2 um (12 uA, a shift of about 10 mV), with its dummy DUMS at the same size. On the
extracted core X then ends +0.05 to +0.16 mV from its sampled level at tt, -0.04 to +0.09 mV at
slow and +0.88 to +1.16 mV at fast (core-extracted-residue.md). The trim moves every slot by the
same amount: in a design run at fast, 1.0 um in place of 1.1 um changed each slot's error by
-2.44 to -2.56 mV and max_deviation_mv by 0.03 mV.

On the schematic alone the larger shift overshoots (an offset of 9.0 mV at fast with 1.1 um),
because the schematic carries none of the wire load that the shift now cancels.

The comparator's other figures, from `design/cmp_bench.py delay noise wrongway --corner tt` with
the schematic and, through CMP_CELL, with the extracted netlist of the sign-off run:

| figure | schematic, XMSH 0.8 um | schematic, XMSH 1.2 um | extracted, XMSH 1.2 um |
|---|---|---|---|
| coarse delay at 66 mV/ns | 0.573 ns | 0.573 ns | 0.818 ns |
| fine delay at 8.5 mV/ns | 0.782 ns | 0.782 ns | 1.059 ns |
| input-referred noise in E2 | 119.7 uV rms | 120.6 uV rms | 110.5 uV rms |
| wrong-way recovery, +180 mV back to -10 mV | | 0.902 ns | |
