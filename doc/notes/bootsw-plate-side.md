# X fell to 5 mV in T1 at full scale

The transfer bench's full-scale input (+0.495 V) took XP down to 5 mV during
the preset, where the plan expects about 0.1 V.

Cause: when a bootstrapped switch turns off, its top plate discharges through
XM3 into the falling gate, and the bootstrap capacitor drags its bottom plate,
still joined to terminal A through XM4, down with it. The OUT links had A on
OUT, so every T1 began with OUT, and through CF the floating X, about 80 mV
low; the preset then took X the rest of the way to ground.

Fix: the OUT links have terminal A on the capacitor's bottom plate. At T1 the
top plate has already opened, so the disturbed plate floats and keeps its
charge, and OUT is left alone.
