# Two layout builds at once raced on the kit's temporary file

## Failure

In the full run of commit b294ce1 (`.ci/run` in a clean clone), signoff/core.toml ended SIGNOFF
FAIL: the build of the planted fault ramp-fine-dump-phase (`python3 layout/core.py ramp`) stopped
in the kit's PCell library with "No such file or directory: '/tmp/via_stack_code_pre.py'". The
same fault had built and been caught in the runs before.

## Cause

On loading, the kit's PCell library writes each preprocessed module to a fixed name in the
temporary folder, imports it and removes it. signoff builds the two planted faults of
signoff/core.toml side by side, so one KLayout run removed the file that the other was reading.

## Fix

layout/core.py gives its KLayout run a temporary folder of its own (TMPDIR). Two builds of the
ramp started together in separate copies of the project both ended with the same 62 units.
