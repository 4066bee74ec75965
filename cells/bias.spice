* bias: beta-multiplier reference with start-up, mirror and cascode gate biases

.subckt bias VBP VBN VBPC VBNC VDD VSS

* beta-multiplier core, 5 uA a branch
* half of the 4u/1u unit, narrowed to match its VSG
XP1 VBN VBP VDD VDD sg13_lv_pmos w=1.95u l=1u as=0.663p ad=0.663p ps=4.58u pd=4.58u
* VBP diode, 2.5 uA/um like the unit
XP2 VBP VBP VDD VDD sg13_lv_pmos w=1.95u l=1u as=0.663p ad=0.663p ps=4.58u pd=4.58u
* VBN diode, 10 uA/um like the unit
XN1 VBN VBN VSS VSS sg13_lv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* K = 4
XN2 VBP VBN NR VSS sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 25 kohm, sets 5 uA a branch
XR1 NR VSS VSS rppd w=0.5u l=48.5u

* Start-up pulls VBP into the core's resistor while VBN is low. Into VBN its drive fell with the
* rising VBN and shut off before VBP, which carries the cells' 1 pF of gate, had come down; to
* ground it leaked 0.3 uA at ff and 105 C. At the operating point NR sits above START, so it is off.
XS1 VBP START NR VSS sg13_lv_nmos w=2u l=0.25u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* long, so START stays high until VBN nears its final value
XS2 START VBN VSS VSS sg13_lv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.45 uA pull-up
XS3 START VSS VDD VDD sg13_lv_pmos w=0.5u l=40u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* NMOS cascode bias, replica of the w=4u l=0.5u per 10 uA cascode
* 2.5 uA
XP3 VBNC VBP VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* cascode density
XN4 VBNC VBNC NC VSS sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* triode, sets the sink's VDS near 0.18 V
XN5 NC VBNC VSS VSS sg13_lv_nmos w=0.5u l=2.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* PMOS cascode bias, replica of the w=8u l=0.5u per 10 uA cascode
* about 2.5 uA
XN3 VBPC VBN VSS VSS sg13_lv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* cascode density
XP5 VBPC VBPC PC VDD sg13_lv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* triode, sets the source's VSD near 0.1 V so that the PMOS cascodes stay saturated up to OUTN
* near 0.85 V at ss, 105 C and 1.14 V, where 0.5 um gave 0.28 V and cut the fine current
XP4 PC VBPC VDD VDD sg13_lv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* decoupling against kickback from the ramp switches
* 0.5 pF
XC1 VBP VDD cap_cmim w=18.3u l=18.3u
* 0.5 pF
XC2 VBN VSS cap_cmim w=18.3u l=18.3u
* 0.25 pF
XC3 VBPC VDD cap_cmim w=12.9u l=12.9u
* 0.25 pF
XC4 VBNC VSS cap_cmim w=12.9u l=12.9u

.ends bias
