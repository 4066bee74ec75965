* Coarse and fine charge-transfer currents, steered to OUT or to a dump
.subckt ramp OUTP OUTN E1 E2 VBP VBN VBPC VBNC VDD VSS

* steering levels
XI1P E1N E1 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI1N E1N E1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XI2P E2N E2 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ fast E2N edge against the E2 to E2N wiring
XI2N E2N E2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ fast E2N edge against the E2 to E2N wiring

* E2N once more, for the dump of the fine PMOS source: at the end of E2 its switch to OUTN must be off
* before the dump opens, or OUTN is discharged into VSS through both after the crossing.
XI3P E2D E2N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI3N E2D E2N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* coarse: I1 into OUTP, I1 out of OUTN, eight fine units each, cascoded like the fine pair so that
* source and sink match, stay flat over the output range and keep the drain swing off VBP and VBN
XMP1 P1S VBP VDD VDD sg13_lv_pmos w=41.6u l=1u ng=8 as=9.464p ad=7.904p ps=55.64u pd=44.64u $ 8 units in 5.2 um fingers, 80 uA at a VSD near 0.1 V
XCP1 P1D VBPC P1S VDD sg13_lv_pmos w=64u l=0.5u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u $ cascode, 8 units
XSP1 P1D E1N OUTP VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 40 mV drop at 80 uA
XDP1 P1D E1 VSS VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ dump
XMN1 N1S VBN VSS VSS sg13_lv_nmos w=8u l=1u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u $ 8 units in 1 um fingers, 80 uA
XCN1 N1D VBNC N1S VSS sg13_lv_nmos w=32u l=0.5u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u $ cascode, 8 units in 4 um fingers
XSN1 OUTN E1 N1D VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XDN1 VDD E1N N1D VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dump

* fine: I2 = I1/8 out of OUTP and into OUTN, cascoded so I2 and the overshoot stay flat over the output range
XMN2 N2S VBN VSS VSS sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ one unit, 10 uA
XCN2 N2D VBNC N2S VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ cascode
XSN2 OUTP E2 N2D VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ wide, for a residue flat over the OUT level
XDN2 VDD E2N N2D VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dump
XMP2 P2S VBP VDD VDD sg13_lv_pmos w=5.2u l=1u as=1.768p ad=1.768p ps=11.08u pd=11.08u $ one unit, 1.3 times the 4u/1u mirror unit to give back the current of its VSD near 0.1 V
XCP2 P2D VBPC P2S VDD sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ cascode
XSP2 P2D E2N OUTN VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide, for a residue flat over the OUT level
XDP2 P2D E2D VSS VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ dump
.ends ramp
