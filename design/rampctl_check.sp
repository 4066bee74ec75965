* rampctl sequence and delay check, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.include ../cells/rampctl.spice

VDD vdd 0 1.2
VSS vss 0 0

* DET from a detector-sized inverter, START with 50 ps edges
VDIN din 0 pwl(0 1.2 5n 1.2 5.05n 0 10n 0 10.05n 1.2 13n 1.2 13.05n 0 15n 0 15.05n 1.2
+ 20n 1.2 20.05n 0 26n 0 26.05n 1.2 37n 1.2 37.05n 0 41n 0 41.05n 1.2)
XMDP det din vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMDN det din vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
VSTART start 0 pwl(0 0 2n 0 2.05n 1.2 18n 1.2 18.05n 0 22n 0 22.05n 1.2 30n 1.2 30.05n 0
+ 32n 0 32.05n 1.2 34n 1.2 34.05n 0 36n 0 36.05n 1.2 39n 1.2 39.05n 0)

XCTL det start e1 e2 vdd vss rampctl
CE1 e1 0 10f
CE2 e2 0 10f

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(det) v(start) v(e1) v(e2) i(VDD)
tran 1p 44n

* first crossing, fine crossing, START edges
meas tran e1_on trig v(start) val=0.6 rise=1 targ v(e1) val=0.6 rise=1
meas tran e1_off trig v(det) val=0.6 rise=1 targ v(e1) val=0.6 fall=1
meas tran e2_on trig v(det) val=0.6 rise=1 targ v(e2) val=0.6 rise=1
meas tran e2_off trig v(det) val=0.6 fall=1 targ v(e2) val=0.6 fall=1
meas tran e2_on_late trig v(start) val=0.6 rise=2 targ v(e2) val=0.6 rise=2
meas tran e2_off_late trig v(det) val=0.6 fall=3 targ v(e2) val=0.6 fall=2
meas tran e2_clear trig v(start) val=0.6 fall=4 targ v(e2) val=0.6 fall=3

* states: E1 E2 expected
meas tran s1_e1 find v(e1) at=4n
meas tran s1_e2 find v(e2) at=4n
meas tran s2_e1 find v(e1) at=8n
meas tran s2_e2 find v(e2) at=8n
meas tran s3_e2 find v(e2) at=14n
meas tran s4_e2 find v(e2) at=17n
meas tran s5_e1 find v(e1) at=21n
meas tran s5_e2 find v(e2) at=21n
meas tran s6_e1max max v(e1) from=21.9n to=26n
meas tran s6_e2 find v(e2) at=25n
meas tran s7_e1 find v(e1) at=33.5n
meas tran s8_e1 find v(e1) at=35n
meas tran s9_e2 find v(e2) at=38.5n
meas tran s10_e2 find v(e2) at=40n
meas tran s10_e1 find v(e1) at=40n
meas tran idle avg i(VDD) from=42n to=44n
.endc
.end
