# d_cosim and the path of the compiled sequencer

## Symptom

A deck that includes `rtl/seq.spice` by hand, without the path of the `.vvp` image substituted, printed

    $root/build/rtl/cyclic_seq.vvp: Unable to open input file.
    Warning: mismatched XSPICE/co-simulator input counts: 4/0.
    Warning: mismatched XSPICE/co-simulator output counts: 13/0.

and then the transient of 200 ns did not finish within 60 s. ngspice reports no error, so nothing stops the run except a time-out.

## Cause

ngspice expands an environment variable in an `.include` path, but not in the `sim_args` of a d_cosim model. It also folds that string to lower case, so `$ROOT` becomes `$root` and a directory such as `/tmp/Upper` becomes `/tmp/upper`. A path with capitals fails the same way even when it is written out in full.

## Fix

`rtl/seq.spice` names the image as `$ROOT/build/rtl/cyclic_seq.vvp`. The sign-off runs inline the include and replace that path by a link in the run folder (`sim_args=["./cosimNNN"]`), which was checked with a bench in a copy of the project at the slow corner, where the outputs also came out at 1.14 V from `out_high={vdd}`. The d_cosim bench `rtl/seq_cosim_tb.sp` is run by `make cosim-test`, which writes copies of both files into `build/seq_cosim/` with `$ROOT` replaced by the project root. It fails if the log mentions an unopened file or a mismatched port count, or if the four codes and VALID pulses the deck checks are not all right.

The image must exist before any bench runs, so `make` (target `all`) builds it. A bench that hangs at its first transient step should be checked for this warning first.

## Capitals in the project path

A clean clone in a folder with capitals (`mktemp -d` gave /tmp/tmp.Ami6NJTlx9) failed
`make cosim-test` with "Unable to open input file" for /tmp/tmp.ami6njtlx9/..., because both the
target and the whole-converter runner wrote the absolute path of the image into sim_args. Both now
link the image into the run folder and name it `./cyclic_seq.vvp`, as the sign-off's own deck runs
do; a copy of the project under /tmp/CapTest/Proj then passed `make cosim-test` and gave the
transfer bench's figures of the last full run at tt.
