# Coarse source and sink did not match

The coarse PMOS source was a single low-overdrive device (8 units of a 16u/0.5u diode fed from one
VBN unit) and the coarse NMOS sink seven plain VBN units, sized so that the two matched at tt.
At the slow corner they did not: `design/ramp_headroom.sp` gives 56.5 uA for the source and
70.9 uA for the sink (25 %). In a whole conversion at slow with -0.13 V in (design run of
`benches/adc_tb.sp` over three phases), the output common mode fell by 74 mV during the first
transfer's 0.9 V coarse ramp, and X followed it through CF (see core-slow-later-transfers.md).
The drain swing of the plain devices at each E1 edge also kicked VBN by about 7 mV, which then
recovered through the 0.5 pF decoupling during the fine phase.

The coarse pair is now built like the fine pair: eight VBP units (32u/1u) under a VBPC cascode
(64u/0.5u) and eight VBN units (8u/1u) under a VBNC cascode (32u/0.5u). The first try drew the
NMOS as two 4 um fingers and gave 8.66 times the 1 um unit at tt and 9.75 at slow, because the
unit is a narrow device. With eight 1 um fingers the ratio is 7.99 at every corner.

| corner | source at 0.6 V | sink at 0.6 V | I1/I2 | source at OUTP 0.85 V | at 0.90 V | at 0.95 V |
|---|---|---|---|---|---|---|
| tt | 77.6 uA | 74.1 uA | 7.99 | 76.2 uA | 74.4 uA (-4.1 %) | 70.8 uA |
| slow | 58.0 uA | 56.8 uA | 7.99 | 57.1 uA | 55.5 uA (-4.3 %) | 51.9 uA |
| fast | 113.7 uA | 108.4 uA | 7.98 | 110.4 uA | 107.4 uA (-5.6 %) | 102.4 uA |

The table is from `design/ramp_headroom.sp` (schematic, bias cell included), run beside a
corner.inc written by `design/kit.py` for each corner. At the slow corner with OUTP at 0.9 V,
which is +VREF plus the overshoot and some margin, the source still delivers 96 % of its mid-level
current. The sink keeps 99 % down to OUTN = 0.3 V at slow and 89 % at fast. During E2, VBN now
moves by about 1 mV instead of 7 mV.