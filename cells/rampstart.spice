* Ramp start: armed after the boost, fired by DET low, with a step-down and a late fallback
.subckt rampstart BOOST XRST CLK PRE DET RST_N START DOWN DOWNN VDD VSS

* Arming delay from the boost edge (T6), once X and the comparator have settled from the boost
XD1N ARMN BOOST VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 2 ns after T6 at tt, as T7 was
XD1P ARMN BOOST VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL1 ARMN VSS cap_cmim w=5u l=5u

* armed in transfers only, never in S
XA1 ARM ARMN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA2 ARM XRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA3 ARM ARMN AP1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XA4 AP1 XRST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Fallback edge FALL and late edge LATE, each two slow inverters after the one before. Neither
* sets an order of accuracy: FALL only steps the boost down when DET still reads X above its
* crossing, and LATE starts a ramp whose comparator has not read low by then. LATE is left well
* after FALL, so that DET can follow the step down first even at the slow corner.
XF1N FALLN ARM VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ FALL about 1.5 ns after ARM at tt
XF1P FALLN ARM VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLF1 FALLN VSS cap_cmim w=1.5u l=1.5u
XF2N FALL FALLN VSS VSS sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2P FALL FALLN VDD VDD sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLF2 FALL VSS cap_cmim w=1.5u l=1.5u
XG1N LATEN FALL VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ LATE about 2.7 ns after FALL at tt
XG1P LATEN FALL VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLG1 LATEN VSS cap_cmim w=1.5u l=1.5u
XG2N LATE LATEN VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2P LATE LATEN VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLG2 LATE VSS cap_cmim w=1.5u l=1.5u

* GO = armed and DET low, the residue side the preset chose
XS1 GO ARMN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 GO XRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3 GO DET VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ small DET load beside rampctl
XS4 GO ARMN SP1 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS5 SP1 XRST SP2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XS6 SP2 DET VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Start latch: SN = not (GO or LATE or Q), Q = not (SN or XRST or CLK and ARMN). Set by GO or
* LATE, held through the rest of the phase, cleared from the next rising edge until the arming.
XQ1 SN GO VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ set path, timed
XQ2 SN LATE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ3 SN Q VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold, weak so that reset wins
XQ4 SN GO QP1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ5 QP1 LATE QP2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ6 QP2 Q VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XQ0 SN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, about twice the 0.3/0.25 hold it overrides
XQ7 Q SN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ8 Q XRST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ9 Q CLK QN1 VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ the clock edge stops the ramp
XQA QN1 ARMN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQB Q SN QP3 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XQC QP3 XRST QP4 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XQD QP4 CLK VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XQE QP4 ARMN VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u

* START from Q
XB1 QB Q VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2 QB Q VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XB3 START QB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ rampctl's START gates
XB4 START QB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Step-down latch: DOWNN = not (FALL and DET and SN or DOWN), DOWN = not (DOWNN or PRE). Set
* when FALL finds DET still high and no start yet, held until the next preset, which writes the
* boost latch afresh.
XW1 DOWNN FALL WN1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW2 WN1 DET WN2 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3 WN2 SN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW4 DOWNN DOWN VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ hold, weak so that reset wins
XW5 DOWNN FALL WP1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW6 DOWNN DET WP1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW7 DOWNN SN WP1 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW8 WP1 DOWN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW0 DOWNN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, as XQ0
XW9 DOWN DOWNN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWA DOWN PRE VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XWB DOWN DOWNN WP2 VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ two boost-latch gates
XWC WP2 PRE VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
.ends rampstart
