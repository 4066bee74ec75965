* model_sampling: the kT/C that the input network and a transferring capacitor keep, from .noise

* ngspice has no periodic noise analysis, so every switch is held on and the noise integrated
* across the capacitors: an estimate of what each keeps when its top plate opens. One half of
* each differential network is simulated, and the runner doubles its variance.

* input network in S: the bench's 50 ohm source, the input switch with its gate one supply above
* its source as the bootstrap holds it, OUT with CF to X (X reset on), C1 through its OUT link,
* the boost capacitor and a sub-ADC pair's inputs
VSRC src 0 dc {vcom + vref/2} ac 1
RSRC src in 50
VGIN gin 0 {vcom + vref/2 + vdd}
XSIN in gin out 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCF x out cap_cmim w=18.26u l=18.26u
VRN vrefn 0 {vcom - vref/2}
VON on 0 {vdd}
XXR x on vrefn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VGLK glk 0 {vcom + vref/2 + vdd}
XLK out glk bot 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XC1 top bot cap_cmim w=18.26u l=18.26u
XTR top on vrefn 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XCB out vrefn cap_cmim w=10.33u l=10.33u

* The level that C1 and CF hold is their charge over C1 + CF, not OUT's node voltage: equal
* capacitors make it the mean of the two capacitor voltages.
EHC held1 0 bot top 0.5
EHF held held1 out x 0.5

* a transferring capacitor C3 sampling OUT through its link, OUT taken as a stiff node, which
* gives the larger of the two bounds
VOUT3 out3 0 dc {vcom + vref/2} ac 1
VGL3 gl3 0 {vcom + vref/2 + vdd}
XLK3 out3 gl3 bot3 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XC3 top3 bot3 cap_cmim w=18.26u l=18.26u
XTR3 top3 on vrefn 0 sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

.control
set num_threads=1
noise v(held) vsrc dec 50 1k 1000g
setplot noise2
echo "result input_half $&onoise_total"
setplot const
noise v(bot3, top3) vout3 dec 50 1k 1000g
setplot noise4
echo "result transfer_half $&onoise_total"
.endc
.end
