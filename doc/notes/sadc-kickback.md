# Threshold shift from kickback onto the ladder taps

With 0.5 pF on each ladder tap, `design/sadc_delay.sp` read HI = 1 at OUTP - OUTN = +123 mV and LO = 0 at -123 mV, so both thresholds had moved inward by more than 2 mV. When the tail switches on, the sources of the PMOS inputs jump by about 0.5 V and couple through the gate capacitance into THP and THN (about 2 fC per device). The tap with the lower voltage drives the device with more channel charge, so THN rose 8 mV and THP 6 mV before the latches decided.

We raised the tap decoupling to 2 pF (cap_cmim 36.5 um square). The kick is now below 2 mV and nearly equal on both taps, and the nominal offsets read +0.5 and -0.5 mV at typical and slow, and +1.5 and -1.5 mV at fast, with a 1 mV ramp step.
