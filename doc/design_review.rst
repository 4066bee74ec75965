Design review
=============

The plan was reviewed before design work by reading it against the specification and working
concrete cases by hand. A second review of the plan added case S1, and the review of the first
landing added cases F1 to F8 (found by running the landed converter) and L7 to L10 (found by
reading the plan and the work orders). Cases M1 to M3 were found by the model, agreement and
logic benches. Cases D1 to D6 come from the review of the converter with its core drawn, which
read the benches that measure each row, and case D7 from the first runs after D1's repair. The
same review found cases C1 to C4 in the circuits, and its reading of the work orders found P3 to
P5. Case K1 comes from the runs after the repairs of C1 to C3. Each row gives the failing case, its
severity, what the design does about it, and the test or run that covers it. A row whose run has
not been made yet says so.

Switch resistances come from the design runs recorded in doc/notes/bootsw-turnoff.md and
doc/notes/dac-path-resistance.md (schematic), the comparator noise from the ``.noise`` estimate of
design/cmp_bench.py (doc/notes/cmp-noise-hot.md, cmp-shift-trim.md), and the figures of F1 to F8
and L7 to L10 from the notes they cite and from the full sign-off run of commit d1c535b cited in
the README; the figures of R7, L9 and M1 to M3 come from run [F] of the README (the same as run [E] in
these rows) and the design runs in the notes they cite. In all of these runs the comparator, ramp control and current sources are extracted from their
layout and every other block is schematic.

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
     - The driver freezes FH and FL in latches written only from T3 to T4; the DAC, the boost
       and the sequencer all read the frozen latches, never the sub-ADC outputs. An idle or
       undecided sub-ADC reads HI=0, LO=1, which is digit 0. The impossible HI=1 with LO=0
       freezes as -1 for the DAC and the code alike, because one device holds FH low while the -1
       latch is set (doc/notes/swdrv-device-count.md); the sequencer's own reading of FH=1,
       FL=0 as 0 is therefore never reached in the converter.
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
       (``cmp`` XMSH). Vsh is trimmed on the extracted core so that X settles on its sampled
       level after the fine phase (doc/notes/cmp-shift-trim.md). The first transfer's offset is
       0.1 mV at tt and 2.1 mV at fast (run [F]), but 4.6 and 4.8 mV at the two fast hot
       crossings, above the plan's 3 mV (doc/crossings.md, commit 93fe451); the dc rows hold at
       every corner, and the crossings were not run through the dc bench.
     - ``dc`` inputs within 10 mV of both ends; ``residue`` prints its three offsets.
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
       ``.noise``, see doc/notes/cmp-noise-hot.md). The model adds every term of the plan's table
       from block runs at its corner and sample: the input sampling's kT/C (.noise of the input
       network with the switches held on), the comparator's noise through (C + CF + Cx)/CF with
       Cx from the comparator's input capacitance and the X wires, and the kT/C that the next
       capacitor keeps, at every transfer; capacitor mismatch from each sample's own kit
       capacitors. All noise figures are ``.noise`` estimates (no periodic noise in ngspice).
     - ``model`` bench, model_sndr over 30 samples at tt in run [F] (README): comparator 106 to
       115 uV, noise gain 2.24 to 2.26, input sampling 96.5 uV, next capacitor 137 uV, 276 to 291 uV
       added to each residue, SNDR 59.08 to 59.44 dB. Nominal design runs at the other corners
       gave 60.0 dB at slow (73 uV) and 58.6 dB at fast, 105 C (140 uV).
   * - R8
     - The CPU count missed runs that the lock requires; one dc run was near the 30-minute limit.
     - moderate
     - The ``dc``, ``residue`` and ``transfer`` benches run their points as single-threaded
       ngspice runs side by side (``benches/adcrun.py``). One conversion took 8.5 minutes of one
       core at tt in the first landing and takes about 3 now (L7). Held to two cores, the whole
       CI run takes about 130 minutes (README, run [F2]), above its 120-minute limit; open in
       signoff/pending (ci_two_cores, doc/notes/run-speed.md).
     - CI run time, recorded in the README for each full run, on eight cores and on two.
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
       least 0.05 V at every corner by the project's row ``x_floor`` in signoff/adc.toml (see F5).
   * - F1
     - Slow corner, -0.13 V: every transfer after the first misses 2v - D VREF by up to 12 mV,
       while the residue bench measured only the first transfer of MDAC A.
     - serious
     - The 2 um X link of the transferring capacitor had 1.0 to 1.75 kohm at slow, so X ran
       30 mV ahead of the top plate in E1 and the lag unwound inside E2; the unmatched coarse
       pair (25 % apart at slow) moved OUT's common mode 74 mV and put X where the link is
       slowest. The X links are 6 um and the coarse pair is built from cascoded fine units
       (doc/notes/core-slow-later-transfers.md). The residue bench now measures every transfer of
       whole conversions for both MDACs against the level each capacitor held, with the first
       transfer's, MDAC A's and MDAC B's constants removed apart
       (doc/notes/residue-every-transfer.md).
     - ``residue`` row at every corner; ``core_residue`` in signoff/core.toml.
   * - F2
     - Digit +1 at +VREF/4: the DAC step moves X 0.18 V the wrong way before the preset, and
       the first transfer's error was largest there.
     - moderate
     - The first-stage clamps already bound the overdrive: DET is valid again 1.04, 1.14 and
       0.87 ns (tt, slow, fast) after X returns below its threshold, and four times wider clamps
       were slower. The ramp starts 1.64 to 1.84 ns after the boost (doc/notes/preset-order.md).
       The outlier itself came from the slow X link of F1.
     - Core bench slot 1 (the wrong-way step) and the residue bench's +0.127 V input.
   * - F3
     - The coarse source and sink were single devices, not cascoded.
     - moderate
     - Eight cascoded fine units each; at slow with OUTP at 0.9 V the source keeps 96 % of its
       mid-level current (design/ramp_headroom.sp, doc/notes/ramp-coarse-cascode.md).
     - Headroom deck; ``transfer`` row (``spare_full_ns``).
   * - F4
     - The transfer bench missed the longest coarse ramp (digit -1, about 0.9 V).
     - moderate
     - Input -0.127 V added; ``spare_long_ns`` is held to 4 ns by the project's row
       ``transfer_spare_long``.
     - ``transfer`` bench at every corner.
   * - F5
     - X fell below 0.05 V during the preset at every corner (S1 still open).
     - serious
     - The preset window opens at T5, about 1.3 ns after the DAC step, so the bottom plate is at
       its DAC level before OUT moves (doc/notes/preset-order.md).
     - ``x_floor`` row at every corner.
   * - F6
     - On a fresh machine ``make test`` stopped with "No module named pytest".
     - moderate
     - The Makefile makes the venv from requirements.txt and runs every target and sign-off
       bench through it.
     - ``.ci/run`` in a clean clone with an empty HOME, which calls ``make test`` and
       ``make signoff``.
   * - F7
     - rtl/cosim_demo.sp was a demonstration deck.
     - minor
     - It is now the sequencer's self-checking d_cosim bench ``rtl/seq_cosim_tb.sp``.
     - ``make cosim-test`` in ``.ci/run``.
   * - F8
     - Sub-ADC offset sigma 8.98 mV against 10 mV.
     - minor
     - Input devices doubled to W L = 1.2 um2; 7.14 mV over 30 samples
       (doc/notes/sadc-offset.md).
     - ``sadc_offset`` row.
   * - L7
     - The run-time target does not fit the runs the rows force without a smaller switch driver.
     - serious
     - The switch driver went from 297 to 165 MOS (doc/notes/swdrv-device-count.md); the runs
       are counted in doc/notes/run-count.md and the solver settings tried in
       doc/notes/run-speed.md.
     - README run table, each full run's CPU-minutes.
   * - L8
     - One constant per MDAC mixes the first transfer (about 2.1 e) with the later ones (e).
     - serious
     - Three constants: first transfer, MDAC A's later transfers, MDAC B's.
     - ``residue`` bench (``offset_first_mv``, ``offset_a_mv``, ``offset_b_mv``) and its tests.
   * - L9
     - Model and transistors compared over a whole conversion diverge by doubling.
     - serious
     - The agreement bench compares one transfer at a time: the model is fed each transfer's
       held level, frozen digit and pin reference from two whole conversions (+-0.481 V).
     - ``agreement`` bench at every corner, run [F]: 0.43, 0.52 and 0.43 LSB at tt,
       slow and fast; open at slow (M1).
   * - L10
     - Preset first drives X below ground; DAC first crosses the wrong way.
     - serious
     - DAC first, preset from T5, clamps bound the overdrive, ramp after recovery (F2, F5).
     - ``x_floor`` and ``residue`` rows at slow.
   * - M1
     - The first transfer of an input near full scale (+-0.481 V) ended 0.3 to 0.4 mV off, odd in
       the input, because the sub-ADC latches fired from the same register edge as the sampling
       switches and kicked back while C1 and CF were still being sampled.
     - moderate
     - The sub-ADC clocks pass two slow inverters and fire about 0.6 ns later (tt: +0.19 and
       -0.05 mV where +0.42 and -0.30 mV were). At slow an odd error of about 0.35 mV remains,
       which the core bench does not show (doc/notes/sampling-order.md).
     - ``agreement`` bench; the row stays open at slow (signoff/pending, five records in
       doc/notes/model-agreement.md).
   * - M2
     - The residue bench's first inputs lie within 0.127 V of zero, so its residues never leave
       about +-0.28 V of the +-0.5 V range.
     - moderate
     - The residue bench adds conversions from -0.481 and +0.481 V, whose transfers hold up to
       +-0.48 V; the row holds with them at 0.3445, 0.429 and 0.274 mV at tt, slow and fast
       (design runs, doc/notes/residue-full-range.md), the same in run [F].
     - ``residue`` bench, seven conversions a corner, run [F].
   * - M3
     - The model's first conversion after a reset released behind a rising edge held the aborted
       conversion's residue, because the model read RST_N where the sequencer reads it half a
       period later.
     - minor
     - The model follows PS alone, which the sequencer holds through reset
       (doc/notes/model-reset-release.md).
     - ``logic`` bench, mid-conversion reset cases.
   * - D1
     - The whole-converter runs started from an undefined state: the sequencer's outputs were
       unknown at the operating point, the switch driver's latches sat wherever Newton left them,
       a spurious even transfer ran at the first edge, and T1 began from whatever it left.
     - serious
     - The sequencer's reset asserts asynchronously (PS high, PO low), rtl/seq.spice holds PS and
       PO from RST_N at the operating point, and the switch driver takes RST_N and holds its phase
       register, digit freeze, M and boost latches and CKB at a rail. The bench holds RST_N low
       from power-up and S starts at the first edge (doc/notes/start-state.md).
     - Every converter run prints its latch levels half a nanosecond before S, and
       benches/startstate.py fails a run with a level between the rails or an operating point that
       fell back to a transient one (tests/test_startstate.py); ``logic`` and ``flow`` benches on
       the changed sequencer, run [H].
   * - D2
     - The start-up bench loaded the bias with one 1 um NMOS and one 4 um PMOS; with the comparator
       and ramp attached the slow start-up took 1.72 us against 2 us.
     - serious
     - The bench drives the comparator, ramp and ramp control as ``adc`` connects them, and the
       bias start-up now injects into the node above the core resistor: 1.32 us at slow with the
       bias currents unchanged within 0.01 %, at the cost of a start-up overshoot
       (doc/notes/bias-startup.md).
     - ``startup`` row at every corner, run [H]; the crossings in doc/crossings.md.
   * - D3
     - The agreement and core benches read two different held levels (C1's voltage alone, and OUT
       before the switches opened), the fit used slots of one digit sign, one mean reference
       stood for every transfer's, and MDAC B's constant was derived from MDAC A's.
     - serious
     - One definition in every bench: the charge at X over C + CF, read as the last switch on the
       sampled node opens (doc/notes/held-level.md); each transfer's pin reference, the LSB of
       0.977 mV, core-bench slots of both signs and MDAC B transfers of its own.
     - ``agreement`` and ``dc`` benches, ``core`` bench and their tests; model_agreement stays open
       at tt and fast, from the core bench's MDAC B constant read across its ideal X-link edge
       (doc/notes/model-agreement.md, attempts 6 and 7, signoff/pending).
   * - D4
     - The model's sampling-noise deck built the network from its own copy of the device sizes.
     - moderate
     - benches/model_sampling.sp instantiates mdac_core, mdac and bootsw from the sign-off netlist
       (doc/notes/model-noise-decks.md).
     - ``model`` bench, run [H].
   * - D5
     - The model's sub-ADC offset parameters were never set.
     - moderate
     - They are zero by design and the model bench says so: the redundancy absorbs any sub-ADC
       error within +-VREF/4, and the agreement bench feeds the transistors' own frozen digits,
       so simulating the latches in each of the 60 model samples is not worth its run time.
     - ``model`` bench log; the datasheet's model section.
   * - D6
     - The datasheet named the run folders by their machine paths.
     - minor
     - doc/plots.py names the run and its commit.
     - Reading doc/datasheet.md.
   * - D7
     - With the defined start, C3's top plates floated from power-up and sank below ground when
       C3's DAC moved in the first S, and the off X link leaked X's charge into them: the first
       transfer of +-0.481 V was off by 1.8 LSB and the dc bench's residue read 1.95 mV.
     - serious
     - Reset also closes C3's X link, so its top plates sit at VREFN with X until the release, as they are
       when C3 opens at the start of a normal S (doc/notes/start-state.md).
     - ``dc`` bench's residue row and ``agreement`` bench at every corner, run [H].
   * - C1
     - The bootstrapped switch put 1.7 to 1.9 V across thin oxides: XM3 had its gate on ENB with
       its source near A + VDD, and the GN inverter had its gates on the boosted gate. Measured
       over S and T1 at full scale: 1.867, 1.825 and 1.903 V at tt, slow and fast (XM3 of an OUT
       link).
     - serious
     - XM3's gate follows the bottom plate while on and sits at VDD while off; the boosted gate
       reaches the bottom-plate reset's drive only through a device with its gate at VDD, and the
       gate discharge stays cascoded. Every thin-oxide MOS of the converter now sees at most
       1.442, 1.383 and 1.514 V (design runs, the worst a switch-driver gate on T3N; inside the
       switch 1.417 V at fast), with the on-resistance spread unchanged
       (doc/notes/bootsw-oxide.md).
     - Own row ``oxide_stress`` (benches/oxide.py over every MOS of the transfer bench's
       full-scale point, tests/test_oxide.py) at tt, slow and fast, run [J].
   * - C2
     - The sampling instant was set by unequal loads and inverter delays: X reset, C1's top
       plate, input switch, OUT link and sub-ADC clock opened 0.40 to 1.26 ns after the edge in
       an order that moved between corners.
     - serious
     - One switch sets each instant (the X reset in S, the sampling capacitor's top-plate switch
       in transfers). cells/release.spice reads its gate with an NMOS whose source is at ground,
       a VREFN below the switch's own, and opens the input switches, then the OUT links, then
       the sub-ADC clock from that reading (doc/notes/sampling-order.md). The smallest gap is
       93, 127 and 73 ps at tt, slow and fast and 73 to 130 ps at the four crossings (design
       runs, schematic).
     - Own row ``sampling_order`` (the ``edges`` bench, benches/orderrun.py and its tests) at tt,
       slow and fast, run [J]; ``make crossings``.
   * - P3
     - In S, X and C1's top plates were one node clamped by both the X reset and C1's top-plate
       switch, so the later of the two set the instant.
     - serious
     - C1's top-plate switch stays off in S (TRA is gated with EVENQN); the X reset alone sets
       the instant there. C3's DAC, whose window TRA is, now rests in S.
     - ``edges`` bench, which measures from the last switch to open on the sampled node.
   * - C3
     - START was a fixed delay after the boost, and the ramp control read DET high at START as a
       residue below its preset, so a late X ran E2 from above with another overshoot.
     - serious
     - cells/rampstart.spice arms START after the boost edge and fires it only when DET reads the
       side the preset chose, with a late fallback edge; the boost switches are three times
       wider (6 um PMOS, 3 um NMOS), so X is within 0.06 mV of its level at START in every
       first-transfer slot of the core bench but one (1.75 mV at slow). The arming delay itself
       is timed; it only keeps DET unread during the boost, and an early arming still runs E1
       and E2 in order. The remaining miss at ss, 105 C, 1.14 V came from the fine PMOS source's
       cascode leaving saturation at the top of the output range: the bias's XP4 and the ramp's
       PMOS mirror devices were resized and the ramp redrawn (doc/notes/crossing-misses.md):
       0.468 mV against 0.937 mV (design run, extracted core).
     - ``core`` bench at tt, slow and fast (signoff/core.toml, run [J]) and at the crossings
       (``make crossings``); ``transfer`` bench's spare rows.
   * - P4
     - At the fallback, E2 run from above starts under the comparator's E2 threshold shift and
       ends up to 9 mV low.
     - moderate
     - When the fallback edge finds DET still high and no START, the DOWN latch flips the boost
       latch to its -1 level, and then E1 and E2 run as usual.
     - Slot 9 of the core bench (+0.05 V given the digit +1, residue 50 mV below its preset), at
       every corner of signoff/core.toml, run [J].
   * - P5
     - CF has no switch of its own, so its share of the held level has no read instant.
     - moderate
     - Each node is read once the gate of its last switch has fallen to the node itself (VGS at
       0), in both benches (doc/notes/held-level.md). The agreement row stays open: X still moves
       between that read and the new X link in both benches, and the X-parasitic correction uses
       the fine phase's Cx (attempt 9 of doc/notes/model-agreement.md).
     - ``agreement`` bench at every corner, run [J]; model_agreement is listed in
       signoff/pending.
   * - C4
     - The comparator and the ramp sources run through the whole phase, 83 % of the power, while
       nothing is converted in its last 20 ns.
     - moderate
     - Not changed: the power row holds, and duty-cycling both is the converter's main power
       lever for a later step.
     - ``dc`` bench's power row at tt.
   * - K1
     - The repairs of C1 to C3 add about 45 % to the CPU of every whole-converter run (the
       protected switch, the release and ramp-start cells), which would have taken the two-core
       sign-off past 120 minutes.
     - serious
     - The model bench takes the core bench's gain error and offsets from one nominal run a
       corner that its samples share, with each sample's capacitors and noise from its own
       decks (doc/notes/model-nominal-core.md), and the edge-order bench caps its step at 50 ps.
       Run [J] still took 108 minutes on two cores against the 100 it aims at (202 CPU-minutes);
       a smaller ramp-start cell and the core configuration started beside adc's rows are the
       levers left.
     - README run table, run [J]: open.
