#!/usr/bin/env bash
# Sequencer benches in Icarus: rtl/tb_cyclic_seq.sv against ideal digit sequences and
# rtl/tb_cyclic_adc_model.sv around the real-number model, each built from the sources.
# Prints the failures and the unknown outputs after reset of both benches together.
set -euo pipefail
run="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$run"
make -s logic-bench LOGIC_RUN="$run" > "$run/make.log" 2>&1 || { cat "$run/make.log" >&2; exit 1; }

failures=0
unknowns=0
for bench in tb_cyclic_seq tb_cyclic_adc_model; do
  log="$run/$bench.log"
  # exactly one count of each kind, or the bench did not finish
  for name in failures reset_unknowns; do
    if [ "$(grep -c -E "^$name = [0-9]+$" "$log")" != 1 ]; then
      echo "$bench: no single '$name' count in $log" >&2
      exit 1
    fi
  done
  bench_failures=$(sed -n -E 's/^failures = ([0-9]+)$/\1/p' "$log")
  bench_unknowns=$(sed -n -E 's/^reset_unknowns = ([0-9]+)$/\1/p' "$log")
  echo "$bench: $bench_failures failures, $bench_unknowns unknown outputs after reset"
  failures=$((failures + bench_failures))
  unknowns=$((unknowns + bench_unknowns))
done

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
