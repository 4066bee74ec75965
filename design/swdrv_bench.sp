* swdrv_bench: switch driver alone over six phases (T8 T9 S T1 T2 T3), loaded by the MDACs it drives
.include corner.inc
.include ../cells/swdrv.spice
.include ../cells/release.spice
.include ../cells/rampstart.spice
.include ../cells/bootsw.spice
.include ../cells/mdac.spice
.include ../cells/mdac_core.spice

* sub-ADC decision and reset, as times after the rising CLK edge
.param tclk=40n tdec=1n trst=1n

* supply and references as in the converter benches
VDDS vdds 0 {vdd}
RDDS vdds vdd 0.5
VRP refp 0 {vcom + vref/2}
RRP refp vrefp 10
VRN refn 0 {vcom - vref/2}
RRN refn vrefn 10
VCM cm 0 {vcom}
RCM cm vcm 10

* input held at +0.2 V differential
VIP sip 0 {vcom + 0.1}
RIP sip inp 50
VIN sin 0 {vcom - 0.1}
RIN sin inn 50

* clock with 100 ps edges from 50 ohm, rising edges at 20, 60, 100, 140, 180 and 220 ns
VCK sck 0 pulse(0 {vdd} {tclk/2 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
RCK sck clk 50

* reset low from power-up, released before the first rising edge
VRS srs 0 pwl(0 0 {tclk/4} 0 {tclk/4 + 100p} {vdd})
RRS srs rst_n 50

* phase levels as the sequencer's bridge drives them, changed 1 ps after each falling edge:
* T8 (even), T9 (odd), S, T1 (odd), T2 (even), T3 (odd)
VPO spo 0 pwl(0 0 {tclk + 1p} 0 {tclk + 101p} {vdd} {2*tclk + 1p} {vdd} {2*tclk + 101p} 0
+ {3*tclk + 1p} 0 {3*tclk + 101p} {vdd} {4*tclk + 1p} {vdd} {4*tclk + 101p} 0
+ {5*tclk + 1p} 0 {5*tclk + 101p} {vdd})
RPO spo po 50
VPS sps 0 pwl(0 0 {2*tclk + 1p} 0 {2*tclk + 101p} {vdd} {3*tclk + 1p} {vdd} {3*tclk + 101p} 0)
RPS sps ps 50

* sub-ADC outputs through the output drivers' resistance; an idle sub-ADC reads HI=0, LO=1.
* A decides +1 in T9, -1 in T1 and 0 in T3; B decides +1 in T8, -1 in S and +1 in T2.
.param r1={tclk/2 + tdec} r2={tclk/2 + trst}
VHA sha 0 pwl(0 0 {r1 + tclk} 0 {r1 + tclk + 100p} {vdd} {r2 + 2*tclk} {vdd} {r2 + 2*tclk + 100p} 0)
VLA sla 0 pwl(0 {vdd} {r1 + 3*tclk} {vdd} {r1 + 3*tclk + 100p} 0 {r2 + 4*tclk} 0 {r2 + 4*tclk + 100p} {vdd})
VHB shb 0 pwl(0 {vdd} {r2 + tclk} {vdd} {r2 + tclk + 100p} 0
+ {r1 + 4*tclk} 0 {r1 + 4*tclk + 100p} {vdd} {r2 + 5*tclk} {vdd} {r2 + 5*tclk + 100p} 0)
VLB slb 0 pwl(0 {vdd} {r1 + 2*tclk} {vdd} {r1 + 2*tclk + 100p} 0 {r2 + 3*tclk} 0 {r2 + 3*tclk + 100p} {vdd})
RHA sha hia 2k
RLA sla loa 2k
RHB shb hib 2k
RLB slb lob 2k
CHA hia 0 2f
CLA loa 0 2f
CHB hib 0 2f
CLB lob 0 2f

XDRV clk rst_n po ps hia loa hib lob cka ckb fh fl xrst insn txa txb tra smpan trb smpbn
+ dpa dpan dma dman dzan dpb dpbn dmb dmbn dzbn pre pren bst bstn start det vdd 0 swdrv

* comparator output low, as for a residue above its preset, through the detector's resistance
VDET sdet 0 0
RDET sdet det 2k

* switch loads: the MDACs and the shared core, with OUT and X held loosely
XCORE inp inn xp xn outp outn vrefp vrefn insn xrst pre pren bst bstn vdd 0 mdac_core
XMDA xp xn outp outn vrefp vcm vrefn txa tra smpan dpa dpan dma dman dzan vdd 0 mdac
XMDB xp xn outp outn vrefp vcm vrefn txb trb smpbn dpb dpbn dmb dmbn dzbn vdd 0 mdac
ROP outp vcm 5k
RON outn vcm 5k
RXP xp vrefn 20k
RXN xn vrefn 20k

* sub-ADC clock inputs (their clock inverters) and the ramp control's START input
XKAN cka_l cka 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKAP cka_l cka vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XKBN ckb_l ckb 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XKBP ckb_l ckb vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
CKAL cka_l 0 20f
CKBL ckb_l 0 20f
XSTN start_l start 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTP start_l start vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTM start_m start 0 0 sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XSTQ start_q start vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
CSTL start_l 0 2f

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e10
save clk po ps cka ckb fh fl xrst insn txa txb tra smpan trb smpbn dpa dpan dma dman dzan
+ dpb dpbn dmb dmbn dzbn pre pren bst bstn start outp outn xp xn xmda.botp xmda.botn xmdb.botp xmdb.botn
+ i(VDDS)
tran 20p 236n
set wr_singlescale
set wr_vecnames
wrdata waves.txt clk po ps cka ckb fh fl xrst insn txa txb tra smpan trb smpbn dpa dpan dma dman dzan
+ dpb dpbn dmb dmbn dzbn pre pren bst bstn start outp outn xp xn xmda.botp xmda.botn xmdb.botp xmdb.botn
+ i(VDDS)
.endc
.end
