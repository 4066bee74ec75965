* bias operating point, unit currents and cascode headroom
.include corner.inc
.include ../cells/bias.spice

VDD vdd 0 {vdd}
VDDT vddt 0 {vdd}
XBIAS vbp vbn vbpc vbnc vdd 0 bias

* unit devices at |VDS| = 0.3 V and 0.6 V
VN3 dn3 0 0.3
XT1 dn3 vbn 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VN6 dn6 0 0.6
XT2 dn6 vbn 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
VP3 vddt dp3 0.3
XT3 dp3 vbp vddt vddt sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VP6 vddt dp6 0.6
XT4 dp6 vbp vddt vddt sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* cascoded source and sink, 10 uA units
XT5 sp vbp vddt vddt sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XT6 op vbpc sp vddt sg13_lv_pmos w=8u l=0.5u as=2.72p ad=2.72p ps=16.68u pd=16.68u
VOP op 0 0.85
XT7 sn vbn 0 0 sg13_lv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XT8 on vbnc sn 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
VON on 0 0.35

.control
set num_threads=1
op
let ibias = -i(VDD)
echo "ibias_ua = $&ibias"
print vbn vbp vbnc vbpc v(vdd)-v(xbias.pc) v(xbias.nc) v(xbias.start)
print i(VN3) i(VN6) i(VP3) i(VP6)
print v(vddt)-v(sp) v(sn) i(VOP) i(VON)
dc VOP 0.3 1.0 0.05
print i(VOP) v(vddt)-v(sp)
dc VON 0.2 0.9 0.05
print i(VON) v(sn)
.endc
.end
