* cmp: threshold-detection comparator, three preamplifiers and an inverter detector

.subckt cmp XP XN E2 VBP VBN DET VDD VSS

* Devices wider than about 12 um in one finger lose current density in the PSP
* model, so the wide devices are drawn with fingers of 10 um or less.

* stage 1, PMOS pair with its bulk on the tail node
XMT1 S1 VBP VDD VDD sg13_lv_pmos w=48u l=1u ng=6 as=11.52p ad=9.12p ps=66.88u pd=50.28u  $ 12 units, 114 uA
XM1A O1N XP S1 S1 sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ gm/ID 20, offset sigma 1 mV, 5 um fingers as drawn
XM1B O1P XN S1 S1 sg13_lv_pmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u  $ gm/ID 20, offset sigma 1 mV, 5 um fingers as drawn
XR1A O1P VSS VSS rppd w=0.5e-6 l=11.3e-6  $ 5.9 kohm, common mode 0.33 V
XR1B O1N VSS VSS rppd w=0.5e-6 l=11.3e-6  $ 5.9 kohm, common mode 0.33 V

* clamps
XMC1 O1P O1P O1N VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ swing 0.56 V at 300 mV overdrive
XMC2 O1N O1N O1P VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ swing 0.56 V at 300 mV overdrive

* threshold shift in E2
* XMSH sinks 10 uA per um of width from O1P, which moves the trip point to
* XP - XN = Ish/gm1, about 8.6 mV per um at tt (gm1 = 1.16 mS).
XMSW O1P E2 NSH VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ switch
XMSH NSH VBN VSS VSS sg13_lv_nmos w=1.2u l=1u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 12 uA, Vsh 10 mV, trimmed on the extracted core so X settles on its sampled level

* stage 2
XMT2 S2 VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ 6 units, 58 uA
XM2A O2N O1P S2 S2 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ gm/ID 13, small load on stage 1
XM2B O2P O1N S2 S2 sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  $ gm/ID 13, small load on stage 1
XR2A O2P VSS VSS rppd w=0.5e-6 l=18.5e-6  $ 9.5 kohm, gain about 3.5
XR2B O2N VSS VSS rppd w=0.5e-6 l=18.5e-6  $ 9.5 kohm, gain about 3.5

* stage 3, mirror load to one output
* XR3 lowers the gain of this stage to about 20 and with it the delay of O3.
XMT3 S3 VBP VDD VDD sg13_lv_pmos w=24u l=1u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  $ 6 units, 58 uA
XM3A O3 O2P S3 S3 sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ gm/ID 11, small load on stage 2
XM3B D3 O2N S3 S3 sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ gm/ID 11, small load on stage 2
XMN3A O3 D3 VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ balance near 0.5 V, the detector trip
XMN3B D3 D3 VSS VSS sg13_lv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ balance near 0.5 V, the detector trip
XR3 O3 D3 VSS rppd w=0.5e-6 l=100e-6  $ 51 kohm

* detector
XMDP DET O3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ trip near 0.5 V
XMDN DET O3 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ trip near 0.5 V

.ends cmp
