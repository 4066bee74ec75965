# Residues near -VREF started above their preset

The residue bench's input at -0.49 V (digit -1, residue -0.48 V) came out
1.8 mV low while its neighbours were within 0.8 mV.

Cause: the digit -1 preset was exactly -VREF, with no margin, and the
preset switches released before the sampling capacitor's top plate had
settled through its 2 um switch to VREFN, so OUT relaxed to about -0.46 V.
The residue then lay below the preset, E1 ended at once and E2 found the
crossing from above. That path reaches the crossing with the comparator still
settling from the threshold shift applied at the same moment, so its
overshoot differs from the normal path's by about 0.7 mV at X.

Fix: the digit -1 preset gets its own margin. The boost capacitors rest at
the opposite plate level during the preset and step down by VREF at T6, so
the preset is about -VREF - 150 mV, the same step that lifts the 0 and +1
presets. The sampling capacitors' top-plate switches to VREFN are 6 um
(170 ohm), so they settle within the preset.
