* sadc: sub-ADC, two StrongARM latches with differential-difference PMOS inputs

.subckt sadc OUTP OUTN THP THN CK HI LO VDD VSS

* clock inverter, shared by both latches
XCN CKB CK VSS VSS sg13_lv_nmos w=2.0u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XCP CKB CK VDD VDD sg13_lv_pmos w=4.0u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* HI latch, right side wins when OUTP - OUTN > THP - THN
* tail
XHT TH CKB VDD VDD sg13_lv_pmos w=8.0u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* inputs, W L = 1.2 um2 for delvto sigma 2.0 mV each, 6 to 14 fF a gate
XH1 DHL OUTP TH VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XH2 DHL THN TH VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XH3 DHR OUTN TH VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XH4 DHR THP TH VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* regenerative pair, small for speed at the slow corner
XH5 XHL XHR DHL VDD sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XH6 XHR XHL DHR VDD sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XH7 XHL XHR VSS VSS sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XH8 XHR XHL VSS VSS sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset of the outputs only, the inner nodes settle near |VTP| through the regenerative pair
XH11 XHL CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH12 XHR CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* detectors, threshold above the metastable level so an undecided latch reads 0
XH13 AHR XHR VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH14 AHR XHR VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XH15 AHL XHL VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XH16 AHL XHL VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* output driver, 10 fF
XH17 HI AHR VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XH18 HI AHR VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* LO latch, right side wins when OUTP - OUTN > THN - THP
* tail
XLT TL CKB VDD VDD sg13_lv_pmos w=8.0u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* inputs
XL1 DLL OUTP TL VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL2 DLL THP TL VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL3 DLR OUTN TL VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XL4 DLR THN TL VDD sg13_lv_pmos w=6.0u l=0.2u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* regenerative pair, small for speed at the slow corner
XL5 XLL XLR DLL VDD sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XL6 XLR XLL DLR VDD sg13_lv_pmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u
XL7 XLL XLR VSS VSS sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL8 XLR XLL VSS VSS sg13_lv_nmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* reset
XL11 XLL CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL12 XLR CKB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* detectors, LO falls only when the left side has clearly won
XL13 ALL XLL VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL14 ALL XLL VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
XL15 ALR XLR VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XL16 ALR XLR VDD VDD sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u
* output driver, 10 fF
XL17 BLL ALL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XL18 BLL ALL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL19 LO BLL VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL20 LO BLL VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends sadc
