Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases by hand. A second review of the plan added case S1. Each row gives the failing
case, its severity, what the design does about it, and the test or run that covers it. A row whose
run has not been made yet says so.

Every figure here is from the schematic. Switch resistances come from the design runs recorded in
doc/notes/bootsw-turnoff.md and doc/notes/dac-path-resistance.md, the comparator noise from the
``.noise`` estimate of design/cmp_bench.py (doc/notes/cmp-noise-hot.md), and the conversion time
and the x_min_v figures from the full sign-off run of commit 6f08379 cited in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss, -40 C and 1.14 V a transmission gate passing 0.6 V has both devices at threshold, so
       the OUT links and the VCOM DAC switch go dead near mid-rail.
     - serious
     - Input switches, OUT links and VCOM DAC switches are bootstrapped NMOS (``bootsw``,
       145 to 230 ohm over 0.3 to 0.9 V and the corners). The reference DAC switches are sized so
       that the three DAC paths lie within 40 ohm of each other at every corner.
     - ``residue`` bench, inputs on both sides of each threshold, at every corner.
   * - R2
     - An input exactly on +VREF/4 leaves the HI latch undecided at the freeze; if it resolves
       later and the code reads it, the code is 256 LSB off.
     - serious
     - The driver freezes FH and FL in a latch that is transparent only from T3 to T4; the DAC,
       the boost and the sequencer all read the frozen latch, never the sub-ADC outputs. An idle or
       undecided sub-ADC reads HI=0, LO=1, which is digit 0.
     - ``residue`` and ``dc`` benches (input exactly on +VREF/4); ``rtl/tb_cyclic_seq.sv`` case
       with FH=1, FL=0.
   * - R3
     - With the old 80 uA budget the full-scale ramp took 25 ns at typical and overran the phase
       at the slow corner.
     - serious
     - I1 is about 80 uA at typical from eight unit mirrors (the bias falls to 0.8 of typical at
       the slow corner, not 0.58), I2 = I1/8, and the sources are steered to a dump while idle.
     - ``transfer`` bench (``spare_ns``, ``spare_full_ns``) at every corner; ``dc`` power.
   * - R4
     - The fine overshoot leaves X below its sampled level; summed over the cycle it pushes the
       lowest inputs out of the residue range.
     - serious
     - The comparator's trip point moves by Vsh during E2, from a mirror of the bias that sets I2
       (``cmp`` XMSH). Vsh is trimmed in the converter so that X settles on its sampled level
       after the fine phase, including the settling of the DAC switch drop.
     - ``dc`` inputs within 10 mV of both ends; ``residue`` prints its constant offset.
   * - R5
     - The fine current still flowing through switches when the comparator trips bows the residue
       by about 0.8 mV when the switch resistance changes with level.
     - moderate
     - As R1: bootstrapped OUT links, flat within 70 ohm, and DAC paths matched within 40 ohm.
     - ``residue`` bench at every corner.
   * - R6
     - With the DAC step and the preset at once, X briefly crosses the wrong way before E1.
     - moderate
     - The DAC step now leads the preset (see S1), and the ramp control is held off until T7,
       about 2 ns after the preset ends and 1.5 ns after the boost, so the comparator has
       recovered before DET is read. The digit -1 preset also has a margin (the boost capacitors
       step down by VREF, giving about -VREF - 150 mV), because a residue near -VREF that starts
       above its preset takes the E2-from-above path, whose overshoot differs by about 0.7 mV at
       X (doc/notes/preset-margin.md).
     - ``transfer`` bench, digit +1 with the residue near its preset, at every corner.
   * - R7
     - The noise budget left out terms.
     - moderate
     - The whole comparator is held to about 120 uV rms (115 uV at tt, 170 uV at 105 C from
       ``.noise``, see doc/notes/cmp-noise-hot.md).
     - The model bench, which is not built yet (listed in signoff/pending).
   * - R8
     - The CPU count missed runs that the lock requires; one dc run was near the 30-minute limit.
     - moderate
     - One conversion takes about 10 minutes of one core at typical, so the ``dc``, ``residue``
       and ``transfer`` benches run their points as single-threaded ngspice runs side by side
       (``benches/adcrun.py``).
     - CI run time, recorded in the README for each landing.
   * - R9
     - D9 is decided with the same thresholds, so every code transition is 0.25 LSB early.
     - minor
     - None; the dc rows remove it with the offset, and the datasheet states it.
     - ``rtl/tb_cyclic_seq.sv`` (-0.3 V gives 205).
   * - S1
     - Fast corner, input +VREF, T1: with C1's bottom plate floating during the preset, X falls
       about 0.45 V to below ground, and the off NMOS switches at X leak.
     - serious
     - The bottom plate steps to its DAC level first, and the preset follows once the DAC window
       is open (doc/notes/preset-order.md), so C1 halves the swing at X; DET is ignored until T7.
     - ``transfer`` bench prints ``x_min_v``, the lowest level of either X pin in T1, held to at
       least 0.05 V at every corner by the project's row ``x_floor`` in signoff/adc.toml. Still
       open: 0.044 V at tt, 0.031 V at slow, -0.049 V at fast (doc/notes/preset-order.md).
