# Sub-ADC clock against the sampling instant

## Failure

The agreement bench's first cut converted +0.481 V and -0.481 V, whose first transfers end near
+0.46 V and -0.46 V, a part of the residue range that the residue bench (first inputs within
0.127 V of zero) never reaches. At tt the first transfer of -0.481 V ended 0.30 mV below
2 Vin - D VREF and that of +0.481 V 0.42 mV above, while the core bench's slots at +-0.49 V
stayed within 0.16 mV, so the model missed the transistors by 0.68 LSB there (design runs,
extracted core, other blocks schematic).

## Cause

One conversion at tt from each input with the sampling nodes written out (design run): as the
top-plate switch of C1 and the X reset turned off, the differential X moved by 0.9 mV and C1 and
CF ended up holding levels 0.3 to 0.4 mV apart, of opposite sign for the two inputs. The switch
driver took the sub-ADC clocks (CKA, CKB) from the same phase register edge as the sampling
windows (TRA, XRST), so each latch fired while C1 and CF were still being sampled, and its
kickback, which depends on how far the input is from the thresholds, reached OUT and, through
CF, X. The core bench fires its latch 0.2 ns after its sampling switches have opened, which is
why it did not show the error.

Driving the core bench's X link as the converter does (open while sampling, closing 0.5 ns
after the edge) and opening its OUT link together with the X reset moved no slot by more than
0.02 mV, so the core bench cannot show the error with its own switch timing.

## Fix

Each sub-ADC clock now passes two slow inverters (0.3/0.6 um, 0.4 um long) in the switch driver,
which fire the latch about 0.6 ns later at tt (CKA at 1.1 ns after the rising edge, the top-plate
switch off at 0.5 ns). The digit is still frozen after the latch has resolved: transfer_spare,
x_floor and the residue row hold at tt, slow and fast (design run below).

| corner | first transfer, +0.481 V | first transfer, -0.481 V | residue row | agreement |
|---|---|---|---|---|
| tt, before | +0.42 mV | -0.30 mV | 0.223 mV (run [D]) | 0.68 LSB |
| tt, after | +0.19 mV | -0.05 mV | 0.345 mV | 0.43 LSB |
| slow, before | +0.46 mV | -0.23 mV | 0.364 mV (run [D]) | 0.52 LSB |
| slow, after | +0.31 mV | -0.39 mV | 0.309 mV | 0.52 LSB |
| fast, before | +2.29 mV | +2.19 mV | 0.298 mV (run [D]) | 0.46 LSB |
| fast, after | +1.95 mV | +2.10 mV | 0.233 mV | 0.43 LSB |

The first-transfer errors are against 2 Vin - D VREF with no offset removed (the first
transfer's constant is near 0.1 to 0.2 mV at tt and slow and 2.1 mV at fast).

## Not kept

At slow the first transfer's odd error stays near 0.35 mV with the later clock. Two more
variants were run at tt, slow and fast with the same benches:

| variant | tt agreement | slow agreement | fast agreement | residue row tt / slow / fast |
|---|---|---|---|---|
| OUT links and input switches also 0.25 ns behind the top plates | 0.69 LSB (first transfers +0.32, -0.31 mV) | 0.34 LSB (+0.21, +0.09 mV) | not run | not run |
| the same, and the sub-ADC clocks four slow inverters late | 0.68 LSB | 0.47 LSB | 0.45 LSB | 0.225 / 0.370 / 0.227 mV |

Releasing OUT later mends slow and spoils tt, so the first transfer's error depends on how the
release of OUT, the top-plate and X-reset turn-off and the latch kickback fall against each other,
and that order moves between the corners. Neither variant was kept: the design keeps the later
sub-ADC clock alone, which gives the best worst case of the three (0.52 LSB at slow) and the
cleaner first transfer at tt. The agreement row stays open (doc/notes/model-agreement.md).
