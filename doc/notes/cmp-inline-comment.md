# Inline comments in SPICE cells

## Failure

A size comment written after a device as `* 10 units` is not a comment in ngspice. Only a `*` at the start of a line starts a comment, so the words after it are read as instance parameters. A check deck showed the hazard: `XM1 a a 0 0 sg13_lv_nmos w=1u l=1u * w=5u` simulated as a 5 um device without any warning.

## Fix

Comments beside devices use `$` (or `;`), which ngspice strips. Three copies of the same device with `$` and `;` comments carried equal current.
