# Detector trip point against the stage-3 balance

## Failure

In the first sizing the stage-3 mirror balanced O3 at 0.38 V while the detector inverter tripped near 0.6 V. To reach the trip, O3 had to rise into the region where the stage-3 PMOS leaves saturation, so the gain to O3 was only 11 and the static trip point sat at -6 mV. After the stage-3 gain was lowered for speed, the same mismatch moved the trip point by 0.2 mV over the 0.3 to 0.4 V common-mode range at the fast corner, twice the allowed 0.1 mV.

## Fix

The detector was made NMOS-strong (2 um against 0.6 um) so that it trips near 0.5 V, and the mirror devices (2/0.5 um) balance O3 near 0.5 V. The static trip point is now -0.29 mV at tt, +0.33 mV at slow and -1.88 mV at fast, and it moves by at most 0.07 mV over the common-mode range at every corner.
