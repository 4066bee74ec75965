* Shared feedback capacitors, input switches, X reset, preset and boost
.subckt mdac_core INP INN XP XN OUTP OUTN VREFP VREFN SMPN XRST PRE PREN BST BSTN VDD VSS

* feedback capacitors, never switched
XCFP XP OUTP cap_cmim w=18.26u l=18.26u $ 0.5 pF, equal to C1 and C3
XCFN XN OUTN cap_cmim w=18.26u l=18.26u

* input to OUT in S
XINP INP OUTP SMPN VDD VSS bootsw
XINN INN OUTN SMPN VDD VSS bootsw

* X reset to VREFN in S
XXRP XP XRST VREFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ alone on X in S, so it sets the sampling instant of CF and C1
XXRN XN XRST VREFN VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* preset: OUTP to VREFN, OUTN to VREFP
XPRP OUTP PRE VREFN VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u $ 70 ohm, settles 1.2 pF in 0.5 ns
XPRN OUTN PREN VREFP VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* boost capacitors: bottom plates step by VREF after the preset when the digit is 0 or +1
XCBP OUTP BBP cap_cmim w=10.33u l=10.33u $ 0.16 pF, 0.18 of the OUT load without it
XCBN OUTN BBN cap_cmim w=10.33u l=10.33u
XBPP BBP BSTN VREFP VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ three times the first 2 um: at ss, 105 C, 1.14 V X is within 0.4 mV of its level 2 ns after the boost
XBPN BBP BSTN VREFN VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ three times the first 1 um, as XBPP
XBNP BBN BST VREFP VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ as XBPP
XBNN BBN BST VREFN VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ as XBPN

* wire loads on X and OUT
XWXP XP VSS cparasitic c=10f
XWXN XN VSS cparasitic c=10f
XWOP OUTP VSS cparasitic c=15f
XWON OUTN VSS cparasitic c=15f
.ends mdac_core
