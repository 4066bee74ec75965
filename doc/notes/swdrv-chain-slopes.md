# Edge chain of single inverters ran twice as long as planned

The reworked switch driver makes its edges with one inverter per tap, so
the taps alternate in polarity (T1N, T2, T3N, ... T7N) and every window is a
two-input gate of neighbouring taps. The first cut kept the sizes of the
old chain, where each long-channel inverter with its MIM load was followed
by a fast inverter. Without that fast inverter each stage is driven by the
slow ramp of the one before, and the PMOS-driven stages (T2, T4, T6) were
three times slower than the NMOS-driven ones. In the driver-alone bench at
tt the ramp start came 17 ns after the clock edge instead of the planned 8 to 10 ns,
and T7N rose only 1.6 ns before the next rising edge.

Fix: the PMOS of every stage is 1 um (about three times the NMOS width at
the same length), and the lengths and MIM loads were set again from the
driver-alone bench. The NOR that ends the T1 to T4 window (W14) has an
equal NMOS and PMOS drive, because a strong PMOS stack held W14 high until
the slow T4 ramp was almost at VDD, which delayed the DAC step by 0.7 ns.

Edges from the rising CLK edge in the driver-alone bench (schematic, phase T9
with a digit of +1, commit 0e52b68):

| corner | sampling | new X link | DAC step | preset | boost | ramp start |
|---|---|---|---|---|---|---|
| tt | 0.48 ns | 0.89 ns | 3.32 ns | 4.75 to 7.89 ns | 8.52 ns | 10.34 ns |
| slow | 0.59 ns | 1.02 ns | 3.48 ns | 4.86 to 7.85 ns | 8.51 ns | 10.36 ns |
| fast | 0.43 ns | 0.82 ns | 3.38 ns | 5.01 to 8.48 ns | 8.97 ns | 11.07 ns |
| ss, 105 C, 1.14 V | 0.69 ns | 1.23 ns | 4.77 ns | 6.96 to 11.30 ns | 12.15 ns | 14.90 ns |
| ff, 105 C, 1.14 V | 0.49 ns | 0.94 ns | 3.90 ns | 5.70 to 9.60 ns | 10.21 ns | 12.72 ns |

The long-channel stages are slowest hot, not cold, because their current
follows the mobility. The slow corner of the converter (ss, -40 C) therefore
has about the same edges as tt.
