# Bootstrapped switch: thin-oxide stress

## Design

While the switch is on, the boosted gate G and the bootstrap capacitor's top plate CTOP sit at
A + VDD, up to 1.9 V at fast with a full-scale input. The thin-oxide devices (sg13_lv) may see at
most 1.65 V gate to source or gate to drain (SG13G2 process specification), so every device of
cells/bootsw.spice whose gate or terminal meets G or CTOP is protected:

| device | role | gate while on | worst case while on |
|---|---|---|---|
| XM3 | joins CTOP to G | P, which follows the bottom plate | VGS about -VDD |
| XM11 | lifts P to VDD at turn-off | EN at VDD | P at A, below VDD |
| XM12 | ties P to the bottom plate | EN at VDD | bottom plate at A |
| XM13 | feeds G to the GN gate as GI | VDD | VGD = -A |
| XM7, XM8, XM16, XM17 | GN, the NOR of EN and GI | GI at most VDD | below VDD |
| XM5 | cascodes the gate discharge | VDD | VGD = -A |
| XM2 | recharges CTOP while off | G, with the well on CTOP | VGS = 0, VGD = A |
| XM4, XMS | bottom plate to A, pass device | G | VGS about VDD |

EN is ENB inverted inside the cell (XM9, XM10), so the ports (A B ENB VDD VSS) and the ten
instances in cells/mdac_core.spice and cells/mdac.spice are unchanged.

The bottom-plate reset XM1 still waits for the gate to fall at turn-off
(doc/notes/bootsw-turnoff.md). At turn-on it must not let go before G has started to rise: a
first version released it with EN, and the top plate's first charge into G then dragged the
bottom plate 0.39 V below ground, which put 1.56 V across XM12. GI can reach only VDD - Vt
(0.55 V at the slow corner), too low to switch an ordinary inverter there, so GN is a NOR whose EN
input is weak (0.15/0.6 um). At tt and fast GI releases the plate as G rises, and at the slow
corner the weak EN input does. The bottom plate now dips to -0.17 V, as it did before the change.

## Measurement

The transfer bench's full-scale point (+0.495 V, S and T1) saves the drain, gate and source of
every thin-oxide MOS of the converter and writes them to oxide.raw. benches/oxide.py flattens the
sign-off netlist and the parent cells from the bench's top instance, and benches/adcrun.py prints
the largest |VGS| or |VGD| as transfer.oxide_max_v with the device that sets it. The row
oxide_stress holds it to 1.65 V. A node missing from the waveforms, an unparsed device line, a
subcircuit that is not defined or an empty device list fails the bench.

## Results

Whole converter, transfer bench, extracted core with the other blocks from their schematics. The
before column is the same bench at commit 674dfa4 with cells/bootsw.spice of commit cf99413 in
the working copy, the after column is commit 8ae4478.

| corner | before | device | after | device | worst in bootsw after |
|---|---|---|---|---|---|
| tt | 1.867 V | XM3 of MDAC B's OUTP link (VGS) | 1.442 V | swdrv XW2A (VGD) | 1.348 V, XM12 (VGS) |
| slow | 1.825 V | XM3 of MDAC B's OUTN link (VGS) | 1.383 V | swdrv XW2A (VGD) | 1.309 V, XM12 (VGS) |
| fast | 1.903 V | XM3 of MDAC B's OUTP link (VGS) | 1.514 V | swdrv XW2A (VGD) | 1.417 V, XM12 (VGS) |

Before the change XM7 saw the same peak as XM3 from its gate on G. After it, the switch driver's
XW2A (gate T3N, drain W34) sets the figure, with the same value as before the change. Inside the
switch the largest stress is XM12's gate at VDD against the bottom plate's dip below ground at
turn-on. The spare rows and x_floor move by less than 0.04 ns and 0.1 mV.

| corner | spare_ns | spare_full_ns | spare_long_ns | x_min_v |
|---|---|---|---|---|
| tt, before | 21.311 | 16.771 | 16.189 | 0.1151 |
| tt, after | 21.342 | 16.800 | 16.219 | 0.1151 |
| slow, before | 19.696 | 13.268 | 12.339 | 0.1176 |
| slow, after | 19.732 | 13.303 | 12.378 | 0.1175 |
| fast, before | 22.629 | 20.023 | 19.559 | 0.1207 |
| fast, after | 22.652 | 20.046 | 19.581 | 0.1207 |

The cell alone (design/bootsw_check.py, schematic, A at 0.85 V through 50 ohm, B on 1 pF starting
at 0.35 V, on-resistance with 10 uA out of B), before with the cell of cf99413 and after with the
devices of 8ae4478:

| corner | worst stress | gate peak | rise | fall | on-resistance, 0.3 to 0.9 V |
|---|---|---|---|---|---|
| tt, before | 1.861 V | 1.861 V | 0.287 ns | 0.275 ns | 139 to 178 ohm |
| tt, after | 1.340 V | 1.810 V | 0.383 ns | 0.308 ns | 146 to 186 ohm |
| slow, before | 1.834 V | 1.834 V | 0.386 ns | 0.357 ns | 156 to 217 ohm |
| slow, after | 1.295 V | 1.785 V | 0.515 ns | 0.386 ns | 164 to 226 ohm |
| fast, before | 1.882 V | 1.882 V | 0.222 ns | 0.245 ns | 144 to 171 ohm |
| fast, after | 1.404 V | 1.827 V | 0.298 ns | 0.283 ns | 152 to 180 ohm |

Rise is from ENB's midpoint to G at 90% of its peak, and fall from ENB's midpoint to G at 10%.
The switch closes about 0.1 ns later than before, because the turn-on now passes the EN inverter
and XM12, and G falls about 30 ps later. The on-resistance moves by 7 to 9 ohm and its spread over
0.3 to 0.9 V by at most 1 ohm.

## Residue

The residue row (dc bench) is set at fast by the first transfers of -0.481 and +0.481 V, whose
errors against 2 Vin - D VREF lie furthest apart. Its figures (dc bench, extracted core, other
blocks schematic; power at tt 0.595 mW in [H], 0.5969 mW at 8ae4478):

| cell | tt | fast |
|---|---|---|
| cf99413 (run [H]) | 0.2245 mV | 0.4695 mV |
| 469794c, P also lifted from ENB by a device XM15 | 0.282 mV | 0.602 mV |
| 8ae4478 | 0.268 mV | 0.5545 mV |

Design runs of those two conversions at fast (benches/adcrun.py dc --vin -0.481 0.481, inside the
sign-off netlist of the fast dc run) show the cause. With the old cell they give 0.4695 mV again.
With the cell of 469794c the first-transfer error moves by -0.12 mV at +0.481 V, where the held
level, read as the X reset opens, is 0.06 mV higher and OUT at the end of T1 within 0.01 mV of
before, and by +0.15 mV at -0.481 V, where the held level is 0.03 mV lower and OUT 0.07 mV higher.
OUT and X start to move about 40 ps earlier in the new cell, because XM15 lifted P from ENB while XM12 and
XM4 were still on and pushed current from VDD into terminal A. Removing XM15 (commit 8ae4478)
gives 0.5545 mV in the same design runs, and leaves the gate's fall time unchanged. A slower gate
discharge (XM6 at 0.35 um, which puts G's crossing of 1.2 V back at the old time) gave 0.5995 mV,
so the gate's own fall is not the cause. What remains is consistent with the short overlap of XM11
and XM12 as EN falls, which has not been shown.

The residue row therefore misses at fast by 0.055 mV. Most of the change is in the held level's reading rather than in OUT: the switches still open
while the X reset is closing, which is the sampling-order hazard (design review C2).
Releasing the input switches and OUT links from the X reset's gate level takes the held level's
read instant out of their turn-off.
