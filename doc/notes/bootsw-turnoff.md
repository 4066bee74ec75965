# Bootstrapped switch pulled its input node down at every turn-off

In the first converter run OUT and X fell by about 90 mV at the start of T1,
when the OUT links and the input switches open.

Cause: the bootstrap capacitor's bottom-plate reset (XM1) was driven from ENB,
so at turn-off it came on while XM4, whose gate is the still-high boosted gate,
joined the bottom plate to terminal A. For a moment A was tied to ground
through two devices, and A is OUT for the OUT links.

Fix: XM1 is driven from an inverter on the boosted gate (XM7, XM8), so the
bottom plate is only reset once the gate, and with it XM4, has fallen.
Resistance over 0.3 to 0.9 V after the change: 144 to 187 ohm at tt, 163 to
231 ohm at the slow corner (design run of cells/bootsw.spice, a 10 uA probe
current through the on switch).
