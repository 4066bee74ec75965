* Bootstrapped NMOS switch: gate held one supply above terminal A while on
.subckt bootsw A B ENB VDD VSS

* pass device
XMS A G B VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 180 ohm at Vgs 1 V, flat within 60 ohm over 0.3-0.9 V

* bootstrap capacitor, recharged to VDD while off
XCB CTOP CBOT cap_cmim w=8.2u l=8.2u $ 100 fF, five times the gate node load
XM2 VDD G CTOP CTOP sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ recharge, well on the top plate
XM1 CBOT GN VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ bottom plate to ground while off

* The bottom-plate reset waits for the gate to fall: driven from ENB it would meet XM4 still on
* and pull terminal A towards ground at every turn-off.
XM7 GN G VSS VSS sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XM8 GN G VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* on: top plate to gate, bottom plate to A
XM3 G ENB CTOP CTOP sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.2 ns gate rise into 20 fF
XM4 CBOT G A VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ bottom plate follows A

* off: gate discharge, cascoded so no device sees the boosted gate across it
XM5 G VDD GD VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XM6 GD ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ gate falls in 0.15 ns
.ends bootsw
