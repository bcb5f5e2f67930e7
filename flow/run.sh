#!/bin/sh
set -eu

root=$(pwd)
work=$root/build/flow
results=$work/results/sky130hd/rakiq_counter/base
logs=$work/logs/sky130hd/rakiq_counter/base
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# stock flow
rm -rf "$work"
mkdir -p "$work"
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" RAKIQ_ROOT="$root" finish \
    > "$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi

# detailed route violations
python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print("route_violations =", int(metrics["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json"

# one corner loaded at a time
sta() {
  RESULTS_DIR=$results LIBERTY=$lib/$2 RAKIQ_ROOT=$root STA_MODE=$1 \
    openroad -no_init -exit "$root/flow/sta.tcl" > "$work/sta_$3.log" 2>&1 || {
    tail -20 "$work/sta_$3.log" >&2
    echo "flow: $1 at $3 failed, see $work/sta_$3.log" >&2
    exit 1
  }
}

sta timing sky130_fd_sc_hd__ss_100C_1v60.lib slow
sta timing sky130_fd_sc_hd__ff_n40C_1v95.lib fast
sta power sky130_fd_sc_hd__tt_025C_1v80.lib typical

awk '
  FNR == 1 { corner = FILENAME; sub(/.*sta_/, "", corner); sub(/\.log$/, "", corner) }
  $1 ~ /_slack_ns$/ && NF == 2 {
    name = $1; sub(/_ns$/, "", name)
    printf "%s_%s_ns = %.4f\n", name, corner, $2
    if (!(name in worst) || $2 < worst[name]) worst[name] = $2
    found[name]++
  }
  $1 ~ /_uw$/ && NF == 2 { printf "%s = %.4f\n", $1, $2; power++ }
  END {
    if (found["setup_slack"] != 2 || found["hold_slack"] != 2 || power != 3) {
      print "flow: a slack or power figure is missing from the timing logs" > "/dev/stderr"
      exit 1
    }
    printf "setup_slack_ns = %.4f\nhold_slack_ns = %.4f\n", worst["setup_slack"], worst["hold_slack"]
  }
' "$work/sta_slow.log" "$work/sta_fast.log" "$work/sta_typical.log"
