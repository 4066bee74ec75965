# Comparator noise at 105 C

## Failure

The input-referred noise is 115 uV rms at tt and 71 uV at slow, but 170 uV at the fast corner (ff, 1.26 V, 105 C), against about 120 uV for the noise budget at 105 C. The figure is the output noise at DET from `.noise`, integrated from 1 kHz to 100 GHz with the input held at the static trip point, divided by the DC gain to DET. At the fast corner the gain to DET falls from 990 to 420, and the stage-1 pair gives most of the noise. Integrating from 1 MHz instead lowers the figure by only about 5 %.

## Attempts

A 0.2 um stage-1 length gave 177 uV at fast and slowed the fine delay to 0.97 ns at tt. Raising stage 1 from 10 to 12 units gave 170 uV and is kept. The design benches bias the comparator with an ideal 10 uA at every corner. With 17.4 uA, the hot current that the architecture expects from the beta multiplier, the fast corner gives 143 to 150 uV, a fine delay of 0.70 ns and 370 uA.

## Open

At a fixed delay the noise power goes as kT over the product of the stage-1 transconductance and the delay, so more bias current alone buys little, because the delay shrinks with it. Reaching 120 uV at 105 C needs about 1.5 to 2 times that product, which does not fit the 250 uA budget at the 1.0 ns delay. The noise budget and the comparator current have to be weighed against each other at converter level.
