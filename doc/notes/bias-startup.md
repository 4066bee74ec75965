# Bias start-up slower than the supply ramp allows

With 1 pF of decoupling on VBN and VBP and a start-up injector of w=0.5u l=0.5u, `benches/startup.sp` settled in 1.8 us at typical and 1.9 us at the slow corner, close to the 2 us limit. The core only left its zero-current state once the supply passed about 0.8 V, and the injector was then shut off by XS2 at VBN of about 0.3 V, so the last part of the charge came from the weak core loop itself.

We widened the injector to w=2u l=0.25u, lengthened XS2 to w=0.5u l=4u so that START stays high until VBN is close to its final value, and halved the decoupling (0.5 pF on VBN and VBP, 0.25 pF on the cascode biases). The bench now settles in 1.20 us at typical, 1.31 us at the slow corner and 1.11 us at the fast corner.
