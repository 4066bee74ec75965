* release_trip: DC trip of the release cell's reading gate against a 2 um sampling switch
.include corner.inc

VDD vdd 0 {vdd}
VG g 0 0
VRN vrefn 0 {vcom - vref/2}
VX x 0 {vcom - vref/2 + 0.01}

* X reset with 10 mV across it, and the reading gate of cells/release.spice
XSW x g vrefn 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRN rel g 0 0 sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XRP rel g vdd vdd sg13_lv_pmos w=0.3u l=0.25u as=0.102p ad=0.102p ps=1.28u pd=1.28u

.control
set num_threads=1
dc VG 0 1.2 0.005
let iswitch = -i(VX)
meas dc switch_1n when iswitch=1e-9
meas dc switch_100n when iswitch=100e-9
meas dc trip when v(rel)=0.6
.endc
.end
