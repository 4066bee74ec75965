* Bootstrapped NMOS switch: gate held one supply above terminal A while on
.subckt bootsw A B ENB VDD VSS

* pass device
XMS A G B VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 180 ohm at Vgs 1 V, flat within 60 ohm over 0.3-0.9 V

* bootstrap capacitor, recharged to VDD while off
XCB CTOP CBOT cap_cmim w=8.2u l=8.2u $ 100 fF, five times the gate node load
XM2 VDD G CTOP CTOP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharge, well on the top plate
XM1 CBOT GN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bottom plate to ground while off

* The boosted gate reaches A + VDD, up to 1.9 V at fast, against 1.65 V allowed across a thin
* oxide. Every device whose gate or terminal meets G or CTOP is therefore protected: XM3 is gated
* from P, which follows the bottom plate while on, and G reaches the bottom-plate reset's gate and the
* discharge path only through devices whose gates sit at VDD.

* enable
XM9 EN ENB VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ drives 2.15 um of gate in 40 ps
XM10 EN ENB VDD VDD sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ with XM6, ENB sees 1.4 um of gate against the old 1.5 um

* XM3's gate: VDD while off, the bottom plate while on. P is lifted from EN alone: a pull-up from
* ENB would meet XM12 still on and push current into terminal A through XM4 as the switch opens,
* which moved the first transfer's held level by 0.06 mV at full scale.
XM11 P EN VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ XM3 off within 40 ps of EN
XM12 P EN CBOT VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ to 0 V at turn-on, then follows A up to VDD - Vt

* on: top plate to gate, bottom plate to A
XM3 G P CTOP CTOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ G at 90% 0.39 ns after ENB falls (tt), 0.1 ns later than gated from ENB
XM4 CBOT G A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate follows A

* The bottom-plate reset waits for the gate to fall: driven from ENB it would meet XM4 still on
* and pull terminal A towards ground at every turn-off. It must not let go before G has started to
* rise either, or the top plate's first charge into G drags the bottom plate 0.4 V below ground
* and XM12 sees VDD + 0.4 V. GN is therefore a NOR of EN and G with a slow EN input. G reaches
* it only through XM13, whose gate at VDD holds GI to VDD - Vt (0.55 V at the slow corner).
XM13 G VDD GI VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ follows G down at turn-off within 20 ps
XM7 GN GI VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ releases the bottom plate as G rises
XM16 GN EN VSS VSS sg13_lv_nmos w=0.15u l=0.6u as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak: releases it at the slow corner, where GI stays near Vt
XM17 GM EN VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ two in series, each twice the old 0.5 um pull-up
XM8 GN GI GM VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ GN rises once G has fallen

* off: gate discharge, cascoded by XM5 so that XM6 sees at most VDD - Vt
XM5 G VDD GD VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ as XM6, so the cascode costs no speed
XM6 GD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate falls in 0.15 ns
.ends bootsw
