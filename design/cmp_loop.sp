* comparator and ramp control closing an ideal coarse and fine ramp, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.temp 27
.include ../cells/cmp.spice
.include ../cells/rampctl.spice

VDD vdd 0 1.2
VSS vss 0 0

* bench bias, ideal 10 uA into unit devices
IBP vbp 0 10u
XMBP vbp vbp vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
IBN vdd vbn 10u
XMBN vbn vbn vss vss sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bench ramp: 70 mV/ns up in E1, 9 mV/ns down in E2, on 1 pF
CRAMP vd 0 1p
BRAMP 0 vd i=70u*v(e1)/1.2-9u*v(e2)/1.2
RLEAK vd 0 1g
VCM cm 0 0.35
EP xp cm vd 0 0.5
EN xn cm vd 0 -0.5
VSTART start 0 pwl(0 0 3n 0 3.05n 1.2)

XCMP xp xn e2 vbp vbn det vdd vss cmp
XCTL det start e1 e2 vdd vss rampctl
CE1 e1 0 10f
CE2 e2 0 10f

.ic v(vd)=-0.1
.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vd) v(det) v(e1) v(e2) v(start)
tran 2p 30n
meas tran tup when v(vd)=0 rise=1
meas tran te1 when v(e1)=0.6 fall=1
meas tran te2on when v(e2)=0.6 rise=1
meas tran te2off when v(e2)=0.6 fall=1
meas tran vpeak max v(vd)
meas tran vend find v(vd) at=29n
.endc
.end
