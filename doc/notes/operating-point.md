# Operating point of the whole converter did not converge

The first whole-converter run stopped before the transient: gmin stepping,
source stepping and the transient operating point all failed.

Cause: the converter has many nodes that only capacitors and off switches
touch (capacitor plates, bootstrap capacitors, the isolated X node), so the
DC matrix is nearly singular.

Fix: the benches set `rshunt=1e12`, a 1 Tohm resistor from every node to
ground. It leaks 0.35 pA from X at 0.35 V, which moves a 1 pF node by
0.14 uV over a whole 400 ns conversion.
