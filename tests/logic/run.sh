#!/bin/sh
set -eu
cd "$(dirname "$0")/../.."

out=build/logic
rm -rf "$out"
mkdir -p "$out"

# COMPILE
iverilog -g2012 -Wall -Wno-timescale -o "$out/bench" \
  tests/logic/cotar_seq_tb.sv tests/logic/edge_log.sv rtl/cotar_seq.sv model/cotar_model.sv
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset" \
  tests/logic/cotar_seq_reset_tb.sv rtl/cotar_seq.sv

# RUN
for run in bench reset; do
  if ! (cd "$out" && vvp -n "$run") > "$out/$run.log" 2>&1; then
    cat "$out/$run.log"
    echo "error: the $run run stopped, see $out/$run.log"
    exit 1
  fi
  grep -v '\$finish called' "$out/$run.log"
done

# FIGURES
for figure in failures reset_unknowns; do
  grep -Eq "^$figure = [0-9]+$" "$out/bench.log" "$out/reset.log" || {
    echo "error: no $figure figure in the logic runs, see $out"
    exit 1
  }
done
