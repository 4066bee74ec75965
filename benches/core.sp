* core: one transfer at a time through the comparator, ramp control and ramp sources, residue against its ideal

* Six sample-and-transfer slots. In each, OUT and the transferring capacitor follow the input while
* X is reset, then the capacitor's bottom plate steps to the digit's DAC level, OUT is preset and
* boosted, and the coarse and fine ramps run until X is back at its sampled level. The model bench
* runs the first three (slots=3).
.param tslot=44n tsmp=12n
* The ramp starts 2 ns after the boost, as the switch driver starts it at the slow corner. X and OUT
* are still settling from the preset and the boost before that, and an earlier start moved the -1
* residue there.
.param tdac=2.5n tpre=3.0n tbst=4.3n tstart=6.3n tend={tslot - tsmp - 0.4n}

* inputs and digits: the wrong-way DAC step (+VREF/4 + 2 mV, +1), the longest coarse ramp
* (-VREF/4 - 2 mV, -1), both ends, zero, and a residue just above the digit-0 preset
.param vin1=0.127 d1=1
.param vin2=-0.127 d2=-1
.param vin3=0.49 d3=1
.param vin4=0 d4=0
.param vin5=-0.49 d5=-1
.param vin6=-0.123 d6=0

.param slots=6
.param s1=0 s2={tslot} s3={2*tslot} s4={3*tslot} s5={4*tslot} s6={5*tslot} tstop={slots*tslot}
.param edge1={s1 + tsmp} edge2={s2 + tsmp} edge3={s3 + tsmp}
.param edge4={s4 + tsmp} edge5={s5 + tsmp} edge6={s6 + tsmp}

* control levels of each slot's digit: DAC to VREFP (lp), VREFN (lm), VCOM (lz); boost up (lb)
.param lp1={vdd*max(d1, 0)} lm1={vdd*max(-d1, 0)} lz1={vdd*(1 - abs(d1))} lb1={vdd*min(d1 + 1, 1)}
.param lp2={vdd*max(d2, 0)} lm2={vdd*max(-d2, 0)} lz2={vdd*(1 - abs(d2))} lb2={vdd*min(d2 + 1, 1)}
.param lp3={vdd*max(d3, 0)} lm3={vdd*max(-d3, 0)} lz3={vdd*(1 - abs(d3))} lb3={vdd*min(d3 + 1, 1)}
.param lp4={vdd*max(d4, 0)} lm4={vdd*max(-d4, 0)} lz4={vdd*(1 - abs(d4))} lb4={vdd*min(d4 + 1, 1)}
.param lp5={vdd*max(d5, 0)} lm5={vdd*max(-d5, 0)} lz5={vdd*(1 - abs(d5))} lb5={vdd*min(d5 + 1, 1)}
.param lp6={vdd*max(d6, 0)} lm6={vdd*max(-d6, 0)} lz6={vdd*(1 - abs(d6))} lb6={vdd*min(d6 + 1, 1)}

.csparam tslot={tslot} tsmp={tsmp} tend={tend} tstart={tstart} tstop={tstop} vhalf={vdd/2}
.csparam slots={slots}
.csparam d1={d1} d2={d2} d3={d3} d4={d4} d5={d5} d6={d6}

* supply and references, the references as a buffered off-chip source through 10 ohm
VDDS vdds 0 {vdd}
RDDS vdds vdd 0.5
VRP refp 0 {vcom + vref/2}
RRP refp vrefp 10
VRN refn 0 {vcom - vref/2}
RRN refn vrefn 10
VCM cm 0 {vcom}
RCM cm vcm 10

* blocks that are not drawn
.include $ROOT/cells/bootsw.spice
.include $ROOT/cells/mdac.spice
.include $ROOT/cells/mdac_core.spice
.include $ROOT/cells/sadc.spice
.include $ROOT/cells/ladder.spice
.include $ROOT/cells/bias.spice

* core under test
XBIAS vbp vbn vbpc vbnc vdd 0 bias
XCMP xp xn e2 vbp vbn det vdd 0 cmp
XCTL det start e1 e2 vdd 0 rampctl
XRMP outp outn e1 e2 vbp vbn vbpc vbnc vdd 0 ramp

* MDAC devices: CF, input switches, X reset, preset and boost; C1 transfers, C3 samples OUT
XMC inp inn xp xn outp outn vrefp vrefn insn xrst pre pren bst bstn vdd 0 mdac_core
XMA xp xn outp outn vrefp vcm vrefn txa xrst smpan dp dpn dm dmn dzn vdd 0 mdac
XMB xp xn outp outn vrefp vcm vrefn 0 trb smpbn 0 vdd 0 vdd vdd vdd 0 mdac

* sub-ADC load, A decides at the start of each transfer, B rests in reset
XLAD vrefp vrefn thp thn 0 ladder
XSA outp outn thp thn cka hia loa vdd 0 sadc
XSB outp outn thp thn 0 hib lob vdd 0 sadc
CHA hia 0 10f
CLA loa 0 10f
CHB hib 0 10f
CLB lob 0 10f

* switch controls with 100 ps edges through 200 ohm; each slot samples from its start s + 0.3 ns
* until its edge at s + tsmp, and every switch starts open so the bootstrap capacitors charge
VTX txs 0 {vdd}
RTX txs txa 200
VXR xrsts 0 pulse(0 {vdd} 0.3n 100p 100p {tsmp - 0.2n} {tslot})
RXR xrsts xrst 200
VIS insns 0 pulse({vdd} 0 0.3n 100p 100p {tsmp - 0.1n} {tslot})
RIS insns insn 200
VSA smpans 0 pulse({vdd} 0 0.3n 100p 100p {tsmp - 0.1n} {tslot})
RSA smpans smpan 200
VCK ckas 0 pulse(0 {vdd} {tsmp + 0.5n} 100p 100p {tslot - tsmp - 0.9n} {tslot})
RCK ckas cka 200
VTR trbs 0 pulse(0 {vdd} {tsmp + tdac} 100p 100p {tend - tdac} {tslot})
RTR trbs trb 200
VSB smpbns 0 pulse({vdd} 0 {tsmp + tdac} 100p 100p {tend - tdac + 100p} {tslot})
RSB smpbns smpbn 200
VPR pres 0 pulse(0 {vdd} {tsmp + tpre} 100p 100p {tbst - tpre - 100p} {tslot})
RPR pres pre 200
VPN prens 0 pulse({vdd} 0 {tsmp + tpre} 100p 100p {tbst - tpre - 100p} {tslot})
RPN prens pren 200
VST starts 0 pulse(0 {vdd} {tsmp + tstart} 100p 100p {tend - tstart - 100p} {tslot})
RST starts start 200

* DAC of the transferring capacitor, the digit's switch in each window
VDP dps 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {lp1} {edge1+tend} {lp1} {edge1+tend+100p} 0
+ {edge2+tdac} 0 {edge2+tdac+100p} {lp2} {edge2+tend} {lp2} {edge2+tend+100p} 0 {edge3+tdac} 0
+ {edge3+tdac+100p} {lp3} {edge3+tend} {lp3} {edge3+tend+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p}
+ {lp4} {edge4+tend} {lp4} {edge4+tend+100p} 0 {edge5+tdac} 0 {edge5+tdac+100p} {lp5} {edge5+tend}
+ {lp5} {edge5+tend+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {lp6} {edge6+tend} {lp6}
+ {edge6+tend+100p} 0)
RDP dps dp 200

VDPN dpns 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lp1} {edge1+tend} {vdd-lp1}
+ {edge1+tend+100p} {vdd} {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lp2} {edge2+tend} {vdd-lp2}
+ {edge2+tend+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p} {vdd-lp3} {edge3+tend} {vdd-lp3}
+ {edge3+tend+100p} {vdd} {edge4+tdac} {vdd} {edge4+tdac+100p} {vdd-lp4} {edge4+tend} {vdd-lp4}
+ {edge4+tend+100p} {vdd} {edge5+tdac} {vdd} {edge5+tdac+100p} {vdd-lp5} {edge5+tend} {vdd-lp5}
+ {edge5+tend+100p} {vdd} {edge6+tdac} {vdd} {edge6+tdac+100p} {vdd-lp6} {edge6+tend} {vdd-lp6}
+ {edge6+tend+100p} {vdd})
RDPN dpns dpn 200

VDM dms 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {lm1} {edge1+tend} {lm1} {edge1+tend+100p} 0
+ {edge2+tdac} 0 {edge2+tdac+100p} {lm2} {edge2+tend} {lm2} {edge2+tend+100p} 0 {edge3+tdac} 0
+ {edge3+tdac+100p} {lm3} {edge3+tend} {lm3} {edge3+tend+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p}
+ {lm4} {edge4+tend} {lm4} {edge4+tend+100p} 0 {edge5+tdac} 0 {edge5+tdac+100p} {lm5} {edge5+tend}
+ {lm5} {edge5+tend+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {lm6} {edge6+tend} {lm6}
+ {edge6+tend+100p} 0)
RDM dms dm 200

VDMN dmns 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lm1} {edge1+tend} {vdd-lm1}
+ {edge1+tend+100p} {vdd} {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lm2} {edge2+tend} {vdd-lm2}
+ {edge2+tend+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p} {vdd-lm3} {edge3+tend} {vdd-lm3}
+ {edge3+tend+100p} {vdd} {edge4+tdac} {vdd} {edge4+tdac+100p} {vdd-lm4} {edge4+tend} {vdd-lm4}
+ {edge4+tend+100p} {vdd} {edge5+tdac} {vdd} {edge5+tdac+100p} {vdd-lm5} {edge5+tend} {vdd-lm5}
+ {edge5+tend+100p} {vdd} {edge6+tdac} {vdd} {edge6+tdac+100p} {vdd-lm6} {edge6+tend} {vdd-lm6}
+ {edge6+tend+100p} {vdd})
RDMN dmns dmn 200

VDZN dzns 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lz1} {edge1+tend} {vdd-lz1}
+ {edge1+tend+100p} {vdd} {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lz2} {edge2+tend} {vdd-lz2}
+ {edge2+tend+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p} {vdd-lz3} {edge3+tend} {vdd-lz3}
+ {edge3+tend+100p} {vdd} {edge4+tdac} {vdd} {edge4+tdac+100p} {vdd-lz4} {edge4+tend} {vdd-lz4}
+ {edge4+tend+100p} {vdd} {edge5+tdac} {vdd} {edge5+tdac+100p} {vdd-lz5} {edge5+tend} {vdd-lz5}
+ {edge5+tend+100p} {vdd} {edge6+tdac} {vdd} {edge6+tdac+100p} {vdd-lz6} {edge6+tend} {vdd-lz6}
+ {edge6+tend+100p} {vdd})
RDZN dzns dzn 200

VBSTN bstns 0 pwl(0 {lb1} {edge1+tbst} {lb1} {edge1+tbst+100p} {vdd-lb1} {s2} {vdd-lb1} {s2+100p}
+ {lb2} {edge2+tbst} {lb2} {edge2+tbst+100p} {vdd-lb2} {s3} {vdd-lb2} {s3+100p} {lb3} {edge3+tbst}
+ {lb3} {edge3+tbst+100p} {vdd-lb3} {s4} {vdd-lb3} {s4+100p} {lb4} {edge4+tbst} {lb4}
+ {edge4+tbst+100p} {vdd-lb4} {s5} {vdd-lb4} {s5+100p} {lb5} {edge5+tbst} {lb5} {edge5+tbst+100p}
+ {vdd-lb5} {s6} {vdd-lb5} {s6+100p} {lb6} {edge6+tbst} {lb6} {edge6+tbst+100p} {vdd-lb6})
RBSTN bstns bstn 200

VBST bsts 0 pwl(0 {vdd-lb1} {edge1+tbst} {vdd-lb1} {edge1+tbst+100p} {lb1} {s2} {lb1} {s2+100p}
+ {vdd-lb2} {edge2+tbst} {vdd-lb2} {edge2+tbst+100p} {lb2} {s3} {lb2} {s3+100p} {vdd-lb3}
+ {edge3+tbst} {vdd-lb3} {edge3+tbst+100p} {lb3} {s4} {lb3} {s4+100p} {vdd-lb4} {edge4+tbst}
+ {vdd-lb4} {edge4+tbst+100p} {lb4} {s5} {lb4} {s5+100p} {vdd-lb5} {edge5+tbst} {vdd-lb5}
+ {edge5+tbst+100p} {lb5} {s6} {lb5} {s6+100p} {vdd-lb6} {edge6+tbst} {vdd-lb6} {edge6+tbst+100p}
+ {lb6})
RBST bsts bst 200

VIP sinp 0 pwl(0 {vcom+vin1/2} {s2} {vcom+vin1/2} {s2+100p} {vcom+vin2/2} {s3} {vcom+vin2/2}
+ {s3+100p} {vcom+vin3/2} {s4} {vcom+vin3/2} {s4+100p} {vcom+vin4/2} {s5} {vcom+vin4/2} {s5+100p}
+ {vcom+vin5/2} {s6} {vcom+vin5/2} {s6+100p} {vcom+vin6/2})
RIP sinp inp 50

VIN sinn 0 pwl(0 {vcom-vin1/2} {s2} {vcom-vin1/2} {s2+100p} {vcom-vin2/2} {s3} {vcom-vin2/2}
+ {s3+100p} {vcom-vin3/2} {s4} {vcom-vin3/2} {s4+100p} {vcom-vin4/2} {s5} {vcom-vin4/2} {s5+100p}
+ {vcom-vin5/2} {s6} {vcom-vin5/2} {s6+100p} {vcom-vin6/2})
RIN sinn inn 50

.control
set num_threads=1
option method=gear reltol=1e-4 rshunt=1e10
save outp outn xp xn vrefp vrefn e1 e2 det start
tran 20p $&tstop

let outd = v(outp) - v(outn)
let xd = v(xp) - v(xn)
let vrd = v(vrefp) - v(vrefn)
let digits = vector(6)
let digits[0] = d1
let digits[1] = d2
let digits[2] = d3
let digits[3] = d4
let digits[4] = d5
let digits[5] = d6
let emax = -1e9
let emin = 1e9
let failed = 0

* per slot: OUT and X as sampled just before the X reset opens, OUT where it stopped
let k = 0
while k < slots
  let te = k * tslot + tsmp
  let tsample = te + 0.2n
  let tstop_k = te + tend - 0.1n
  let tfrom = te + tstart
  let digit = digits[k]
  let vs = 1e3
  let xs = 1e3
  let vo = 1e3
  let xo = 1e3
  let vr = 1e3
  let e1on = -1e3
  let e2on = -1e3
  let e2stop = -1e3
  meas tran vs find outd at=$&tsample
  meas tran xs find xd at=$&tsample
  meas tran vo find outd at=$&tstop_k
  meas tran xo find xd at=$&tstop_k
  meas tran vr find vrd at=$&tstop_k
  meas tran e1on integ v(e1) from=$&tfrom to=$&tstop_k
  meas tran e2on integ v(e2) from=$&tfrom to=$&tstop_k
  meas tran e2stop find v(e2) at=$&tstop_k
  if vs > 10 | xs > 10 | vo > 10 | xo > 10 | vr > 10 | e1on < -100 | e2on < -100 | e2stop < -100
    echo "core: a measure failed in slot $&k"
    let failed = 1
  else
    * charge at X with C1 = CF: X back at its sampled level puts OUT at 2 v - D VREF
    let ideal = 2 * vs - digit * vr
    let err = 1000 * (vo - ideal)
    let xerr = 1000 * (xo - xs)
    let coarse_ns = 1e9 * e1on / (2 * vhalf)
    let fine_ns = 1e9 * e2on / (2 * vhalf)
    echo "slot $&k digit $&digit ideal $&ideal V error $&err mV, X off by $&xerr mV, E1 $&coarse_ns ns, E2 $&fine_ns ns, held $&vs V, reference $&vr V"
    * a fine phase still on here has missed its crossing, and its error counts as it stands
    if e2stop > vhalf
      echo "slot $&k: the fine phase was still on when OUT was read"
    end
    if err > emax
      let emax = err
    end
    if err < emin
      let emin = err
    end
  end
  let k = k + 1
end

if failed = 0
  let offset = (emax + emin) / 2
  let deviation = (emax - emin) / 2
  echo "offset_mv = $&offset"
  echo "max_deviation_mv = $&deviation"
end
.endc
.end
