* core: one transfer at a time through the comparator, ramp control and ramp sources, residue against its ideal

* Nine slots of one 44 ns period. In a first-transfer slot OUT, C1 and CF follow the input while
* X is reset, then C1's bottom plate steps to the digit's DAC level, OUT is preset and boosted, and
* the coarse and fine ramps run until X is back at its sampled level; C3 samples OUT meanwhile. In
* an MDAC B slot no input is sampled: C1 leaves X, C3 joins it and transfers the residue that it
* and CF hold, as in the converter's even transfers. The model bench runs the first four (slots=4),
* which cover both digit signs at the ends of the range for the first transfer and for MDAC B.
.param tslot=44n tsmp=12n
* The ramp start comes from cells/rampstart.spice, armed from the boost edge as in the switch driver.
* DAC step, preset and boost as the switch driver makes them at tt (3.3, 4.8 to 7.9 and 8.9 ns after
* the edge), the preset as long as the driver's
.param tdac=2.5n tpre=4.0n tbst=7.1n tend={tslot - tsmp - 0.4n}

* inputs, digits and kinds (b = 1 for MDAC B): both ends with their MDAC B transfers, the
* wrong-way DAC step (+VREF/4 + 2 mV, +1), the longest coarse ramp (-VREF/4 - 2 mV, -1), zero, and
* a residue just above the digit-0 preset. The last slot gives +0.05 V the digit +1, so its residue
* (-0.40 V) lies below the +1 preset (-0.35 V), and the start's fallback must step the boost down.
.param vin1=-0.49 d1=-1 b1=0
.param vin2=-0.49 d2=-1 b2=1
.param vin3=0.49 d3=1 b3=0
.param vin4=0.49 d4=1 b4=1
.param vin5=0.127 d5=1 b5=0
.param vin6=-0.127 d6=-1 b6=0
.param vin7=0 d7=0 b7=0
.param vin8=-0.123 d8=0 b8=0
.param vin9=0.05 d9=1 b9=0

.param slots=9
.param s1=0 s2={tslot} s3={2*tslot} s4={3*tslot} s5={4*tslot} s6={5*tslot} s7={6*tslot} s8={7*tslot}
.param s9={8*tslot}
.param tstop={slots*tslot}
.param edge1={s1 + tsmp} edge2={s2 + tsmp} edge3={s3 + tsmp} edge4={s4 + tsmp}
.param edge5={s5 + tsmp} edge6={s6 + tsmp} edge7={s7 + tsmp} edge8={s8 + tsmp}
.param edge9={s9 + tsmp}

* control levels of each slot's digit: DAC to VREFP (lp), VREFN (lm), VCOM (lz); boost up (lb)
.param lp1={vdd*max(d1, 0)} lm1={vdd*max(-d1, 0)} lz1={vdd*(1 - abs(d1))} lb1={vdd*min(d1 + 1, 1)}
.param lp2={vdd*max(d2, 0)} lm2={vdd*max(-d2, 0)} lz2={vdd*(1 - abs(d2))} lb2={vdd*min(d2 + 1, 1)}
.param lp3={vdd*max(d3, 0)} lm3={vdd*max(-d3, 0)} lz3={vdd*(1 - abs(d3))} lb3={vdd*min(d3 + 1, 1)}
.param lp4={vdd*max(d4, 0)} lm4={vdd*max(-d4, 0)} lz4={vdd*(1 - abs(d4))} lb4={vdd*min(d4 + 1, 1)}
.param lp5={vdd*max(d5, 0)} lm5={vdd*max(-d5, 0)} lz5={vdd*(1 - abs(d5))} lb5={vdd*min(d5 + 1, 1)}
.param lp6={vdd*max(d6, 0)} lm6={vdd*max(-d6, 0)} lz6={vdd*(1 - abs(d6))} lb6={vdd*min(d6 + 1, 1)}
.param lp7={vdd*max(d7, 0)} lm7={vdd*max(-d7, 0)} lz7={vdd*(1 - abs(d7))} lb7={vdd*min(d7 + 1, 1)}
.param lp8={vdd*max(d8, 0)} lm8={vdd*max(-d8, 0)} lz8={vdd*(1 - abs(d8))} lb8={vdd*min(d8 + 1, 1)}
.param lp9={vdd*max(d9, 0)} lm9={vdd*max(-d9, 0)} lz9={vdd*(1 - abs(d9))} lb9={vdd*min(d9 + 1, 1)}

.csparam tslot={tslot} tsmp={tsmp} tend={tend} tbst={tbst} tstop={tstop} vhalf={vdd/2}
.csparam slots={slots} vtopen={vcom - vref/2 + 0.1}
.csparam d1={d1} d2={d2} d3={d3} d4={d4} d5={d5} d6={d6} d7={d7} d8={d8} d9={d9}
.csparam b1={b1} b2={b2} b3={b3} b4={b4} b5={b5} b6={b6} b7={b7} b8={b8} b9={b9}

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
.include $ROOT/cells/release.spice
.include $ROOT/cells/rampstart.spice

* core under test
XBIAS vbp vbn vbpc vbnc vdd 0 bias
XCMP xp xn e2 vbp vbn det vdd 0 cmp
XCTL det start e1 e2 vdd 0 rampctl
XRMP outp outn e1 e2 vbp vbn vbpc vbnc vdd 0 ramp

* MDAC devices: CF, input switches, X reset, preset and boost; C1 and C3 with their switches
XMC inp inn xp xn outp outn vrefp vrefn insn xrst pre pren bst bstn vdd 0 mdac_core
XMA xp xn outp outn vrefp vcm vrefn txa tra smpan dpa dpna dma dmna dzna vdd 0 mdac
XMB xp xn outp outn vrefp vcm vrefn txb trb smpbn dpb dpnb dmb dmnb dznb vdd 0 mdac

* sub-ADC load, A decides at the start of each transfer, B rests in reset
XLAD vrefp vrefn thp thn 0 ladder
XSA outp outn thp thn cka hia loa vdd 0 sadc
XSB outp outn thp thn ckb hib lob vdd 0 sadc
CHA hia 0 10f
CLA loa 0 10f
CHB hib 0 10f
CLB lob 0 10f

* Switch controls with 100 ps edges through 200 ohm. Each first-transfer slot samples from its
* start s + 0.3 ns until its edge at s + tsmp, and every switch starts open so the bootstrap
* capacitors charge. The X reset and the top-plate switches are ideal sources, and the converter's
* release cell opens the input switches, OUT links and sub-ADC A clock from their gates. The slot
* patterns below are gated by the MDAC B mask, which changes only in the last 100 ps of a slot,
* when every gated pattern rests.
VMB bmask 0 pwl(0 {b1} {s2-100p} {b1} {s2} {b2} {s3-100p} {b2} {s3} {b3} {s4-100p} {b3} {s4} {b4}
+ {s5-100p} {b4} {s5} {b5} {s6-100p} {b5} {s6} {b6} {s7-100p} {b6} {s7} {b7} {s8-100p} {b7} {s8}
+ {b8} {s9-100p} {b8} {s9} {b9})
VXR pxr 0 pulse(0 {vdd} 0.3n 100p 100p {tsmp - 0.2n} {tslot})
BXR xrsts 0 v=v(pxr) * (1 - v(bmask))
RXR xrsts xrst 200
* Sub-ADC A's phase level, which stands for the converter's ODDQ: high 0.5 ns after each
* first-transfer edge until the slot's end, or, before an MDAC B slot, until 0.5 ns after its
* edge, as the converter's idle sub-ADC resets once the new X link has closed. The release cell
* fires A once C1's OUT links have opened; B rests in reset.
VCK ckas 0 pwl(0 0 {edge1+0.5n+0.2n*b1} 0 {edge1+0.6n+0.2n*b1} {vdd*(1-b1)}
+ {edge1+tend+0.1n+b2*(tslot-tend+0.4n)} {vdd*(1-b1)} {edge1+tend+0.2n+b2*(tslot-tend+0.4n)} 0
+ {edge2+0.5n+0.2n*b2} 0 {edge2+0.6n+0.2n*b2} {vdd*(1-b2)} {edge2+tend+0.1n+b3*(tslot-tend+0.4n)}
+ {vdd*(1-b2)} {edge2+tend+0.2n+b3*(tslot-tend+0.4n)} 0 {edge3+0.5n+0.2n*b3} 0 {edge3+0.6n+0.2n*b3}
+ {vdd*(1-b3)} {edge3+tend+0.1n+b4*(tslot-tend+0.4n)} {vdd*(1-b3)}
+ {edge3+tend+0.2n+b4*(tslot-tend+0.4n)} 0 {edge4+0.5n+0.2n*b4} 0 {edge4+0.6n+0.2n*b4} {vdd*(1-b4)}
+ {edge4+tend+0.1n+b5*(tslot-tend+0.4n)} {vdd*(1-b4)} {edge4+tend+0.2n+b5*(tslot-tend+0.4n)} 0
+ {edge5+0.5n+0.2n*b5} 0 {edge5+0.6n+0.2n*b5} {vdd*(1-b5)} {edge5+tend+0.1n+b6*(tslot-tend+0.4n)}
+ {vdd*(1-b5)} {edge5+tend+0.2n+b6*(tslot-tend+0.4n)} 0 {edge6+0.5n+0.2n*b6} 0 {edge6+0.6n+0.2n*b6}
+ {vdd*(1-b6)} {edge6+tend+0.1n+b7*(tslot-tend+0.4n)} {vdd*(1-b6)}
+ {edge6+tend+0.2n+b7*(tslot-tend+0.4n)} 0 {edge7+0.5n+0.2n*b7} 0 {edge7+0.6n+0.2n*b7} {vdd*(1-b7)}
+ {edge7+tend+0.1n+b8*(tslot-tend+0.4n)} {vdd*(1-b7)} {edge7+tend+0.2n+b8*(tslot-tend+0.4n)} 0
+ {edge8+0.5n+0.2n*b8} 0 {edge8+0.6n+0.2n*b8} {vdd*(1-b8)} {edge8+tend+0.1n+b9*(tslot-tend+0.4n)}
+ {vdd*(1-b8)} {edge8+tend+0.2n+b9*(tslot-tend+0.4n)} 0 {edge9+0.5n+0.2n*b9} 0 {edge9+0.6n+0.2n*b9}
+ {vdd*(1-b9)} {edge9+tend+0.1n+0*(tslot-tend+0.4n)} {vdd*(1-b9)}
+ {edge9+tend+0.2n+0*(tslot-tend+0.4n)} 0)
RCK ckas oddq 200
XREL xrst tra trb oddq 0 vdd insn smpan smpbn cka ckb vdd 0 release
VPTR ptr 0 pulse(0 {vdd} {tsmp + tdac} 100p 100p {tend - tdac} {tslot})

* C3 samples OUT while C1 transfers. Before an MDAC B slot its top plate opens at that slot's edge
* with C1's X link, and the release cell opens its OUT link.
VTR trbs 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {vdd*(1-b1)} {edge1+tend+b2*(tslot-tend)}
+ {vdd*(1-b1)} {edge1+tend+b2*(tslot-tend)+100p} 0 {edge2+tdac} 0 {edge2+tdac+100p} {vdd*(1-b2)}
+ {edge2+tend+b3*(tslot-tend)} {vdd*(1-b2)} {edge2+tend+b3*(tslot-tend)+100p} 0 {edge3+tdac} 0
+ {edge3+tdac+100p} {vdd*(1-b3)} {edge3+tend+b4*(tslot-tend)} {vdd*(1-b3)}
+ {edge3+tend+b4*(tslot-tend)+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p} {vdd*(1-b4)}
+ {edge4+tend+b5*(tslot-tend)} {vdd*(1-b4)} {edge4+tend+b5*(tslot-tend)+100p} 0 {edge5+tdac} 0
+ {edge5+tdac+100p} {vdd*(1-b5)} {edge5+tend+b6*(tslot-tend)} {vdd*(1-b5)}
+ {edge5+tend+b6*(tslot-tend)+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {vdd*(1-b6)}
+ {edge6+tend+b7*(tslot-tend)} {vdd*(1-b6)} {edge6+tend+b7*(tslot-tend)+100p} 0 {edge7+tdac} 0
+ {edge7+tdac+100p} {vdd*(1-b7)} {edge7+tend+b8*(tslot-tend)} {vdd*(1-b7)}
+ {edge7+tend+b8*(tslot-tend)+100p} 0 {edge8+tdac} 0 {edge8+tdac+100p} {vdd*(1-b8)}
+ {edge8+tend+b9*(tslot-tend)} {vdd*(1-b8)} {edge8+tend+b9*(tslot-tend)+100p} 0 {edge9+tdac} 0
+ {edge9+tdac+100p} {vdd*(1-b9)} {edge9+tend+0*(tslot-tend)} {vdd*(1-b9)}
+ {edge9+tend+0*(tslot-tend)+100p} 0)
RTR trbs trb 200

* C1 samples as C3 does while C3 transfers, so OUT carries the converter's load in every slot. Its
* top-plate switch stays off in the first-transfer slots' sampling, where its top plates already
* join X, as in the converter.
BTA tras 0 v=v(ptr) * v(bmask)
RTA tras tra 200
VPR pres 0 pulse(0 {vdd} {tsmp + tpre} 100p 100p {tbst - tpre - 100p} {tslot})
RPR pres pre 200
VPN prens 0 pulse({vdd} 0 {tsmp + tpre} 100p 100p {tbst - tpre - 100p} {tslot})
RPN prens pren 200

* Ramp start as in the switch driver: BOOST stands for T6 (the end of the preset until about
* 18 ns later, after the falling edge), CLK rises as the transfer ends and falls 1 ns after the
* next edge, and RST_N is low from power-up
VBO boosts 0 pulse(0 {vdd} {tsmp + tbst} 100p 100p 18n {tslot})
RBO boosts boost 200
VCL clks 0 pulse(0 {vdd} {tsmp + tend} 100p 100p {tslot - tend + 0.9n} {tslot})
RCL clks clk 200
VRS rsts 0 pwl(0 0 0.1n 0 0.2n {vdd})
RRS rsts rst_n 200
XSTA boost xrst clk pre det rst_n start down downn vdd 0 rampstart
CDN down 0 3f
CDNN downn 0 3f

* X links: C1's is on except from an MDAC B slot's edge to its end; C3's closes 0.3 ns after that
* edge, once C1's has opened, and opens as the transfer ends
VWA pwa 0 pulse(0 1 {tsmp} 100p 100p {tslot - tsmp - 0.4n} {tslot})
BTX txas 0 v=v(vdds) * (1 - v(bmask) * v(pwa))
RTX txas txa 200
VWB pwb 0 pulse(0 1 {tsmp + 0.3n} 100p 100p {tend - 0.4n} {tslot})
BTB txbs 0 v=v(vdds) * v(bmask) * v(pwb)
RTB txbs txb 200

* DAC levels of the slot's digit in its transfer window, to C1 in first-transfer slots and to C3
* in MDAC B slots. Before an MDAC B slot C1 keeps its DAC level until its X link has opened, as the
* switch driver releases it at the next phase's first edge; released earlier, the switch would
* kick X while C1 still holds it.
VDPA dpas 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {lp1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)}
+ {lp1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)+100p} 0 {edge2+tdac} 0 {edge2+tdac+100p}
+ {lp2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)} {lp2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)+100p}
+ 0 {edge3+tdac} 0 {edge3+tdac+100p} {lp3*(1-b3)} {edge3+tend+b4*(tslot-tend+0.3n)} {lp3*(1-b3)}
+ {edge3+tend+b4*(tslot-tend+0.3n)+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p} {lp4*(1-b4)}
+ {edge4+tend+b5*(tslot-tend+0.3n)} {lp4*(1-b4)} {edge4+tend+b5*(tslot-tend+0.3n)+100p} 0
+ {edge5+tdac} 0 {edge5+tdac+100p} {lp5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)} {lp5*(1-b5)}
+ {edge5+tend+b6*(tslot-tend+0.3n)+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {lp6*(1-b6)}
+ {edge6+tend+b7*(tslot-tend+0.3n)} {lp6*(1-b6)} {edge6+tend+b7*(tslot-tend+0.3n)+100p} 0
+ {edge7+tdac} 0 {edge7+tdac+100p} {lp7*(1-b7)} {edge7+tend+b8*(tslot-tend+0.3n)} {lp7*(1-b7)}
+ {edge7+tend+b8*(tslot-tend+0.3n)+100p} 0 {edge8+tdac} 0 {edge8+tdac+100p} {lp8*(1-b8)}
+ {edge8+tend+b9*(tslot-tend+0.3n)} {lp8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)+100p} 0
+ {edge9+tdac} 0 {edge9+tdac+100p} {lp9*(1-b9)} {edge9+tend+0*(tslot-tend+0.3n)} {lp9*(1-b9)}
+ {edge9+tend+0*(tslot-tend+0.3n)+100p} 0)
RDPA dpas dpa 200
VDPNA dpnas 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lp1*(1-b1)}
+ {edge1+tend+b2*(tslot-tend+0.3n)} {vdd-lp1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)+100p} {vdd}
+ {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lp2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)}
+ {vdd-lp2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p}
+ {vdd-lp3*(1-b3)} {edge3+tend+b4*(tslot-tend+0.3n)} {vdd-lp3*(1-b3)}
+ {edge3+tend+b4*(tslot-tend+0.3n)+100p} {vdd} {edge4+tdac} {vdd} {edge4+tdac+100p} {vdd-lp4*(1-b4)}
+ {edge4+tend+b5*(tslot-tend+0.3n)} {vdd-lp4*(1-b4)} {edge4+tend+b5*(tslot-tend+0.3n)+100p} {vdd}
+ {edge5+tdac} {vdd} {edge5+tdac+100p} {vdd-lp5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)}
+ {vdd-lp5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)+100p} {vdd} {edge6+tdac} {vdd} {edge6+tdac+100p}
+ {vdd-lp6*(1-b6)} {edge6+tend+b7*(tslot-tend+0.3n)} {vdd-lp6*(1-b6)}
+ {edge6+tend+b7*(tslot-tend+0.3n)+100p} {vdd} {edge7+tdac} {vdd} {edge7+tdac+100p} {vdd-lp7*(1-b7)}
+ {edge7+tend+b8*(tslot-tend+0.3n)} {vdd-lp7*(1-b7)} {edge7+tend+b8*(tslot-tend+0.3n)+100p} {vdd}
+ {edge8+tdac} {vdd} {edge8+tdac+100p} {vdd-lp8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)}
+ {vdd-lp8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)+100p} {vdd} {edge9+tdac} {vdd} {edge9+tdac+100p}
+ {vdd-lp9*(1-b9)} {edge9+tend+0*(tslot-tend+0.3n)} {vdd-lp9*(1-b9)}
+ {edge9+tend+0*(tslot-tend+0.3n)+100p} {vdd})
RDPNA dpnas dpna 200
VDMA dmas 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {lm1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)}
+ {lm1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)+100p} 0 {edge2+tdac} 0 {edge2+tdac+100p}
+ {lm2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)} {lm2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)+100p}
+ 0 {edge3+tdac} 0 {edge3+tdac+100p} {lm3*(1-b3)} {edge3+tend+b4*(tslot-tend+0.3n)} {lm3*(1-b3)}
+ {edge3+tend+b4*(tslot-tend+0.3n)+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p} {lm4*(1-b4)}
+ {edge4+tend+b5*(tslot-tend+0.3n)} {lm4*(1-b4)} {edge4+tend+b5*(tslot-tend+0.3n)+100p} 0
+ {edge5+tdac} 0 {edge5+tdac+100p} {lm5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)} {lm5*(1-b5)}
+ {edge5+tend+b6*(tslot-tend+0.3n)+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {lm6*(1-b6)}
+ {edge6+tend+b7*(tslot-tend+0.3n)} {lm6*(1-b6)} {edge6+tend+b7*(tslot-tend+0.3n)+100p} 0
+ {edge7+tdac} 0 {edge7+tdac+100p} {lm7*(1-b7)} {edge7+tend+b8*(tslot-tend+0.3n)} {lm7*(1-b7)}
+ {edge7+tend+b8*(tslot-tend+0.3n)+100p} 0 {edge8+tdac} 0 {edge8+tdac+100p} {lm8*(1-b8)}
+ {edge8+tend+b9*(tslot-tend+0.3n)} {lm8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)+100p} 0
+ {edge9+tdac} 0 {edge9+tdac+100p} {lm9*(1-b9)} {edge9+tend+0*(tslot-tend+0.3n)} {lm9*(1-b9)}
+ {edge9+tend+0*(tslot-tend+0.3n)+100p} 0)
RDMA dmas dma 200
VDMNA dmnas 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lm1*(1-b1)}
+ {edge1+tend+b2*(tslot-tend+0.3n)} {vdd-lm1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)+100p} {vdd}
+ {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lm2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)}
+ {vdd-lm2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p}
+ {vdd-lm3*(1-b3)} {edge3+tend+b4*(tslot-tend+0.3n)} {vdd-lm3*(1-b3)}
+ {edge3+tend+b4*(tslot-tend+0.3n)+100p} {vdd} {edge4+tdac} {vdd} {edge4+tdac+100p} {vdd-lm4*(1-b4)}
+ {edge4+tend+b5*(tslot-tend+0.3n)} {vdd-lm4*(1-b4)} {edge4+tend+b5*(tslot-tend+0.3n)+100p} {vdd}
+ {edge5+tdac} {vdd} {edge5+tdac+100p} {vdd-lm5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)}
+ {vdd-lm5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)+100p} {vdd} {edge6+tdac} {vdd} {edge6+tdac+100p}
+ {vdd-lm6*(1-b6)} {edge6+tend+b7*(tslot-tend+0.3n)} {vdd-lm6*(1-b6)}
+ {edge6+tend+b7*(tslot-tend+0.3n)+100p} {vdd} {edge7+tdac} {vdd} {edge7+tdac+100p} {vdd-lm7*(1-b7)}
+ {edge7+tend+b8*(tslot-tend+0.3n)} {vdd-lm7*(1-b7)} {edge7+tend+b8*(tslot-tend+0.3n)+100p} {vdd}
+ {edge8+tdac} {vdd} {edge8+tdac+100p} {vdd-lm8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)}
+ {vdd-lm8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)+100p} {vdd} {edge9+tdac} {vdd} {edge9+tdac+100p}
+ {vdd-lm9*(1-b9)} {edge9+tend+0*(tslot-tend+0.3n)} {vdd-lm9*(1-b9)}
+ {edge9+tend+0*(tslot-tend+0.3n)+100p} {vdd})
RDMNA dmnas dmna 200
VDZNA dznas 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lz1*(1-b1)}
+ {edge1+tend+b2*(tslot-tend+0.3n)} {vdd-lz1*(1-b1)} {edge1+tend+b2*(tslot-tend+0.3n)+100p} {vdd}
+ {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lz2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)}
+ {vdd-lz2*(1-b2)} {edge2+tend+b3*(tslot-tend+0.3n)+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p}
+ {vdd-lz3*(1-b3)} {edge3+tend+b4*(tslot-tend+0.3n)} {vdd-lz3*(1-b3)}
+ {edge3+tend+b4*(tslot-tend+0.3n)+100p} {vdd} {edge4+tdac} {vdd} {edge4+tdac+100p} {vdd-lz4*(1-b4)}
+ {edge4+tend+b5*(tslot-tend+0.3n)} {vdd-lz4*(1-b4)} {edge4+tend+b5*(tslot-tend+0.3n)+100p} {vdd}
+ {edge5+tdac} {vdd} {edge5+tdac+100p} {vdd-lz5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)}
+ {vdd-lz5*(1-b5)} {edge5+tend+b6*(tslot-tend+0.3n)+100p} {vdd} {edge6+tdac} {vdd} {edge6+tdac+100p}
+ {vdd-lz6*(1-b6)} {edge6+tend+b7*(tslot-tend+0.3n)} {vdd-lz6*(1-b6)}
+ {edge6+tend+b7*(tslot-tend+0.3n)+100p} {vdd} {edge7+tdac} {vdd} {edge7+tdac+100p} {vdd-lz7*(1-b7)}
+ {edge7+tend+b8*(tslot-tend+0.3n)} {vdd-lz7*(1-b7)} {edge7+tend+b8*(tslot-tend+0.3n)+100p} {vdd}
+ {edge8+tdac} {vdd} {edge8+tdac+100p} {vdd-lz8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)}
+ {vdd-lz8*(1-b8)} {edge8+tend+b9*(tslot-tend+0.3n)+100p} {vdd} {edge9+tdac} {vdd} {edge9+tdac+100p}
+ {vdd-lz9*(1-b9)} {edge9+tend+0*(tslot-tend+0.3n)} {vdd-lz9*(1-b9)}
+ {edge9+tend+0*(tslot-tend+0.3n)+100p} {vdd})
RDZNA dznas dzna 200

VDPB dpbs 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {lp1*b1} {edge1+tend} {lp1*b1}
+ {edge1+tend+100p} 0 {edge2+tdac} 0 {edge2+tdac+100p} {lp2*b2} {edge2+tend} {lp2*b2}
+ {edge2+tend+100p} 0 {edge3+tdac} 0 {edge3+tdac+100p} {lp3*b3} {edge3+tend} {lp3*b3}
+ {edge3+tend+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p} {lp4*b4} {edge4+tend} {lp4*b4}
+ {edge4+tend+100p} 0 {edge5+tdac} 0 {edge5+tdac+100p} {lp5*b5} {edge5+tend} {lp5*b5}
+ {edge5+tend+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {lp6*b6} {edge6+tend} {lp6*b6}
+ {edge6+tend+100p} 0 {edge7+tdac} 0 {edge7+tdac+100p} {lp7*b7} {edge7+tend} {lp7*b7}
+ {edge7+tend+100p} 0 {edge8+tdac} 0 {edge8+tdac+100p} {lp8*b8} {edge8+tend} {lp8*b8}
+ {edge8+tend+100p} 0 {edge9+tdac} 0 {edge9+tdac+100p} {lp9*b9} {edge9+tend} {lp9*b9}
+ {edge9+tend+100p} 0)
RDPB dpbs dpb 200
VDPNB dpnbs 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lp1*b1} {edge1+tend}
+ {vdd-lp1*b1} {edge1+tend+100p} {vdd} {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lp2*b2}
+ {edge2+tend} {vdd-lp2*b2} {edge2+tend+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p}
+ {vdd-lp3*b3} {edge3+tend} {vdd-lp3*b3} {edge3+tend+100p} {vdd} {edge4+tdac} {vdd}
+ {edge4+tdac+100p} {vdd-lp4*b4} {edge4+tend} {vdd-lp4*b4} {edge4+tend+100p} {vdd} {edge5+tdac}
+ {vdd} {edge5+tdac+100p} {vdd-lp5*b5} {edge5+tend} {vdd-lp5*b5} {edge5+tend+100p} {vdd}
+ {edge6+tdac} {vdd} {edge6+tdac+100p} {vdd-lp6*b6} {edge6+tend} {vdd-lp6*b6} {edge6+tend+100p}
+ {vdd} {edge7+tdac} {vdd} {edge7+tdac+100p} {vdd-lp7*b7} {edge7+tend} {vdd-lp7*b7}
+ {edge7+tend+100p} {vdd} {edge8+tdac} {vdd} {edge8+tdac+100p} {vdd-lp8*b8} {edge8+tend}
+ {vdd-lp8*b8} {edge8+tend+100p} {vdd} {edge9+tdac} {vdd} {edge9+tdac+100p} {vdd-lp9*b9}
+ {edge9+tend} {vdd-lp9*b9} {edge9+tend+100p} {vdd})
RDPNB dpnbs dpnb 200
VDMB dmbs 0 pwl(0 0 {edge1+tdac} 0 {edge1+tdac+100p} {lm1*b1} {edge1+tend} {lm1*b1}
+ {edge1+tend+100p} 0 {edge2+tdac} 0 {edge2+tdac+100p} {lm2*b2} {edge2+tend} {lm2*b2}
+ {edge2+tend+100p} 0 {edge3+tdac} 0 {edge3+tdac+100p} {lm3*b3} {edge3+tend} {lm3*b3}
+ {edge3+tend+100p} 0 {edge4+tdac} 0 {edge4+tdac+100p} {lm4*b4} {edge4+tend} {lm4*b4}
+ {edge4+tend+100p} 0 {edge5+tdac} 0 {edge5+tdac+100p} {lm5*b5} {edge5+tend} {lm5*b5}
+ {edge5+tend+100p} 0 {edge6+tdac} 0 {edge6+tdac+100p} {lm6*b6} {edge6+tend} {lm6*b6}
+ {edge6+tend+100p} 0 {edge7+tdac} 0 {edge7+tdac+100p} {lm7*b7} {edge7+tend} {lm7*b7}
+ {edge7+tend+100p} 0 {edge8+tdac} 0 {edge8+tdac+100p} {lm8*b8} {edge8+tend} {lm8*b8}
+ {edge8+tend+100p} 0 {edge9+tdac} 0 {edge9+tdac+100p} {lm9*b9} {edge9+tend} {lm9*b9}
+ {edge9+tend+100p} 0)
RDMB dmbs dmb 200
VDMNB dmnbs 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lm1*b1} {edge1+tend}
+ {vdd-lm1*b1} {edge1+tend+100p} {vdd} {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lm2*b2}
+ {edge2+tend} {vdd-lm2*b2} {edge2+tend+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p}
+ {vdd-lm3*b3} {edge3+tend} {vdd-lm3*b3} {edge3+tend+100p} {vdd} {edge4+tdac} {vdd}
+ {edge4+tdac+100p} {vdd-lm4*b4} {edge4+tend} {vdd-lm4*b4} {edge4+tend+100p} {vdd} {edge5+tdac}
+ {vdd} {edge5+tdac+100p} {vdd-lm5*b5} {edge5+tend} {vdd-lm5*b5} {edge5+tend+100p} {vdd}
+ {edge6+tdac} {vdd} {edge6+tdac+100p} {vdd-lm6*b6} {edge6+tend} {vdd-lm6*b6} {edge6+tend+100p}
+ {vdd} {edge7+tdac} {vdd} {edge7+tdac+100p} {vdd-lm7*b7} {edge7+tend} {vdd-lm7*b7}
+ {edge7+tend+100p} {vdd} {edge8+tdac} {vdd} {edge8+tdac+100p} {vdd-lm8*b8} {edge8+tend}
+ {vdd-lm8*b8} {edge8+tend+100p} {vdd} {edge9+tdac} {vdd} {edge9+tdac+100p} {vdd-lm9*b9}
+ {edge9+tend} {vdd-lm9*b9} {edge9+tend+100p} {vdd})
RDMNB dmnbs dmnb 200
VDZNB dznbs 0 pwl(0 {vdd} {edge1+tdac} {vdd} {edge1+tdac+100p} {vdd-lz1*b1} {edge1+tend}
+ {vdd-lz1*b1} {edge1+tend+100p} {vdd} {edge2+tdac} {vdd} {edge2+tdac+100p} {vdd-lz2*b2}
+ {edge2+tend} {vdd-lz2*b2} {edge2+tend+100p} {vdd} {edge3+tdac} {vdd} {edge3+tdac+100p}
+ {vdd-lz3*b3} {edge3+tend} {vdd-lz3*b3} {edge3+tend+100p} {vdd} {edge4+tdac} {vdd}
+ {edge4+tdac+100p} {vdd-lz4*b4} {edge4+tend} {vdd-lz4*b4} {edge4+tend+100p} {vdd} {edge5+tdac}
+ {vdd} {edge5+tdac+100p} {vdd-lz5*b5} {edge5+tend} {vdd-lz5*b5} {edge5+tend+100p} {vdd}
+ {edge6+tdac} {vdd} {edge6+tdac+100p} {vdd-lz6*b6} {edge6+tend} {vdd-lz6*b6} {edge6+tend+100p}
+ {vdd} {edge7+tdac} {vdd} {edge7+tdac+100p} {vdd-lz7*b7} {edge7+tend} {vdd-lz7*b7}
+ {edge7+tend+100p} {vdd} {edge8+tdac} {vdd} {edge8+tdac+100p} {vdd-lz8*b8} {edge8+tend}
+ {vdd-lz8*b8} {edge8+tend+100p} {vdd} {edge9+tdac} {vdd} {edge9+tdac+100p} {vdd-lz9*b9}
+ {edge9+tend} {vdd-lz9*b9} {edge9+tend+100p} {vdd})
RDZNB dznbs dznb 200

* Boost: each level holds until the next slot's preset, which writes the next one, as in the
* switch driver. A step while OUT floats would move X before C3 transfers. DOWN from the ramp start
* puts the -1 level in place of the digit's, as it does in the switch driver's boost latch, and
* holds it until the next preset.
VBSTN bstnp 0 pwl(0 {lb1} {edge1+tbst} {lb1} {edge1+tbst+100p} {vdd-lb1} {edge2+tpre+0.2n} {vdd-lb1}
+ {edge2+tpre+0.3n} {lb2} {edge2+tbst} {lb2} {edge2+tbst+100p} {vdd-lb2} {edge3+tpre+0.2n} {vdd-lb2}
+ {edge3+tpre+0.3n} {lb3} {edge3+tbst} {lb3} {edge3+tbst+100p} {vdd-lb3} {edge4+tpre+0.2n} {vdd-lb3}
+ {edge4+tpre+0.3n} {lb4} {edge4+tbst} {lb4} {edge4+tbst+100p} {vdd-lb4} {edge5+tpre+0.2n} {vdd-lb4}
+ {edge5+tpre+0.3n} {lb5} {edge5+tbst} {lb5} {edge5+tbst+100p} {vdd-lb5} {edge6+tpre+0.2n} {vdd-lb5}
+ {edge6+tpre+0.3n} {lb6} {edge6+tbst} {lb6} {edge6+tbst+100p} {vdd-lb6} {edge7+tpre+0.2n} {vdd-lb6}
+ {edge7+tpre+0.3n} {lb7} {edge7+tbst} {lb7} {edge7+tbst+100p} {vdd-lb7} {edge8+tpre+0.2n} {vdd-lb7}
+ {edge8+tpre+0.3n} {lb8} {edge8+tbst} {lb8} {edge8+tbst+100p} {vdd-lb8} {edge9+tpre+0.2n} {vdd-lb8}
+ {edge9+tpre+0.3n} {lb9} {edge9+tbst} {lb9} {edge9+tbst+100p} {vdd-lb9})
BBSTN bstns 0 v=v(bstnp) + (v(vdds) - v(bstnp)) * v(down) / v(vdds)
RBSTN bstns bstn 200

VBST bstp 0 pwl(0 {vdd-lb1} {edge1+tbst} {vdd-lb1} {edge1+tbst+100p} {lb1} {edge2+tpre+0.2n} {lb1}
+ {edge2+tpre+0.3n} {vdd-lb2} {edge2+tbst} {vdd-lb2} {edge2+tbst+100p} {lb2} {edge3+tpre+0.2n} {lb2}
+ {edge3+tpre+0.3n} {vdd-lb3} {edge3+tbst} {vdd-lb3} {edge3+tbst+100p} {lb3} {edge4+tpre+0.2n} {lb3}
+ {edge4+tpre+0.3n} {vdd-lb4} {edge4+tbst} {vdd-lb4} {edge4+tbst+100p} {lb4} {edge5+tpre+0.2n} {lb4}
+ {edge5+tpre+0.3n} {vdd-lb5} {edge5+tbst} {vdd-lb5} {edge5+tbst+100p} {lb5} {edge6+tpre+0.2n} {lb5}
+ {edge6+tpre+0.3n} {vdd-lb6} {edge6+tbst} {vdd-lb6} {edge6+tbst+100p} {lb6} {edge7+tpre+0.2n} {lb6}
+ {edge7+tpre+0.3n} {vdd-lb7} {edge7+tbst} {vdd-lb7} {edge7+tbst+100p} {lb7} {edge8+tpre+0.2n} {lb7}
+ {edge8+tpre+0.3n} {vdd-lb8} {edge8+tbst} {vdd-lb8} {edge8+tbst+100p} {lb8} {edge9+tpre+0.2n} {lb8}
+ {edge9+tpre+0.3n} {vdd-lb9} {edge9+tbst} {vdd-lb9} {edge9+tbst+100p} {lb9})
BBST bsts 0 v=v(bstp) * (1 - v(down) / v(vdds))
RBST bsts bst 200

VIP sinp 0 pwl(0 {vcom+vin1/2} {s2} {vcom+vin1/2} {s2+100p} {vcom+vin2/2} {s3} {vcom+vin2/2}
+ {s3+100p} {vcom+vin3/2} {s4} {vcom+vin3/2} {s4+100p} {vcom+vin4/2} {s5} {vcom+vin4/2} {s5+100p}
+ {vcom+vin5/2} {s6} {vcom+vin5/2} {s6+100p} {vcom+vin6/2} {s7} {vcom+vin6/2} {s7+100p}
+ {vcom+vin7/2} {s8} {vcom+vin7/2} {s8+100p} {vcom+vin8/2} {s9} {vcom+vin8/2} {s9+100p}
+ {vcom+vin9/2})
RIP sinp inp 50

VIN sinn 0 pwl(0 {vcom-vin1/2} {s2} {vcom-vin1/2} {s2+100p} {vcom-vin2/2} {s3} {vcom-vin2/2}
+ {s3+100p} {vcom-vin3/2} {s4} {vcom-vin3/2} {s4+100p} {vcom-vin4/2} {s5} {vcom-vin4/2} {s5+100p}
+ {vcom-vin5/2} {s6} {vcom-vin5/2} {s6+100p} {vcom-vin6/2} {s7} {vcom-vin6/2} {s7+100p}
+ {vcom-vin7/2} {s8} {vcom-vin7/2} {s8+100p} {vcom-vin8/2} {s9} {vcom-vin8/2} {s9+100p}
+ {vcom-vin9/2})
RIN sinn inn 50

.control
set num_threads=1
* 2000 operating-point iterations: with the MDAC B controls the default 100 ran out (and 500 at
* fast), and ngspice then falls back on a transient operating point
option method=gear reltol=1e-4 rshunt=1e10 itl1=2000
save outp outn xp xn vrefp vrefn e1 e2 det start down xrst tra txa txb trb
+ xma.topp xma.topn xma.botp xma.botn xmb.topp xmb.topn xmb.botp xmb.botn
tran 20p $&tstop

let outd = v(outp) - v(outn)
let xd = v(xp) - v(xn)
let vrd = v(vrefp) - v(vrefn)
let digits = vector(9)
let digits[0] = d1
let digits[1] = d2
let digits[2] = d3
let digits[3] = d4
let digits[4] = d5
let digits[5] = d6
let digits[6] = d7
let digits[7] = d8
let digits[8] = d9
let kinds = vector(9)
let kinds[0] = b1
let kinds[1] = b2
let kinds[2] = b3
let kinds[3] = b4
let kinds[4] = b5
let kinds[5] = b6
let kinds[6] = b7
let kinds[7] = b8
let kinds[8] = b9

* Held level as in benches/adc_tb.sp: the charge at X over C + CF, each side with its own kit
* capacitors as drawn in this run, less the charge of the X parasitics. Each node is read once the
* gate of the last switch on it has fallen to the node itself on both sides. C1 and CF are read
* once the X reset is off (and C1's top-plate switch, were that on); for MDAC B, C3 once its
* top-plate switch is off and CF and X once C1's X link is off, which must come before the gate
* of C3's X link rises to X on either side. The X parasitics Cx come from the slot's own fine
* phase, where X, with C and CF on it, moves by CF/(C + CF + Cx) of OUT.
let c1p = @c.xma.xcp.c1[capacitance]
let c1n = @c.xma.xcn.c1[capacitance]
let c3p = @c.xmb.xcp.c1[capacitance]
let c3n = @c.xmb.xcn.c1[capacitance]
let cfp = @c.xmc.xcfp.c1[capacitance]
let cfn = @c.xmc.xcfn.c1[capacitance]
let vap = v(xma.botp) - v(xma.topp)
let van = v(xma.botn) - v(xma.topn)
let vbp = v(xmb.botp) - v(xmb.topp)
let vbn = v(xmb.botn) - v(xmb.topn)
let vfp = v(outp) - v(xp)
let vfn = v(outn) - v(xn)
let heldS = (c1p * vap + cfp * vfp) / (c1p + cfp) - (c1n * van + cfn * vfn) / (c1n + cfn)
let cfm = (cfp + cfn) / 2
let gxrp = v(xrst) - v(xp)
let gxrn = v(xrst) - v(xn)
let gxap = v(txa) - v(xp)
let gxan = v(txa) - v(xn)
let gxbp = v(txb) - v(xp)
let gxbn = v(txb) - v(xn)
let gtap = v(tra) - v(xma.topp)
let gtan = v(tra) - v(xma.topn)
let gtbp = v(trb) - v(xmb.topp)
let gtbn = v(trb) - v(xmb.topn)

let emax = -1e9
let emin = 1e9
let bmax = -1e9
let bmin = 1e9
let failed = 0

* per slot: the held level and X as the sampled node floats, OUT and X where the ramp stopped
let k = 0
while k < slots
  let te = k * tslot + tsmp
  let tstop_k = te + tend - 0.1n
  let tfrom = te + tbst
  let tnear = te - 1n
  let tlast = te + 2n
  let digit = digits[k]
  let kind = kinds[k]
  let vs = 1e3
  let xs = 1e3
  let vo = 1e3
  let xo = 1e3
  let vr = 1e3
  let e1on = -1e3
  let e2on = -1e3
  let e2stop = -1e3
  let tcap = -1
  let tlink = -1
  let tnext = -1
  let tfine = -1
  let tfineon = -1
  let xa = 1e3
  let xb = 1e3
  let oa = 1e3
  let ob = 1e3
  let cx = -1
  meas tran tfineon when v(e2)=$&vhalf rise=1 from=$&tfrom
  meas tran tfine when v(e2)=$&vhalf fall=1 from=$&tfrom
  * a fine phase that missed its crossing still shows Cx until OUT is read
  if tfine < tfrom | tfine > tstop_k
    let tfine = tstop_k
  end
  let ta = tfine - 2n
  let tb = tfine - 0.3n
  if tfineon > tfrom & tfineon < ta
    meas tran xa find xd at=$&ta
    meas tran xb find xd at=$&tb
    meas tran oa find outd at=$&ta
    meas tran ob find outd at=$&tb
    if abs(xb - xa) > 1e-3 & xa < 10 & xb < 10 & oa < 10 & ob < 10
      if kind = 0
        let cx = cfm * (ob - oa) / (xb - xa) - (c1p + c1n) / 2 - cfm
      else
        let cx = cfm * (ob - oa) / (xb - xa) - (c3p + c3n) / 2 - cfm
      end
    end
  end
  if kind = 0
    * TRA counts only if it is on at the edge; it stays off in the first-transfer slots' sampling
    let treset = -1
    let tresetp = -1
    let tresetn = -1
    let trabefore = 1e3
    meas tran tresetp when gxrp=0 fall=1 from=$&tnear
    meas tran tresetn when gxrn=0 fall=1 from=$&tnear
    if tresetp > tnear & tresetn > tnear
      let treset = tresetp
      if tresetn > treset
        let treset = tresetn
      end
    end
    meas tran trabefore find v(tra) at=$&tnear
    let tcap = treset
    if trabefore > vtopen & trabefore < 10
      let tcap = -1
      let tcapp = -1
      let tcapn = -1
      meas tran tcapp when gtap=0 fall=1 from=$&tnear
      meas tran tcapn when gtan=0 fall=1 from=$&tnear
      if tcapp > tnear & tcapn > tnear
        let tcap = treset
        if tcapp > tcap
          let tcap = tcapp
        end
        if tcapn > tcap
          let tcap = tcapn
        end
      end
    end
    if treset > tnear & tcap > tnear & tcap < tlast & cx > 0 & trabefore < 10
      meas tran vs find heldS at=$&tcap
      meas tran xs find xd at=$&tcap
      if vs < 10 & xs < 10
        let vs = vs - cx * xs / ((c1p + c1n) / 2 + cfm)
        let dcap = (tcap - te) * 1e9
        echo "slot $&k: read $&dcap ns from the edge"
      end
    end
  else
    let tprev = te - tsmp - 2n
    let vcp = 1e3
    let vcn = 1e3
    let vxp = 1e3
    let vxn = 1e3
    let tcapp = -1
    let tcapn = -1
    let tlinkp = -1
    let tlinkn = -1
    let tnextp = -1
    let tnextn = -1
    meas tran tcapp when gtbp=0 fall=1 from=$&tprev
    meas tran tcapn when gtbn=0 fall=1 from=$&tprev
    meas tran tlinkp when gxap=0 fall=1 from=$&tnear
    meas tran tlinkn when gxan=0 fall=1 from=$&tnear
    meas tran tnextp when gxbp=0 rise=1 from=$&tnear
    meas tran tnextn when gxbn=0 rise=1 from=$&tnear
    if tcapp > tprev & tcapn > tprev
      let tcap = tcapp
      if tcapn > tcap
        let tcap = tcapn
      end
    end
    if tlinkp > tnear & tlinkn > tnear
      let tlink = tlinkp
      if tlinkn > tlink
        let tlink = tlinkn
      end
    end
    if tnextp > tnear & tnextn > tnear
      let tnext = tnextp
      if tnextn < tnext
        let tnext = tnextn
      end
    end
    if tcap > tprev & tcap < tlast & tlink > tnear & tnext > tlink & tnext < tlast & cx > 0
      meas tran vcp find vbp at=$&tcap
      meas tran vcn find vbn at=$&tcap
      meas tran vxp find vfp at=$&tlink
      meas tran vxn find vfn at=$&tlink
      meas tran xs find xd at=$&tlink
      if vcp < 10 & vcn < 10 & vxp < 10 & vxn < 10 & xs < 10
        let vs = (c3p * vcp + cfp * vxp) / (c3p + cfp) - (c3n * vcn + cfn * vxn) / (c3n + cfn)
        let vs = vs - cx * xs / ((c3p + c3n) / 2 + cfm)
        let dcap = (tcap - te) * 1e9
        let dlink = (tlink - te) * 1e9
        let dnext = (tnext - te) * 1e9
        echo "slot $&k: C3 read $&dcap ns, X $&dlink ns, C3's X link $&dnext ns from the edge"
      end
    end
  end
  let tramp = -1
  let stepped = -1
  meas tran tramp when v(start)=$&vhalf rise=1 from=$&tfrom
  meas tran stepped max v(down) from=$&tfrom to=$&tstop_k
  if tramp > tfrom & tramp < tstop_k & stepped > -0.5
    let start_ns = 1e9 * (tramp - te - tbst)
    if stepped > vhalf
      echo "slot $&k ramp start $&start_ns ns after the boost, boost stepped down"
    else
      echo "slot $&k ramp start $&start_ns ns after the boost"
    end
  else
    echo "core: no ramp start in slot $&k"
    let failed = 1
  end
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
    * charge at X with C = CF: X back at its sampled level puts OUT at 2 v - D VREF
    let ideal = 2 * vs - digit * vr
    let err = 1000 * (vo - ideal)
    let xerr = 1000 * (xo - xs)
    let coarse_ns = 1e9 * e1on / (2 * vhalf)
    let fine_ns = 1e9 * e2on / (2 * vhalf)
    if kind = 0
      echo "slot $&k mdac A digit $&digit ideal $&ideal V error $&err mV, X off by $&xerr mV, E1 $&coarse_ns ns, E2 $&fine_ns ns, Cx $&cx F, held $&vs V, reference $&vr V"
    else
      echo "slot $&k mdac B digit $&digit ideal $&ideal V error $&err mV, X off by $&xerr mV, E1 $&coarse_ns ns, E2 $&fine_ns ns, Cx $&cx F, held $&vs V, reference $&vr V"
    end
    * a fine phase still on here has missed its crossing, and its error counts as it stands
    if e2stop > vhalf
      echo "slot $&k: the fine phase was still on when OUT was read"
    end
    * the first transfers and MDAC B's later ones carry different constants, as in the converter
    if kind = 0
      if err > emax
        let emax = err
      end
      if err < emin
        let emin = err
      end
    else
      if err > bmax
        let bmax = err
      end
      if err < bmin
        let bmin = err
      end
    end
  end
  let k = k + 1
end

if failed = 0
  let offset = (emax + emin) / 2
  let deviation = (emax - emin) / 2
  echo "offset_mv = $&offset"
  if bmax > -1e8
    let offset_b = (bmax + bmin) / 2
    echo "offset_b_mv = $&offset_b"
    if (bmax - bmin) / 2 > deviation
      let deviation = (bmax - bmin) / 2
    end
  end
  echo "max_deviation_mv = $&deviation"
end
.endc
.end
