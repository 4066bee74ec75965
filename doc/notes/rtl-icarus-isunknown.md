# Icarus 13 reports a known concatenation as unknown

## Symptom

The first run of `make rtl-test` counted an unknown output on every rising edge after reset, and flagged every PS/PO pair as wrong, although the printed values were all 0 or 1.

## Cause

In Icarus Verilog 13.0, `$isunknown` applied to a concatenation returns 1 even when every bit is known. The same call on a single signal or a plain vector returns the right answer. A five-line module shows it: `$isunknown({a, b, c})` with a = 0, b = 1 and c = 5 prints 1, while `$isunknown(a)` and `$isunknown(c)` print 0.

## Fix

The testbench no longer calls `$isunknown`. Its function `unknown` takes the outputs as one 13-bit vector and tests the reduction XOR with `=== 1'bx`, which is X exactly when a bit is X or Z. The check was confirmed to catch a real fault by removing the reset of CODE, which gave `reset_unknowns = 13`.
