# Operating point of the whole converter did not converge

The first whole-converter run stopped before the transient: gmin stepping,
source stepping and the transient operating point all failed.

Cause: the converter has many nodes that only capacitors and off switches
touch (capacitor plates, bootstrap capacitors, the isolated X node), so the
DC matrix is nearly singular.

Fix: the benches set `rshunt`, a resistor from every node to ground. 1 Tohm
was enough at tt but not at the slow corner (-40 C), where every point of the
first full sign-off run failed its operating point; 10 Gohm converges there
(design run of one transfer deck at slow). It leaks 35 pA from X at 0.35 V,
which moves the 1 pF at X by 1.4 uV over a 40 ns transfer, and about 0.2 nA
from a bootstrapped gate, which lowers its boost by about 80 mV over a whole
phase.
