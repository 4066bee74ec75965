* Sampling release: input switches, OUT links and sub-ADC clocks opened from the sampling switches' gates
.subckt release XRST TRA TRB ODDQ ODDQN RST_N INSN SMPAN SMPBN CKA CKB VDD VSS

* Each sampling switch (X reset, top plates) has its source at VREFN, and its gate is read here by
* an NMOS with its source at ground under a weak PMOS. The reading gate trips near the NMOS
* threshold, about VREFN below the level at which the switch stops conducting, so nothing released
* from it can move while the switch still conducts, at any corner or mismatch.

* X reset released: input switches open
XX1 XREL XRST VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips at 0.46 V tt, 0.40 V fast, 0.50 V slow
XX2 XREL XRST VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak pull-up, 50 ps into the next gate
XX3 INS XREL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XX4 INS XREL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XX5 INSN INS VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XX6 INSN INS VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two bootstrapped switches

* C1's top plates released
XA1 AREL TRA VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XX1
XA2 AREL TRA VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* C1's OUT links open once its top plates and the input switches have been released
XA3 SMPA AREL SA1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA4 SA1 INSN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA5 SMPA AREL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA6 SMPA INSN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA7 SMPAN SMPA VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA8 SMPAN SMPA VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two bootstrapped switches

* C3's top plates released: its OUT links open
XB1 BREL TRB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XX1
XB2 BREL TRB VDD VDD sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB3 SMPB BREL VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB4 SMPB BREL VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB5 SMPBN SMPB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XB6 SMPBN SMPB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sub-ADC A fires in odd phases once C1's OUT links are released, and B in even phases and S once
* C3's are. Reset holds CKB low; CKA follows ODDQ, which reset holds low.
XK1 CKAN ODDQ SK1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK2 SK1 SMPAN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK3 CKAN ODDQ VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK4 CKAN SMPAN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK5 CKA CKAN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XK6 CKA CKAN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the sub-ADC's clock inverter
XL1 CKBN ODDQN SL1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XL2 SL1 SMPBN SL2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XL3 SL2 RST_N VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ three in series
XL4 CKBN ODDQN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5 CKBN SMPBN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL6 CKBN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL7 CKB CKBN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL8 CKB CKBN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends release
