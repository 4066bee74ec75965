# Core bench: worst case clipped at +-1 mV

The core bench keeps the largest and the smallest slot error as it goes. Both started at
fixed values, -1 mV and +1 mV, so when every slot erred by more than +1 mV (or less than -1 mV)
one end of the range stayed at the start value. A run at the fast corner printed a deviation of
0.74 mV where its six errors (1.88 to 2.48 mV) give 0.30 mV, and a run with widened X
links at tt printed 0.56 mV for errors of -2.12 to -1.90 mV. Both ends now start at +-1e9 mV, so
the first slot sets them. Every figure in the other core notes was recomputed from the printed
slot errors.
