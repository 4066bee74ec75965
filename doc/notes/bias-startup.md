# Bias start-up slower than the supply ramp allows

With 1 pF of decoupling on VBN and VBP and a start-up injector of w=0.5u l=0.5u, `benches/startup.sp` settled in 1.8 us at typical and 1.9 us at the slow corner, close to the 2 us limit. The core only left its zero-current state once the supply passed about 0.8 V, and the injector was then shut off by XS2 at VBN of about 0.3 V, so the last part of the charge came from the weak core loop itself.

We widened the injector to w=2u l=0.25u, lengthened XS2 to w=0.5u l=4u so that START stays high until VBN is close to its final value, and halved the decoupling (0.5 pF on VBN and VBP, 0.25 pF on the cascode biases). The bench now settles in 1.20 us at typical, 1.31 us at the slow corner and 1.11 us at the fast corner.

## With the cells it feeds

`benches/startup.sp` loaded VBN and VBP with one 1 um NMOS and one 4 um PMOS. In the converter
VBP drives about 132 um of PMOS gate in the comparator and the ramp, and the ramp takes the
cascode lines too. The bench now instantiates the comparator, the ramp and the ramp control as
cells/adc.spice connects them, held as in reset (X to VREFN through 2 kohm, OUT to VCOM through
300 ohm with its 1.06 pF, START low through 1 kohm), with the references rising with the supply.
The bias has its own supply branch, so `ibias_ua` is its own current, and the two unit mirrors
stay as the readers of the bias current that the row measures. The cascode lines' settling is
printed beside it for reference.

With these loads the slow corner settled in 1.72 us, a margin of 14% against 2 us. The injector
XS1 ran from VBP into VBN, so its gate drive fell as VBN rose, and START shut it off at about
1.25 us with the mirror current near 40% of its final value; the core loop then pulled VBP's
1.5 pF down alone. A wider injector did not help (w=16u: 1.70 us). Injecting into ground settled
slow in 1.28 us but leaked from VBP at ff and 105 C, where START sits at 43 mV, and raised the
current by 2.5% at ff_hot_rc_high; a 0.15/10 um device there still moved it by 0.2%. XS1 now
injects into NR, the node above the core's resistor. NR starts at ground, so the injector has its
full gate drive until START falls, and at the operating point NR is above START, so the device is
reverse biased as before. Nothing else in the bias changed.

Runs: `taskset -c 0,1 signoff sim signoff/adc.toml startup --corner C` and
`signoff sim design/crossings.toml startup --corner C`, the loaded bench, extracted comparator,
ramp and ramp control, schematic bias; before at commit d0e384f, after at commit aab138f.

| corner | settle before | settle after | unit NMOS current before / after | bias current before / after |
|---|---|---|---|---|
| tt | 1.620 us | 1.032 us | 12.111 / 12.111 uA | 17.03 / 17.03 uA |
| slow | 1.724 us | 1.319 us | 9.9694 / 9.9694 uA | 13.08 / 13.08 uA |
| fast | 1.555 us | 1.217 us | 16.511 / 16.511 uA | 24.385 / 24.386 uA |
| ff_hot_low | 1.706 us | 1.289 us | 13.392 / 13.393 uA | 19.86 / 19.861 uA |
| ss_hot_low | 1.782 us | 1.283 us | 15.323 / 15.323 uA | 21.536 / 21.536 uA |
| ss_cold_rc_low | 1.623 us | 1.182 us | 12.858 / 12.858 uA | 17.084 / 17.084 uA |
| ff_hot_rc_high | 1.674 us | 1.227 us | 12.472 / 12.473 uA | 18.335 / 18.337 uA |

The unit PMOS currents agree as closely (slow 8.0839 uA both). The slowest corner is now slow, at
1.32 us, a margin of 34%. The trade is a start-up current that overshoots: at slow the unit NMOS
mirror peaks at 13.3 uA against its final 9.97 uA, at 0.95 us while the supply still ramps, and
the cells' sources overshoot with it. The operating point does not move. The transfer
bench at tt after the change (commit aab138f) gave spare 21.316 ns, spare_long 16.191 ns and
x_min 0.1153 V, against 21.312 ns, 16.194 ns and 0.1153 V before it.
