* One MDAC: the switched capacitor pair with its top, bottom and DAC switches
.subckt mdac XP XN OUTP OUTN VREFP VCOM VREFN TX TR SMPN DP DPN DM DMN DZN VDD VSS

* capacitors, 0.5 pF for kT/C and a 0.08% ratio sigma against CF
XCP TOPP BOTP cap_cmim w=18.26u l=18.26u
XCN TOPN BOTN cap_cmim w=18.26u l=18.26u

* top plates to X while transferring
XTXP TOPP TX XP VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 330 to 580 ohm at slow over X of 0.30 to 0.39 V, so the plate follows X within the fine phase
XTXN TOPN TX XN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* top plates to VREFN while sampling
XTRP TOPP TR VREFN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 170 ohm, settles within the preset; sets the sampling instant in transfers, off in S
XTRN TOPN TR VREFN VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* bottom plates to OUT while sampling; the bootstrap sits on the plate side, because its turn-off
* disturbs terminal A, and the plate floats harmlessly once the top plate has opened
XOLP BOTP OUTP SMPN VDD VSS bootsw
XOLN BOTN OUTN SMPN VDD VSS bootsw

* DAC, p side: VREFP for +1, VCOM for 0, VREFN for -1
XDPP BOTP DPN VREFP VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u $ 170 ohm at 0.85 V, the three DAC paths within 40 ohm
XDZP VCOM BOTP DZN VDD VSS bootsw
XDMP BOTP DM VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 140 ohm at 0.35 V, 230 ohm cold

* DAC, n side: mirrored levels
XDPN BOTN DP VREFN VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XDZN VCOM BOTN DZN VDD VSS bootsw
XDMN BOTN DMN VREFP VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* wire loads
XWXP TOPP VSS cparasitic c=5f
XWXN TOPN VSS cparasitic c=5f
XWBP BOTP VSS cparasitic c=5f
XWBN BOTN VSS cparasitic c=5f
.ends mdac
