* Switch driver: phase edges from the rising CLK edge, digit freeze, DAC decode
.subckt swdrv CLK RST_N PO PS HIA LOA HIB LOB CKA CKB FH FL XRST INSN TXA TXB TRA SMPAN TRB SMPBN
+ DPA DPAN DMA DMAN DZAN DPB DPBN DMB DMBN DZBN PRE PREN BST BSTN START DET VDD VSS

* Edge chain of single inverters, so its taps alternate in polarity (T1N, T2, T3N, ...). Every
* window below is a gate of two taps, which is zero on the falling CLK edge because the chain
* passes that edge on in the same order.
* T1 top plates open, old X link opens
XD1N T1N CLK VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ PMOS three times wider in every stage, so both edges are alike
XD1P T1N CLK VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* T2 phase captured, sub-ADC fires, new X link closes
XD2N T2 T1N VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD2P T2 T1N VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* T3 idle sub-ADC reset, digit freeze opens
XD3N T3N T2 VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 1.5 ns for the idle sub-ADC to reset
XD3P T3N T2 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL3 T3N VSS cap_cmim w=2.5u l=2.5u
* T4 digit frozen, DAC step, sampling links close
XD4N T4 T3N VSS VSS sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XD4P T4 T3N VDD VDD sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* T5 preset starts, once the transferring bottom plate has reached its DAC level
XD5N T5N T4 VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ preset about 1.4 ns after the DAC step
XD5P T5N T4 VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XL5 T5N VSS cap_cmim w=2u l=2u
* T6 preset ends, boost follows, ramp start armed after it (cells/rampstart.spice)
XD6N T6 T5N VSS VSS sg13_lv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 3 ns preset, which OUT needs cold
XD6P T6 T5N VDD VDD sg13_lv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* windows T1 to T4 and T3 to T4
XW1A W14 T1N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XW1B W14 T4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW1C W14 T1N WP1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ eight gate loads
XW1D WP1 T4 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XW2A W34 T3N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XW2B W34 T4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XW2C W34 T3N WP2 VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW2D WP2 T4 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* phase levels from the sequencer, valid from the falling edge before: EVN in even phases, ODS in odd ones and S
XQ1N EVN PO VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ1M EVN PS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ1P EVN PO QE VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ1Q QE PS VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XQ2N ODS EVN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XQ2P ODS EVN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* window T2 to T3
XW3A W23N T2 WN3 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3B WN3 T3N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3C W23N T2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3D W23N T3N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XW3E W23 W23N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ eight stack gates
XW3F W23 W23N VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Ratioed latches: weak cross-coupled inverters (l=0.25u) that a stack of a window device and a
* data device overrides. The window device sits next to the latch node, so a data edge while the
* window is closed never joins the two nodes of a latch.

* Reset: no window opens while the clock rests, so a low RST_N holds every latch in its S state
* through one PMOS on the node that is high in S (ODDQN, EVENQN, FHN, FL, BST), and holds CKB low
* (CKA follows ODDQ). The sequencer holds PS high in reset, so a clock running in reset writes the
* same states and never fights these devices. Reset also closes C3's X link, so C3's top plates sit
* at VREFN with X, as they do when C3 opens at the start of a normal S: left floating from power-up
* they sank below ground once C3's DAC moved in the first S, and the off X link then leaked X's
* charge into them (doc/notes/start-state.md).

* phase register, written from T2 to T3: ODDQ in odd phases, EVENQ in even ones, neither in S
XA1 ODDQ ODDQN VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA2 ODDQ ODDQN VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA3 ODDQN ODDQ VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XA4 ODDQN ODDQ VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XA0 ODDQN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, about twice the 0.3/0.25 pull-down it overrides
XA5 ODDQN W23 SA1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA6 SA1 PO VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA7 ODDQ W23 SA2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA8 SA2 EVN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XA9 SA2 PS VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB1 EVENQ EVENQN VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB2 EVENQ EVENQN VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB3 EVENQN EVENQ VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XB4 EVENQN EVENQ VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XB0 EVENQN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, as XA0
XB5 EVENQN W23 SB1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB6 SB1 EVN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB7 EVENQ W23 SB2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XB8 SB2 ODS VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Sampling windows, T4 to the next T1: C1 in even phases (TRA), C3 in odd ones (TRB), and the X
* reset in S. C1's top plates already join X in S, so TRA stays low there and the X reset alone
* sets the instant. Each sampling window is also the DAC window of the other capacitor, so C3's
* DAC rests in S. The three NORs share their pull-up from W14, and TRA and XRST split after ODDQ
* on EVENQ.
XR1 TRA ODDQ VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR2 TRA W14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRC TRA EVENQN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR3 TRB ODDQN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR4 TRB W14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XR5 RP1 W14 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR6 RP2 ODDQ RP1 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ two 6 um switches and the decode
XRD TRA EVENQN RP2 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XR7 TRB ODDQN RP1 VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XS1 XRST ODDQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS2 XRST EVENQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XS3 XRST W14 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends the window; the switch it drives sets the instant in S
XS4 XRST EVENQ RP2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input switches, OUT links and sub-ADC clocks, released from the gates of XRST, TRA and TRB
XREL XRST TRA TRB ODDQ ODDQN RST_N INSN SMPAN SMPBN CKA CKB VDD VSS release

* X links: C1 from T2 of S and odd phases, C3 from T2 of even phases, each to the next T1. The
* phase register changes at T2, so the old link is opened from T1 by the sequencer's level.
XX1 TXA EVENQ VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XX2 TXA EVN XN1 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XX3 XN1 W14 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XX4 TXA EVENQ XP1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XX5 XP1 EVN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XX6 XP1 W14 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XX7 TXB EVENQN SX7 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XXD SX7 RST_N VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset; XX7 only holds TXB low, the T1 path moves it
XXE TXB RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, C3's top plates on X, which XRST holds at VREFN
XX8 TXB ODS XN2 VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XX9 XN2 W14 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XXA TXB EVENQN XP2 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XXB XP2 ODS VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XXC XP2 W14 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* digit freeze: cleared from T2 to T3, set from T3 to T4 (W34). FH takes HI, M takes a low LO (digit
* -1, FL its complement), so an undecided latch leaves 0. An idle sub-ADC reads HI=0, LO=1 and adds nothing.
XF1 FH FHN VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF2 FH FHN VDD VDD sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ FH drives the decode
XF3 FHN FH VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XF4 FHN FH VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XF0 FHN RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset, as XA0
XF5 FHN HIA SF1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF6 FHN HIB SF1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF7 SF1 W34 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XF8 FH W23 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XFA FH M VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ FH never with -1, so the DAC and the sequencer read one digit
XG1 M FL VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG2 M FL VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG3 FL M VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XG4 FL M VDD VDD sg13_lv_pmos w=0.5u l=0.25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XG0 FL RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset to digit 0, as XA0
XG5 LOR LOA SG1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG6 SG1 LOB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG7 LOR LOA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XG8 LOR LOB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XGF FL LOR SG2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XGG SG2 W34 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XG9 M W23 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC decode, shared zero term: +1 is FH, -1 is M, 0 neither
XZ1 ZERO FH VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZ2 ZERO M VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XZ3 ZERO FH ZP1 VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XZ4 ZP1 M VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* DAC decode in the windows TRB (C1) and TRA (C3). The two windows are never high together, so
* the digit device at the foot of each pair of NANDs is shared.
XP1 DPAN TRB PP1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ drives the 24 um VREFP switch
XP2 DPBN TRA PP1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP3 PP1 FH VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP4 DPAN TRB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP5 DPAN FH VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP6 DPBN TRA VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP7 DPBN FH VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XP8 DPA DPAN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP9 DPA DPAN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPA DPB DPBN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPB DPB DPBN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 DMAN TRB PM1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM2 DMBN TRA PM1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM3 PM1 M VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 DMAN TRB VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM5 DMAN M VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM6 DMBN TRA VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM7 DMBN M VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM8 DMA DMAN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XM9 DMA DMAN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMA DMB DMBN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB DMB DMBN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN1 DZAN TRB PN1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN2 DZBN TRA PN1 VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN3 PN1 ZERO VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN4 DZAN TRB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN5 DZAN ZERO VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN6 DZBN TRA VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XN7 DZBN ZERO VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* preset from T5 to T6 in transfers
XH1 PRE PS VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XH2 PRE T5N VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XH3 PRE T6 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ ends the preset
XH4 PRE PS HP1 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XH5 HP1 T6 HP2 VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XH6 HP2 T5N VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XH7 PREN PRE VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ drives the 24 um preset switch
XH8 PREN PRE VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* Boost: the capacitors' bottom plates rest at the opposite level during the preset and step by
* VREF once it has ended, up for digits 0 and +1 (preset -VREF/2 - 100 mV), down for -1 (preset
* -VREF - 150 mV). Written from PRE, then from the end of the preset to the falling edge, so the
* level holds while the next digit is frozen. DOWN from the ramp start replaces the up level by
* the -1 level when DET still reads X above its crossing at the fallback edge.
XI1 BST BSTN VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2 BST BSTN VDD VDD sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ the latch drives the boost switches
XI3 BSTN BST VSS VSS sg13_lv_nmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI4 BSTN BST VDD VDD sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XI0 BST RST_N VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ reset to the step-up level of digit 0, as XA0
XI5 BSTN PRE SI1 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI6 SI1 M VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI7 BST PRE SI2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI8 SI2 FL VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XI9 BSTN T6 SI3 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIA SI3 PREN SI4 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIB SI4 FL SI7 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIC SI7 DOWNN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ the step-down releases the up level
XIG BST T6 SI5 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIH SI5 PREN SI6 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XII SI6 M VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIJ SI6 DOWN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ and writes the -1 level

* Ramp start: armed after T6 in transfers, fired by DET low, cleared from the next rising edge.
* If DET still reads X above its crossing at the fallback edge, DOWN steps the boost down to the
* -1 level first, because E2 run from above starts under its shifted threshold.
XJ T6 XRST CLK PRE DET RST_N START DOWN DOWNN VDD VSS rampstart
.ends swdrv
