# Sub-ADC offset above the design target

`benches/sadc.sp` was run with the typical mismatch models (mos_tt_mismatch) and option seeds 1 to 8. The 16 offsets (HI and LO latch of each draw) have a standard deviation of 8.4 mV, above the 7 mV design target and below the 10 mV limit. The worst single value was +18.5 mV.

| seed | offset_mv | lo_offset_mv |
|---|---|---|
| 1 | -8.5 | 9.5 |
| 2 | -3.5 | -10.5 |
| 3 | 6.5 | -2.5 |
| 4 | 18.5 | 2.5 |
| 5 | 1.5 | 0.5 |
| 6 | 2.5 | -11.5 |
| 7 | 6.5 | -7.5 |
| 8 | -11.5 | 2.5 |

The four input devices have W L = 0.6 um2 each, or 2.8 mV of delvto sigma, which would give 5.7 mV if all four had the same gm. At a threshold the two gates of each side are 125 mV apart, so the device with the lower gate carries most of the current and its delvto is weighted by up to about 1.4 more than the signal gain. Doubling the regenerative pair (w=1u l=0.2u PMOS, w=1u l=0.25u NMOS) moved the same draws by at most 2 mV, so the input devices dominate.

Reaching 7 mV needs about twice the input area (W L near 1.2 um2), which doubles the input capacitance to about 13 fF per pin in reset and 29 fF once decided, against the 10 fF target. This trade-off is still open.

## Wider inputs

The first landing's full sign-off run gave 8.98 mV over 30 samples (HI latch), 10 % inside the
limit. The four input devices of each latch are now w=6u l=0.2u (W L = 1.2 um2, 2.0 mV of delvto
sigma each). Run `signoff sim signoff/adc.toml sadc --corner tt --samples 30` (schematic) gives
7.14 mV for the HI latch and 4.96 mV for the LO latch, against 8.98 and 6.49 mV with the 3 um
devices.

The cost is input load and kickback. Each OUT pin sees four latch gates, about 24 fF more in all,
2 % of the 1.06 pF output load, so the coarse ramp is 2 % slower. The larger gates kick the ladder
taps harder: `design/sadc_delay.sp` now reads HI = 1 at +123 mV and LO = 0 at -123 mV at tt, so
both thresholds sit more than 2 mV inside +-VREF/4. That shift is the same in every draw and the
1.5-bit redundancy absorbs it. The decision is no slower: 2 mV of overdrive at the slow corner
takes 0.84 ns from CK to HI, against 1.01 ns with the 3 um devices (design/sadc_delay.sp).
