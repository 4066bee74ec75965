* model_cmp: the comparator's input-referred noise and input capacitance at its fine-phase trip point

* ngspice has no periodic noise analysis, so the figure is an estimate: the output noise at DET
* from .noise over the whole band, with the input held at the static trip point, divided by the
* DC gain to DET.
VDD vdd 0 {vdd}
XBIAS vbp vbn vbpc vbnc vdd 0 bias
XCMP xp xn e2 vbp vbn det vdd 0 cmp
CDET det 0 5f

* fine phase, with X near VREFN where the transfers end
VE2 e2 0 {vdd}
VCM cm 0 {vcom - vref/2}
EP xp cm vd 0 0.5
EN xn cm vd 0 -0.5
VDIFF vd 0 dc 0 ac 1

.csparam vhalf={vdd/2}

.control
set num_threads=1
option rshunt=1e12
dc VDIFF -20m 30m 0.05m
let vtrip = 1e3
meas dc vtrip when v(det)=$&vhalf rise=1
echo "result vtrip $&vtrip"
alter vdiff dc = $&vtrip
ac lin 1 10k 10k
let gain = abs(v(det))
echo "result gain $&gain"
* the differential drive puts 0.5 V on XP and -0.5 V on XN, so the current of EP over its 0.5 V
* is the capacitance that one X pin presents
ac lin 1 10meg 10meg
let cin = abs(ep#branch) / (2 * 3.14159265 * 10e6 * 0.5)
echo "result cin $&cin"
noise v(det) vdiff dec 50 1k 100g
setplot
print onoise_total
echo "result onoise $&onoise_total"
.endc
.end
