# Layout fault build without the project's Python

## Failure

The first run of the planted layout fault (tests/faults/layout_dump_gate.patch) ended in an
error, not a catch: its build, `python3 layout/core.py ramp`, stopped with "No module named
'gdstk'", because the shell that started signoff had the system python3 first on its PATH.

## Fix

The build keeps calling `python3`, as the Makefile does, and signoff is run with the project's
venv (build/venv/bin) first on PATH, as .ci/run sets it. The fault is then caught by lvs:ramp:
"port E1 also has 1 sg13_lv_nmos gate", with e1n and e2n unmatched in the schematic.
