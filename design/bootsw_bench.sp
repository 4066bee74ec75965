* bootsw_bench: bootstrapped switch alone, A through 50 ohm, B loaded by the OUT node, ENB from an inverter-like edge
.include corner.inc
.include bootsw.spice

.param va=0.85 vb=0.35 iprobe=0 ton=2n toff=12n tstop=16n

.csparam tstop={tstop} half={vdd/2} tprobe={toff - 1n}

VDDS vdds 0 {vdd}
RDDS vdds vdd 0.5

* terminal A through 50 ohm, B on 1 pF held at vb through 1 Mohm until the switch closes
VA sa 0 {va}
RA sa a 50
CB b 0 1p
RB b sb 1meg
VB sb 0 {vb}

* probe current out of B for the on-resistance, read 1 ns before the switch opens
IPR b 0 {iprobe}

* enable low from ton to toff, 100 ps edges through 200 ohm
VEN sen 0 pwl(0 {vdd} {ton} {vdd} {ton + 100p} 0 {toff} 0 {toff + 100p} {vdd})
REN sen enb 200
CEN enb 0 5f

XSW a b enb vdd 0 bootsw

.control
set num_threads=1
option method=gear reltol=1e-4 abstol=1e-11
save all
tran 5p $&tstop 0 20p
write stress.raw
meas tran gmax max v(xsw.g)
meas tran ten when v(enb)=$&half fall=1
meas tran toffen when v(enb)=$&half rise=1
let g90 = 0.9 * gmax
meas tran tg90 when v(xsw.g)=$&g90 rise=1
let g10 = 0.1 * gmax
meas tran tg10 when v(xsw.g)=$&g10 fall=1
let rise = tg90 - ten
let fall = tg10 - toffen
echo "result gmax $&gmax"
let rise = rise * 1e9
echo "result rise_ns $&rise"
let fall = fall * 1e9
echo "result fall_ns $&fall"
meas tran amin min v(a) from=$&toffen to=$&tstop
echo "result a_min $&amin"
meas tran cbmin min v(xsw.cbot)
echo "result cbot_min $&cbmin"
meas tran vaon find v(a) at=$&tprobe
meas tran vbon find v(b) at=$&tprobe
echo "result va_on $&vaon"
echo "result vb_on $&vbon"

.endc
.end
