* ladder: threshold taps at VCOM +- VREF/8 from the reference pair

.subckt ladder VREFP VREFN THP THN VSS

* eight equal 6.25 kohm units, 3 + 2 + 3, so the tap ratios do not depend on the head resistance
XR1 VREFP NP1 VSS rppd w=1u l=24u
XR2 NP1 NP2 VSS rppd w=1u l=24u
XR3 NP2 THP VSS rppd w=1u l=24u
XR4 THP NM VSS rppd w=1u l=24u
XR5 NM THN VSS rppd w=1u l=24u
XR6 THN NN1 VSS rppd w=1u l=24u
XR7 NN1 NN2 VSS rppd w=1u l=24u
XR8 NN2 VREFN VSS rppd w=1u l=24u

* tap decoupling, 2 pF, holds the latch kickback below 2 mV
XC1 THP VSS cap_cmim w=36.5u l=36.5u
XC2 THN VSS cap_cmim w=36.5u l=36.5u

.ends ladder
