* model_sampling: the kT/C that the input network and a transferring capacitor keep, from .noise

* ngspice has no periodic noise analysis, so every switch is held on and the noise integrated
* across the capacitors: an estimate of what each keeps when its top plate opens. Both networks are
* built from the converter's cells with their control pins at the levels of the phase.

.include $ROOT/cells/bootsw.spice
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/mdac_core.spice

VDD vdd 0 {vdd}
VRP vrefp 0 {vcom + vref/2}
VRN vrefn 0 {vcom - vref/2}
VCM vcm 0 {vcom}

* Input network in S at full scale: the bench's 50 ohm sources, input switches on, X reset on,
* preset off, boost plates at rest; C1 on X, on VREFN and through its OUT link on OUT; C3 open
VSP sp 0 dc {vcom + vref/2} ac 1
RSP sp inp 50
VSN sn 0 dc {vcom - vref/2}
RSN sn inn 50
XCORE inp inn xp xn outp outn vrefp vrefn 0 vdd 0 vdd 0 vdd vdd 0 mdac_core
XMA xp xn outp outn vrefp vcm vrefn vdd vdd 0 0 vdd 0 vdd vdd vdd 0 mdac
XMB xp xn outp outn vrefp vcm vrefn 0 0 vdd 0 vdd 0 vdd vdd vdd 0 mdac

* A bootstrap capacitor is open at DC, so each closed switch's capacitor is held at the VDD that it
* charges to while the switch is open; the gate then sits one supply above terminal A.
VBIP xcore.xinp.ctop xcore.xinp.cbot {vdd}
VBIN xcore.xinn.ctop xcore.xinn.cbot {vdd}
VBAP xma.xolp.ctop xma.xolp.cbot {vdd}
VBAN xma.xoln.ctop xma.xoln.cbot {vdd}

* The level that C1 and CF hold is their charge mean: with equal capacitors, the mean of the two
* capacitor voltages on each side
EHP held1p 0 xma.botp xma.topp 0.5
EHFP heldp held1p outp xp 0.5
EHN held1n 0 xma.botn xma.topn 0.5
EHFN heldn held1n outn xn 0.5

* C3 sampling OUT through its link with its top plate on VREFN, OUT taken as a stiff node, which
* gives the larger of the two bounds; its X link is open
VOP out3p 0 dc {vcom + vref/2} ac 1
VON out3n 0 dc {vcom - vref/2}
XMT vrefn vrefn out3p out3n vrefp vcm vrefn 0 vdd 0 0 vdd 0 vdd vdd vdd 0 mdac
VBTP xmt.xolp.ctop xmt.xolp.cbot {vdd}
VBTN xmt.xoln.ctop xmt.xoln.cbot {vdd}
ETP heldtp 0 xmt.botp xmt.topp 1
ETN heldtn 0 xmt.botn xmt.topn 1

.control
set num_threads=1
option rshunt=1e12
noise v(heldp, heldn) vsp dec 50 1k 1000g
setplot noise2
echo "result input $&onoise_total"
setplot const
noise v(heldtp, heldtn) vop dec 50 1k 1000g
setplot noise4
echo "result transfer $&onoise_total"
.endc
.end
