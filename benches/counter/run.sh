#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/counter/icarus}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/counter.vvp" rtl/rakiq_counter.sv benches/counter/rakiq_counter_tb.sv

# test_en high at time zero needs a run of its own, because only time zero finds the registers unknown
for start in high low; do
  vvp -n "$out/counter.vvp" +test_en_at_zero=$start +edges=tests/cases/counter/comp_edges.txt > "$out/$start.log"
  grep '^FAIL' "$out/$start.log" >&2 || true
  for figure in failures checks; do
    test "$(grep -c "^$figure = [0-9][0-9]*$" "$out/$start.log")" = 1 || {
      echo "counter: the run from test_en $start at time zero printed no $figure" >&2
      exit 1
    }
  done
done

for figure in failures checks; do
  cat "$out/high.log" "$out/low.log" | awk -v name=$figure '$1 == name { sum += $3 } END { print name " = " sum }'
done
