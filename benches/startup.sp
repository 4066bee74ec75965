* startup: bias reference from a 1 us supply ramp, every node at zero

VSUP sup 0 pwl(0 0 1u {vdd})
RSUP sup vdd 1
XBIAS vbp vbn vbpc vbnc vdd 0 bias

* mirror outputs into fixed loads
VSN vdd dn 0
XLN dn vbn 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XLP dp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VSP dp 0 0

* the fixed loads draw from vdd beside the block, so the block's own current is taken at the end
.control
set num_threads=1
option method=gear reltol=1e-4
save vdd vbn vbp vbpc vbnc i(VSN) i(VSP) i(VSUP)
tran 2n 5u uic

let in = i(VSN)
let ip = i(VSP)
meas tran in_end avg in from=4.8u to=5u
meas tran ip_end avg ip from=4.8u to=5u
meas tran isup_end avg i(VSUP) from=4.8u to=5u
let errn = abs(in / in_end - 1)
let errp = abs(ip / ip_end - 1)
let settle_n = 0
let settle_p = 0
meas tran settle_n when errn=0.02 cross=last
meas tran settle_p when errp=0.02 cross=last

if settle_n > 0 & settle_p > 0 & in_end > 0 & ip_end > 0
  let settle = 1e6 * settle_n
  if settle_p > settle_n
    let settle = 1e6 * settle_p
  end
  let ibias = -1e6 * isup_end - 1e6 * (in_end + ip_end)
  echo "settle_us = $&settle"
  echo "ibias_ua = $&ibias"
  let iload = 1e6 * in_end
  echo "iunit_n_ua = $&iload"
  let iload = 1e6 * ip_end
  echo "iunit_p_ua = $&iload"
else
  echo "startup: a measurement failed"
end
.endc
.end
