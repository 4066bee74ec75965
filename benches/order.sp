* order: switch driver with the switches and sub-ADCs it drives, from reset through S, T1, T2 and T3
.param vin=0.25 tclk=40n trelease=10n tstate=19.5n tstop=143n

.csparam tstate={tstate} tstop={tstop} vhalf={vdd/2}

.include $ROOT/cells/bootsw.spice
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/mdac_core.spice
.include $ROOT/cells/sadc.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/release.spice
.include $ROOT/cells/rampstart.spice
.include $ROOT/cells/swdrv.spice

* supply and references as in the converter bench
VDDS vdds 0 {vdd}
RDDS vdds vdd 0.5
VRP refp 0 {vcom + vref/2}
RRP refp vrefp 10
VRN refn 0 {vcom - vref/2}
RRN refn vrefn 10
VCM cm 0 {vcom}
RCM cm vcm 10

* input held near half scale through 50 ohm
VIP sip 0 {vcom + vin/2}
RIP sip inp 50
VIN sin 0 {vcom - vin/2}
RIN sin inn 50

* clock with 100 ps edges, rising at 20 (S), 60 (T1), 100 (T2) and 140 ns (T3)
VCK sck 0 pulse(0 {vdd} {tclk/2 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
RCK sck clk 50

* reset low from power-up, released at a quarter period
VRS srs 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
RRS srs rst_n 50

* Phase levels as the sequencer drives them: PS high and PO low in reset and S, then T1 (odd),
* T2 (even) and T3 (odd), each set 1 ps after the falling edge before its phase
VPS sps 0 pwl(0 {vdd} {tclk + 1p} {vdd} {tclk + 101p} 0)
RPS sps ps 50
VPO spo 0 pwl(0 0 {tclk + 1p} 0 {tclk + 101p} {vdd} {2*tclk + 1p} {vdd} {2*tclk + 101p} 0
+ {3*tclk + 1p} 0 {3*tclk + 101p} {vdd})
RPO spo po 50

* switch driver and everything it drives
XDRV clk rst_n po ps hia loa hib lob cka ckb fh fl xrst insn txa txb tra smpan trb smpbn
+ dpa dpan dma dman dzan dpb dpbn dmb dmbn dzbn pre pren bst bstn start det vdd 0 swdrv
XCORE inp inn xp xn outp outn vrefp vrefn insn xrst pre pren bst bstn vdd 0 mdac_core
XMDA xp xn outp outn vrefp vcm vrefn txa tra smpan dpa dpan dma dman dzan vdd 0 mdac
XMDB xp xn outp outn vrefp vcm vrefn txb trb smpbn dpb dpbn dmb dmbn dzbn vdd 0 mdac
XLAD vrefp vrefn thp thn 0 ladder
XSDA outp outn thp thn cka hia loa vdd 0 sadc
XSDB outp outn thp thn ckb hib lob vdd 0 sadc

* OUT and X held loosely in the transfers, where the ramp and the comparator would hold them
ROP outp vcm 5k
RON outn vcm 5k
RXP xp vrefn 20k
RXN xn vrefn 20k

* the comparator's output, low as for a residue above its preset, and the ramp control's START input
VDET sdet 0 0
RDET sdet det 1k
XSTN start_l start 0 0 sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSTP start_l start vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e10
save xdrv.oddq xdrv.oddqn xdrv.evenq xdrv.evenqn xdrv.fhn xdrv.m fh fl bst bstn po ps hia loa hib lob
+ xrst tra trb cka ckb xp xn vrefn xmda.topp xmda.topn xmdb.topp xmdb.topn
+ xcore.xinp.g xcore.xinn.g xmda.xolp.g xmda.xoln.g xmdb.xolp.g xmdb.xoln.g
* The step is capped at 50 ps; the solver still resolves each edge. Against a 10 ps cap the gaps
* moved by at most 4 ps at tt (93.5 to 93.7 ps the smallest) for a third of the CPU.
tran 10p $&tstop 0 50p

* start state just before the first rising edge, which the runner requires at a rail
foreach node oddq oddqn evenq evenqn fhn m
  let vstate = vhalf
  meas tran vstate find v(xdrv.$node) at=$&tstate
  echo "result start_$node $&vstate"
end
foreach node fh fl bst bstn po ps cka ckb hia loa hib lob
  let vstate = vhalf
  meas tran vstate find v($node) at=$&tstate
  echo "result start_$node $&vstate"
end

set wr_singlescale
set wr_vecnames
wrdata edges.txt xrst tra trb cka ckb xp xn vrefn xmda.topp xmda.topn xmdb.topp xmdb.topn
+ xcore.xinp.g xcore.xinn.g xmda.xolp.g xmda.xoln.g xmdb.xolp.g xmdb.xoln.g
.endc
.end
