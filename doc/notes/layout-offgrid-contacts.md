# Off-grid contacts in the tie strips

## Failure

The first GDS of the three core cells failed the kit's DRC deck on rule 3.1 (cont_drw_Offgrid):
536 contacts in cmp, 616 in ramp and 192 in rampctl. The tie strips spread their contacts evenly
over the strip length, so most contact edges fell between the 5 nm grid points.

## Fix

Every rectangle that `layout/core.py` draws is snapped to the 5 nm grid as it is added. The next
run of `signoff run signoff/core.toml --only drc,lvs` found no violation in any of the three cells.
