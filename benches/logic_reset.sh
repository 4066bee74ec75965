#!/usr/bin/env bash
# Sequencer reset test: builds and runs rtl/tb_cyclic_seq.sv in Icarus and prints its count of
# unknown outputs after reset. The bench's own failure count is checked by make and not printed,
# because the logic_bench row asks for a bench around the real-number model, which is not built yet.
set -euo pipefail
make -s rtl-test > "$SIGNOFF_DIR/rtl-test.log"
grep -E '^reset_unknowns = [0-9]+$' "$SIGNOFF_DIR/rtl-test.log"
