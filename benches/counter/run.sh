#!/bin/sh
set -eu

out=${SIGNOFF_DIR:-build/counter/icarus}
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/counter.vvp" rtl/rakiq_counter.sv benches/counter/rakiq_counter_tb.sv

logs=""
run() {
  log=$1
  shift
  logs="$logs $out/$log.log"
  vvp -n "$out/counter.vvp" +edges=tests/cases/counter/comp_edges.txt "$@" > "$out/$log.log"
  grep '^FAIL' "$out/$log.log" >&2 || true
  for figure in failures checks; do
    test "$(grep -c "^$figure = [0-9][0-9]*$" "$out/$log.log")" = 1 || {
      echo "counter: the run $log printed no $figure" >&2
      exit 1
    }
  done
}

# test_en high at time zero needs a run of its own, because only time zero finds the registers unknown
run high +test_en_at_zero=high
run low +test_en_at_zero=low

# power-up from each state with seeded register contents, one run each because they start at time zero
for level in low high; do
  for state in start wait count hold zero unused; do
    for seed in 5501 8803; do
      run "power_${level}_${state}_$seed" +test_en_at_zero=$level +power_up=$state +seed=$seed
    done
  done
done

for figure in failures checks; do
  cat $logs | awk -v name=$figure '$1 == name { sum += $3 } END { print name " = " sum }'
done
