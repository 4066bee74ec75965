# First conversion of the model after a reset released behind a rising edge

## Symptom

The logic bench (`bash benches/logic.sh`, with `rtl/cyclic_adc_model.sv` of commit a5136af) counts 6 failures, one for each model in `rtl/tb_cyclic_adc_model.sv`. All six are the first conversion after a reset in the middle of a conversion that is released 5 ns after a rising edge: case 12 (-0.52 V) gives 335 in the error-free model where 0 is right. The reset released 5 ns after a falling edge is followed by correct codes, as are all other cases.

## Cause

The model reads RST_N at the rising edge and the sequencer at the falling edge. When RST_N rises between the two, the sequencer leaves reset at the falling edge and T1 starts at the next rising edge, but the model has seen no S phase with RST_N high. Its T1 then holds the residue of the aborted conversion in place of VIN. On the chip PS stays high through the reset, so the switch driver samples the input until T1 and the first conversion is valid.

## Fix

Every rising edge with PS high now starts S whatever RST_N is: the reset branch of the model's phase process was removed (commit 1e1c67e). The same bench then gives failures = 0 (`signoff sim signoff/adc.toml logic`, tt). The case stays in the bench.
