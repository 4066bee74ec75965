* sadc: latch offsets from a slow differential ramp across each threshold

.param period=30n first=10n step=1m
.param lo_start={-vref/4 - 32m} hi_start={vref/4 - 32m}

* references and threshold ladder
VDD vdd 0 {vdd}
VRP refp 0 {vcom + vref/2}
RRP refp vrefp 10
VRN refn 0 {vcom - vref/2}
RRN refn vrefn 10
XLAD vrefp vrefn thp thn 0 ladder

* clock, first rising edge at 10 ns, then every 30 ns
VCK cks 0 pulse(0 {vdd} {first} 100p 100p {period/2 - 100p} {period})
RCK cks ck 50

* differential ramp, 1 mV per period, 64 periods about -VREF/4, then 64 about +VREF/4
.param t1={first + 63.5*period} t2={t1 + 1n} t3={first + 127*period + 20n}
.param v0={lo_start - step*first/period} v1={lo_start + step*(t1 - first)/period}
.param v2={hi_start - step*(first + 64*period - t2)/period} v3={hi_start + step*(t3 - first - 64*period)/period}
VOP ops 0 pwl(0 {vcom + v0/2} {t1} {vcom + v1/2} {t2} {vcom + v2/2} {t3} {vcom + v3/2})
ROP ops outp 50
VON ons 0 pwl(0 {vcom - v0/2} {t1} {vcom - v1/2} {t2} {vcom - v2/2} {t3} {vcom - v3/2})
RON ons outn 50

* timing and threshold constants for the measurement
VPER nper 0 {period}
VFIRST nfirst 0 {first + 50p}
VSTEP nstep 0 {step}
VTH nth 0 {vref/4}

XDUT outp outn thp thn ck hi lo vdd 0 sadc
CHI hi 0 10f
CLO lo 0 10f

.tran 1n {t3}

.control
set num_threads=1
option method=gear reltol=1e-4
save outp outn hi lo vdd nper nfirst nstep nth
run

let tperiod = v(nper)[0]
let tfirst = v(nfirst)[0]
let halfstep = 0.5 * v(nstep)[0]
let threshold = v(nth)[0]
let vmid = 0.5 * v(vdd)[0]
let t_hi = -1
let t_lo = -1
meas tran t_hi when v(hi)=vmid rise=1
meas tran t_lo when v(lo)=vmid fall=last

if t_hi > 0 & t_lo > 0
  * edge that produced the first 1 on HI, and the edge after the last 0 on LO
  let edge_hi = tfirst + floor((t_hi - tfirst) / tperiod) * tperiod
  let edge_lo = tfirst + (floor((t_lo - tfirst) / tperiod) + 1) * tperiod
  let vdiff = v(outp) - v(outn)
  meas tran vd_hi find vdiff at=$&edge_hi
  meas tran vd_lo find vdiff at=$&edge_lo
  let offset = 1000 * (vd_hi - halfstep - threshold)
  let lo_offset = 1000 * (vd_lo - halfstep + threshold)
  echo "offset_mv = $&offset"
  echo "lo_offset_mv = $&lo_offset"
else
  echo "sadc: a latch never switched in its ramp"
end
.endc
.end
