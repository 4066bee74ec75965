* startup: bias reference from a 1 us supply ramp, every node at zero, loaded by every cell it feeds

VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1

* references from a buffered source that follows the supply up, through 10 ohm
VRN refn 0 pwl(0 0 1u {vcom - vref/2})
RRN refn vrefn 10
VCM cm 0 pwl(0 0 1u {vcom})
RCM cm vcm 10

* the bias on its own supply branch, so its current is read apart from the loads
VSB vdd vddb 0
XBIAS vbp vbn vbpc vbnc vddb 0 bias

* The cells the bias feeds, connected as in cells/adc.spice and held as in reset: X reset to
* VREFN through the 2 um reset switch, OUT tracking the input through the input switches and
* loaded by its 1.06 pF, the ramp control cleared by a low START
XCMP xp xn e2 vbp vbn det vdd 0 cmp
XCTL det start e1 e2 vdd 0 rampctl
XRMP outp outn e1 e2 vbp vbn vbpc vbnc vdd 0 ramp
RXP xp vrefn 2k
RXN xn vrefn 2k
CXP xp 0 0.6p
CXN xn 0 0.6p
ROP outp vcm 300
RON outn vcm 300
COP outp 0 1.06p
CON outn 0 1.06p
RST start 0 1k

* unit mirrors that read the bias current, beside the cells' own
VSN vdd dn 0
XLN dn vbn 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP dp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VSP dp 0 0

.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vbn vbp vbpc vbnc i(VSN) i(VSP) i(VSB)
tran 2n 5u uic

let in = i(VSN)
let ip = i(VSP)
meas tran in_end avg in from=4.8u to=5u
meas tran ip_end avg ip from=4.8u to=5u
meas tran ib_end avg i(VSB) from=4.8u to=5u
meas tran vbpc_end avg v(vbpc) from=4.8u to=5u
meas tran vbnc_end avg v(vbnc) from=4.8u to=5u
let errn = abs(in / in_end - 1)
let errp = abs(ip / ip_end - 1)
let errpc = abs(v(vbpc) / vbpc_end - 1)
let errnc = abs(v(vbnc) / vbnc_end - 1)
let settle_n = 0
let settle_p = 0
let settle_pc = 0
let settle_nc = 0
meas tran settle_n when errn=0.02 cross=last
meas tran settle_p when errp=0.02 cross=last
meas tran settle_pc when errpc=0.02 cross=last
meas tran settle_nc when errnc=0.02 cross=last

if settle_n > 0 & settle_p > 0 & in_end > 0 & ip_end > 0 & settle_pc > 0 & settle_nc > 0
  let settle = 1e6 * settle_n
  if settle_p > settle_n
    let settle = 1e6 * settle_p
  end
  let ibias = 1e6 * ib_end
  echo "settle_us = $&settle"
  echo "ibias_ua = $&ibias"
  let iload = 1e6 * in_end
  echo "iunit_n_ua = $&iload"
  let iload = 1e6 * ip_end
  echo "iunit_p_ua = $&iload"
  * the cascode lines, for reference: the row reads the mirror currents
  let cascode = 1e6 * settle_pc
  echo "settle_vbpc_us = $&cascode"
  let cascode = 1e6 * settle_nc
  echo "settle_vbnc_us = $&cascode"
else
  echo "startup: a measurement failed"
end
.endc
.end
