# Edge chain of single inverters ran twice as long as planned

The reworked switch driver makes its edges with one inverter per tap, so
the taps alternate in polarity (T1N, T2, T3N, ... T7N) and every window is a
two-input gate of neighbouring taps. The first cut kept the sizes of the
old chain, where each long-channel inverter with its MIM load was followed
by a fast inverter. Without that fast inverter each stage is driven by the
slow ramp of the one before, and the PMOS-driven stages (T2, T4, T6) were
three times slower than the NMOS-driven ones. In the driver-alone bench at
tt the ramp start came 17 ns after the clock edge instead of about 8 ns,
and T7N rose only 1.6 ns before the next rising edge.

Fix: the PMOS of every stage is 1 um (about three times the NMOS width at
the same length), and the lengths and MIM loads were set again from the
driver-alone bench. The NOR that ends the T1 to T4 window (W14) has an
equal NMOS and PMOS drive, because a strong PMOS stack held W14 high until
the slow T4 ramp was almost at VDD, which delayed the DAC step by 0.7 ns.

Edges from the rising CLK edge in the driver-alone bench (schematic):

| corner | sampling | new X link | DAC step | preset | boost | ramp start |
|---|---|---|---|---|---|---|
| tt | 0.50 ns | 0.89 ns | 3.36 ns | 4.59 to 6.28 ns | 6.73 ns | 8.42 ns |
| slow | 0.62 ns | 1.01 ns | 3.54 ns | 4.72 to 6.30 ns | 6.80 ns | 8.60 ns |
| fast | 0.44 ns | 0.83 ns | 3.41 ns | 4.83 to 6.67 ns | 6.89 ns | 8.93 ns |
| ss, 105 C, 1.14 V | 0.72 ns | 1.23 ns | 4.83 ns | 6.72 to 9.06 ns | 9.44 ns | 12.23 ns |
| ff, 105 C, 1.14 V | 0.50 ns | 0.94 ns | 3.94 ns | 5.53 to 7.65 ns | 7.91 ns | 10.38 ns |

The long-channel stages are slowest hot, not cold, because their current
follows the mobility. The slow corner of the converter (ss, -40 C) therefore
has about the same edges as tt.
