* ramp headroom: coarse and fine currents against the output level, from the bias cell
.include corner.inc
.include ../cells/bias.spice
.include ../cells/ramp.spice

VDD vdd 0 {vdd}
XBIAS vbp vbn vbpc vbnc vdd 0 bias

* one copy in E1 for the coarse current, one in E2 for the fine current
VOP outp 0 0.6
VON outn 0 0.6
VE1 e1 0 {vdd}
VE2 e2 0 0
XRMP outp outn e1 e2 vbp vbn vbpc vbnc vdd 0 ramp
VOP2 outp2 0 0.6
VON2 outn2 0 0.6
VE1F e1f 0 0
VE2F e2f 0 {vdd}
XFINE outp2 outn2 e1f e2f vbp vbn vbpc vbnc vdd 0 ramp

.control
set num_threads=1
op
let i1p = -i(VOP)
let i1n = i(VON)
let i2p = i(VOP2)
let i2n = -i(VON2)
print i1p i1n i2p i2n
let ratio = i1p / i2n
print ratio

* coarse source against OUTP, coarse sink against OUTN
dc VOP 0.3 1.0 0.05
let isrc = -i(VOP)
meas dc i1_mid find isrc at=0.6
meas dc i1_085 find isrc at=0.85
meas dc i1_090 find isrc at=0.9
meas dc i1_095 find isrc at=0.95
let loss_090 = 100 * (1 - i1_090 / i1_mid)
print loss_090
dc VON 0.2 0.9 0.05
let isnk = i(VON)
meas dc in_mid find isnk at=0.6
meas dc in_030 find isnk at=0.3
meas dc in_025 find isnk at=0.25

* fine source into OUTN at its highest
dc VON2 0.3 1.0 0.05
let ifin = -i(VON2)
meas dc i2_mid find ifin at=0.6
meas dc i2_090 find ifin at=0.9
.endc
.end
