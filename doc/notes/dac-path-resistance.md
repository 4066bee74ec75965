# DAC switch drop left a digit-dependent step in the residue

After the fine phase ended, the differential bottom plate of the transferring
capacitor rose by 3 mV and X moved with it, so the residue carried the drop
of the fine current across the DAC switches. The first cut had 2 um NMOS and
6 um PMOS switches to VREFN and VREFP (about 480 and 600 ohm) against the
bootstrapped VCOM switch (160 ohm), so the drop differed with the digit.

Fix: the reference switches are a 10 um NMOS and a 24 um PMOS. Measured path
resistance at each switch's own level (10 uA probe, design run):

| corner | VREFP (PMOS) | VCOM (bootstrapped) | VREFN (NMOS) |
|---|---|---|---|
| tt | 172 ohm | 159 ohm | 138 ohm |
| slow | 214 ohm | 193 ohm | 227 ohm |
| fast | 135 ohm | 155 ohm | 113 ohm |
