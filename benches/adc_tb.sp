* adc_tb: whole converter, one DC input, references, input and clock through real source impedances

.param vin=0 tclk=40n trelease=10n tstate=19.5n tstop=445n tres=99n tphase=60n tcode=442n tpow0=20n tpow1=420n whole=1 readout=1
.csparam tstop={tstop} tres={tres} tphase={tphase} tcode={tcode} tpow0={tpow0} tpow1={tpow1} vhalf={vdd/2} whole={whole}
.csparam tstate={tstate}
.csparam readout={readout}
.csparam tclk={tclk} vtopen={vcom - vref/2 + 0.1}

* supply and references, the references as a buffered off-chip source through 10 ohm
VDDS vdds 0 {vdd}
RDDS vdds vdd 0.5
VRP refp 0 {vcom + vref/2}
RRP refp vrefp 10
VRN refn 0 {vcom - vref/2}
RRN refn vrefn 10
VCM cm 0 {vcom}
RCM cm vcm 10

* differential input through 50 ohm a pin
VIP sip 0 {vcom + vin/2}
RIP sip inp 50
VIN sin 0 {vcom - vin/2}
RIN sin inn 50

* clock with 100 ps edges from 50 ohm, first rising edge at tclk/2, which starts S; reset low
* from power-up and released with a 100 ps edge while the clock still rests
VCK sck 0 pulse(0 {vdd} {tclk/2 - 50p} 100p 100p {tclk/2 - 100p} {tclk})
RCK sck clk 50
VRS srs 0 pwl(0 0 {trelease} 0 {trelease + 100p} {vdd})
RRS srs rst_n 50

XADC inp inn vrefp vrefn vcm clk rst_n c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid vdd 0 adc

* digital outputs loaded as a register bank would load them
CL9 c9 0 5f
CL8 c8 0 5f
CL7 c7 0 5f
CL6 c6 0 5f
CL5 c5 0 5f
CL4 c4 0 5f
CL3 c3 0 5f
CL2 c2 0 5f
CL1 c1 0 5f
CL0 c0 0 5f
CLV valid 0 5f

.control
set num_threads=1
* abstol 10 pA: at 1 pA the operating point of one dc point at fast (-0.31 V) did not converge,
* and 10 pA moves no residue by more than 0.01 mV and no code (doc/notes/run-speed.md)
option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e10
save c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid i(VDDS) i(VRP) i(VRN) i(VCM)
+ xadc.outp xadc.outn xadc.xp xadc.xn xadc.fh xadc.fl xadc.e1 xadc.e2 xadc.det xadc.start
+ xadc.tra xadc.trb xadc.xmda.topp xadc.xmda.topn xadc.xmda.botp xadc.xmda.botn
+ xadc.xmdb.topp xadc.xmdb.topn xadc.xmdb.botp xadc.xmdb.botn vrefp vrefn xadc.xrst xadc.txa xadc.txb
+ xadc.xdrv.oddq xadc.xdrv.oddqn xadc.xdrv.evenq xadc.xdrv.evenqn xadc.xdrv.fhn xadc.xdrv.m
+ xadc.bst xadc.bstn xadc.po xadc.ps xadc.cka xadc.ckb xadc.hia xadc.loa xadc.hib xadc.lob
* the internal step is capped at 100 ps: against 20 ps it moves no residue by more than 0.05 mV
* and no code, at tt and slow, and runs 1.5 to 1.7 times faster (doc/notes/run-speed.md)
tran 100p $&tstop 0 100p

* Start state just before the first rising edge: every latch of the switch driver, the phase
* levels, both sub-ADC clocks and the sub-ADC outputs, which the runner requires at a rail. A
* failed meas keeps its old value, so each starts from mid-rail, which the runner rejects.
foreach node oddq oddqn evenq evenqn fhn m
  let vstate = vhalf
  meas tran vstate find v(xadc.xdrv.$node) at=$&tstate
  echo "result start_$node $&vstate"
end
foreach node fh fl bst bstn po ps cka ckb hia loa hib lob
  let vstate = vhalf
  meas tran vstate find v(xadc.$node) at=$&tstate
  echo "result start_$node $&vstate"
end
* results as 'result NAME VALUE' lines for the runner; code and power only when the run holds a
* whole conversion and goes on to read them (readout=0 ends the run after T9's transfer reading)
if whole > 0
 if readout > 0
  let k = 9
  foreach node c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
    meas tran vbit find v($node) at=$&tcode
    echo "result bit$&k $&vbit"
    let k = k - 1
  end
  meas tran vvalid find v(valid) at=$&tcode
  echo "result valid $&vvalid"
  meas tran ivdd avg i(VDDS) from=$&tpow0 to=$&tpow1
  meas tran ivrefp avg i(VRP) from=$&tpow0 to=$&tpow1
  meas tran ivrefn avg i(VRN) from=$&tpow0 to=$&tpow1
  meas tran ivcom avg i(VCM) from=$&tpow0 to=$&tpow1
  echo "result i_vdd $&ivdd"
  echo "result i_vrefp $&ivrefp"
  echo "result i_vrefn $&ivrefn"
  echo "result i_vcom $&ivcom"
 end

  * Every transfer T1..T9: the level held by the capacitors that carry it into the transfer, the
  * digit frozen in that phase, OUT at the end of the phase, and the reference at the converter's
  * pins, which sits below the bench's by the ladder's drop.
  *
  * Held level. Once X floats, its charge Q = -(C vC + CF vF) + Cx vX is kept until the transfer
  * ends (vC and vF across the transferring capacitor C and CF, bottom or OUT minus top, vX the
  * X level, Cx the comparator input, wires and off switches at X). With the plate at the DAC level
  * and X back at vX' at the end, CF (OUT' - vX') = C vC + CF vF - Cx vX - C VDAC + (C + Cx) vX', so
  * OUT' = (1 + C/CF) h - (C/CF) VDAC + (1 + (C + Cx)/CF) vX', with the held level
  * h = (C vC + CF vF - Cx vX) / (C + CF), the charge at X over C + CF. The last term is the same
  * in every transfer of a kind, because X ends where the comparator trips. Each side is taken with
  * its own capacitors as drawn in this run, and Cx from the transfer's own fine phase, in which X
  * moves by CF/(C + CF + Cx) of OUT. Each node is read once it is isolated and its charge no longer
  * changes, which is when the gate of the last switch on it has fallen to the node itself (VGS at
  * 0 on both sides, so the channel charge has gone). After S, C1 and CF share X and are read once
  * the X reset is off (and TRA, were it on in S). After a transfer, the sampling capacitor is read
  * once its top-plate switch is off, and CF and X once the old X link is off, which must come
  * before the new link's gate rises to X on either side.
  let c1p = @c.xadc.xmda.xcp.c1[capacitance]
  let c1n = @c.xadc.xmda.xcn.c1[capacitance]
  let c3p = @c.xadc.xmdb.xcp.c1[capacitance]
  let c3n = @c.xadc.xmdb.xcn.c1[capacitance]
  let cfp = @c.xadc.xcore.xcfp.c1[capacitance]
  let cfn = @c.xadc.xcore.xcfn.c1[capacitance]
  let vap = v(xadc.xmda.botp) - v(xadc.xmda.topp)
  let van = v(xadc.xmda.botn) - v(xadc.xmda.topn)
  let vbp = v(xadc.xmdb.botp) - v(xadc.xmdb.topp)
  let vbn = v(xadc.xmdb.botn) - v(xadc.xmdb.topn)
  let vfp = v(xadc.outp) - v(xadc.xp)
  let vfn = v(xadc.outn) - v(xadc.xn)
  let heldS = (c1p * vap + cfp * vfp) / (c1p + cfp) - (c1n * van + cfn * vfn) / (c1n + cfn)
  let cfm = (cfp + cfn) / 2
  let xdiff = v(xadc.xp) - v(xadc.xn)
  let outdiff = v(xadc.outp) - v(xadc.outn)
  let refdiff = v(vrefp) - v(vrefn)
  let gxrp = v(xadc.xrst) - v(xadc.xp)
  let gxrn = v(xadc.xrst) - v(xadc.xn)
  let gxap = v(xadc.txa) - v(xadc.xp)
  let gxan = v(xadc.txa) - v(xadc.xn)
  let gxbp = v(xadc.txb) - v(xadc.xp)
  let gxbn = v(xadc.txb) - v(xadc.xn)
  let gtap = v(xadc.tra) - v(xadc.xmda.topp)
  let gtan = v(xadc.tra) - v(xadc.xmda.topn)
  let gtbp = v(xadc.trb) - v(xadc.xmdb.topp)
  let gtbn = v(xadc.trb) - v(xadc.xmdb.topn)
  let k = 1
  while k le 9
    let edge = tphase + (k - 1) * tclk
    let tfrom = edge - 100p
    let tlast = edge + 2n
    let late = edge + tclk - 300p
    let good = 0
    let tcap = -1
    let tlink = -1
    let tnext = -1
    let vheld = 1e3
    let cm = (c1p + c1n) / 2
    if k % 2 eq 0
      let cm = (c3p + c3n) / 2
    end
    let tfineon = -1
    let tfine = -1
    let xa = 1e3
    let xb = 1e3
    let oa = 1e3
    let ob = 1e3
    let xs = 1e3
    let cx = -1
    meas tran tfineon when v(xadc.e2)=$&vhalf rise=1 from=$&edge
    meas tran tfine when v(xadc.e2)=$&vhalf fall=1 from=$&edge
    * a fine phase that missed its crossing still shows Cx until OUT is read
    if tfine < edge | tfine > late
      let tfine = late
    end
    let ta = tfine - 2n
    let tb = tfine - 0.3n
    if tfineon > edge & tfineon < ta
      meas tran xa find xdiff at=$&ta
      meas tran xb find xdiff at=$&tb
      meas tran oa find outdiff at=$&ta
      meas tran ob find outdiff at=$&tb
      if abs(xb - xa) > 1e-3 & xa < 10 & xb < 10 & oa < 10 & ob < 10
        let cx = cfm * (ob - oa) / (xb - xa) - cm - cfm
      end
    end
    if k = 1
      * TRA counts only when it clamps X in S
      let treset = -1
      let tresetp = -1
      let tresetn = -1
      let trabefore = 1e3
      meas tran tresetp when gxrp=0 fall=1 from=$&tfrom
      meas tran tresetn when gxrn=0 fall=1 from=$&tfrom
      if tresetp > tfrom & tresetn > tfrom
        let treset = tresetp
        if tresetn > treset
          let treset = tresetn
        end
      end
      meas tran trabefore find v(xadc.tra) at=$&tfrom
      let tcap = treset
      if trabefore > vtopen & trabefore < 10
        let tcap = -1
        let tcapp = -1
        let tcapn = -1
        meas tran tcapp when gtap=0 fall=1 from=$&tfrom
        meas tran tcapn when gtan=0 fall=1 from=$&tfrom
        if tcapp > tfrom & tcapn > tfrom
          let tcap = treset
          if tcapp > tcap
            let tcap = tcapp
          end
          if tcapn > tcap
            let tcap = tcapn
          end
        end
      end
      if treset > tfrom & tcap > tfrom & tcap < tlast & cx > 0 & trabefore < 10
        meas tran vheld find heldS at=$&tcap
        meas tran xs find xdiff at=$&tcap
        if vheld < 10 & xs < 10
          let vheld = vheld - cx * xs / (cm + cfm)
          let good = 1
        end
      end
    else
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
      if k % 2 eq 1
        meas tran tcapp when gtap=0 fall=1 from=$&tfrom
        meas tran tcapn when gtan=0 fall=1 from=$&tfrom
        meas tran tlinkp when gxbp=0 fall=1 from=$&tfrom
        meas tran tlinkn when gxbn=0 fall=1 from=$&tfrom
        meas tran tnextp when gxap=0 rise=1 from=$&tfrom
        meas tran tnextn when gxan=0 rise=1 from=$&tfrom
      else
        meas tran tcapp when gtbp=0 fall=1 from=$&tfrom
        meas tran tcapn when gtbn=0 fall=1 from=$&tfrom
        meas tran tlinkp when gxap=0 fall=1 from=$&tfrom
        meas tran tlinkn when gxan=0 fall=1 from=$&tfrom
        meas tran tnextp when gxbp=0 rise=1 from=$&tfrom
        meas tran tnextn when gxbn=0 rise=1 from=$&tfrom
      end
      * each switch counts as open once both its sides are, and the new link as closing once
      * either side starts to
      if tcapp > tfrom & tcapn > tfrom
        let tcap = tcapp
        if tcapn > tcap
          let tcap = tcapn
        end
      end
      if tlinkp > tfrom & tlinkn > tfrom
        let tlink = tlinkp
        if tlinkn > tlink
          let tlink = tlinkn
        end
      end
      if tnextp > tfrom & tnextn > tfrom
        let tnext = tnextp
        if tnextn < tnext
          let tnext = tnextn
        end
      end
      * the old X link must be off before the new one starts to close, or CF has no level of its own
      if tcap > tfrom & tcap < tlast & tlink > tfrom & tnext > tlink & tnext < tlast & cx > 0
        if k % 2 eq 1
          meas tran vcp find vap at=$&tcap
          meas tran vcn find van at=$&tcap
          let cp = c1p
          let cn = c1n
        else
          meas tran vcp find vbp at=$&tcap
          meas tran vcn find vbn at=$&tcap
          let cp = c3p
          let cn = c3n
        end
        meas tran vxp find vfp at=$&tlink
        meas tran vxn find vfn at=$&tlink
        meas tran xs find xdiff at=$&tlink
        if vcp < 10 & vcn < 10 & vxp < 10 & vxn < 10 & xs < 10
          let vheld = (cp * vcp + cfp * vxp) / (cp + cfp) - (cn * vcn + cfn * vxn) / (cn + cfn)
          let vheld = vheld - cx * xs / (cm + cfm)
          let good = 1
        end
      end
    end
    if good = 1
      let dcap = (tcap - edge) * 1e9
      if k = 1
        echo "read instant of T1: $&dcap ns from the edge"
      else
        let dlink = (tlink - edge) * 1e9
        let dnext = (tnext - edge) * 1e9
        echo "read instants of T$&k: capacitor $&dcap ns, X $&dlink ns, next X link $&dnext ns from the edge"
      end
    end
    let vend = 1e3
    let vfhk = 1e3
    let vflk = 1e3
    let vrefk = 1e3
    meas tran vend find outdiff at=$&late
    meas tran vfhk find v(xadc.fh) at=$&late
    meas tran vflk find v(xadc.fl) at=$&late
    meas tran vrefk find refdiff at=$&late
    * a failed measure keeps its old value, so each starts from 1e3 and is reported only if it moved;
    * a missing result fails the runner
    if good = 1 & vheld < 10
      echo "result held$&k $&vheld"
      echo "result cx$&k $&cx"
    else
      echo "held level of T$&k not measured"
    end
    if vend < 10 & vfhk < 10 & vflk < 10 & vrefk < 10
      echo "result vout$&k $&vend"
      echo "result vref$&k $&vrefk"
      echo "result fh$&k $&vfhk"
      echo "result fl$&k $&vflk"
    end
    let k = k + 1
  end
end
let outd = v(xadc.outp) - v(xadc.outn)
let xd = v(xadc.xp) - v(xadc.xn)
meas tran te2 when v(xadc.e2)=$&vhalf fall=1 from=$&tphase
echo "result e2_end $&te2"
meas tran xpmin min v(xadc.xp) from=$&tphase to=$&tres
meas tran xnmin min v(xadc.xn) from=$&tphase to=$&tres
echo "result xp_min $&xpmin"
echo "result xn_min $&xnmin"
wrdata waves.txt outd xd v(xadc.e1) v(xadc.e2) v(xadc.det) v(xadc.start) v(xadc.fh) v(xadc.fl)
.endc
.end
