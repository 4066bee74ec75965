* sadc decision time and supply charge at 2 mV overdrive on each threshold
.include corner.inc
.include ../cells/ladder.spice
.include ../cells/sadc.spice

.param vd=0.127
VDD vdd 0 {vdd}
VRP vrefp 0 {vcom + vref/2}
VRN vrefn 0 {vcom - vref/2}
XLAD vrefp vrefn thp thn 0 ladder
VOP outp 0 {vcom + vd/2}
VON outn 0 {vcom - vd/2}
VCK ck 0 pulse(0 {vdd} 5n 100p 100p 14.9n 30n)
XDUT outp outn thp thn ck hi lo vdd 0 sadc
CHI hi 0 10f
CLO lo 0 10f

.control
set num_threads=1
option method=gear reltol=1e-4
save hi lo ck i(VDD)
foreach v 0.127 0.123 -0.123 -0.127
  alterparam vd=$v
  reset
  tran 20p 65n
  meas tran hi_end find v(hi) at=19n
  meas tran lo_end find v(lo) at=19n
  meas tran hi_rst find v(hi) at=34n
  meas tran lo_rst find v(lo) at=34n
  meas tran t_hi trig v(ck) val=0.6 rise=2 targ v(hi) val=0.6 rise=2
  meas tran t_lo trig v(ck) val=0.6 rise=2 targ v(lo) val=0.6 fall=2
  meas tran q integ i(VDD) from=35n to=65n
  echo "vd=$v hi=$&hi_end lo=$&lo_end reset hi=$&hi_rst lo=$&lo_rst"
end
.endc
.end
