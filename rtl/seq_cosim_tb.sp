seq_cosim_tb: cyclic_seq through d_cosim, four conversions from fixed digit levels, self-checking

.param vdd=1.2
.include $ROOT/rtl/seq.spice

* 25 MHz clock, rising edges at 20 ns + k 40 ns
vclk clk 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vrst rst_n 0 pwl(0 0 130n 0 130.1n {vdd})

* Frozen digits change 2 ns into T1 of each conversion:
* all 0 (512), all +1 (1023), all -1 (0), then +1 and 0 alternating (853)
vfh fh 0 pwl(0 0 582n 0 582.1n {vdd} 982n {vdd} 982.1n 0 1382n 0 1382.1n {vdd}
+ 1422n {vdd} 1422.1n 0 1462n 0 1462.1n {vdd} 1502n {vdd} 1502.1n 0 1542n 0 1542.1n {vdd}
+ 1582n {vdd} 1582.1n 0 1622n 0 1622.1n {vdd} 1662n {vdd} 1662.1n 0 1702n 0 1702.1n {vdd}
+ 1742n {vdd} 1742.1n 0 1782n 0)
vfl fl 0 pwl(0 {vdd} 982n {vdd} 982.1n 0 1382n 0 1382.1n {vdd})

xseq clk rst_n fh fl po ps c9 c8 c7 c6 c5 c4 c3 c2 c1 c0 valid seq

.control
set num_threads=1
save clk ps po valid c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
tran 100p 1900n

* first S after reset, then the first odd phase
let failures = 0
let ps_fall = -1
let po_rise = -1
meas tran ps_fall when v(ps)=0.6 fall=1
meas tran po_rise when v(po)=0.6 rise=1
let ps_fall_ns = ps_fall * 1e9
let po_rise_ns = po_rise * 1e9
echo "ps_fall_ns = $&ps_fall_ns"
echo "po_rise_ns = $&po_rise_ns"
if abs(po_rise - ps_fall) > 1n
  echo "seq_cosim_tb: PO does not rise where PS falls"
  let failures = failures + 1
end

* codes of the four conversions, each VALID one period high
compose expected values 512 1023 0 853
let n = 1
while n le 4
  let valid_rise = -1
  let valid_fall = -1
  meas tran valid_rise when v(valid)=0.6 rise=$&n
  meas tran valid_fall when v(valid)=0.6 fall=$&n
  if valid_rise < 0 | valid_fall < 0
    echo "seq_cosim_tb: VALID pulse $&n missing"
    let failures = failures + 1
  else
    let at = valid_rise + 20n
    let code = 0
    let weight = 512
    foreach bit c9 c8 c7 c6 c5 c4 c3 c2 c1 c0
      meas tran level find v($bit) at=$&at
      let code = code + weight * (level gt 0.6)
      let weight = weight / 2
    end
    let want = expected[n - 1]
    let width_ns = (valid_fall - valid_rise) * 1e9
    echo "conversion $&n code = $&code expected = $&want valid_ns = $&width_ns"
    if code ne want
      let failures = failures + 1
    end
    if abs(width_ns - 40) > 1
      let failures = failures + 1
    end
  end
  let n = n + 1
end
echo "failures = $&failures"
.endc

.end
