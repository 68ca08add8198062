#!/usr/bin/env bash
set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
config=$root/flow/config.mk
sdc=$root/flow/trim_search.sdc
work=${SIGNOFF_DIR:-$root/build}/flow

# tools
for tool in make python3 yosys openroad klayout; do
  command -v "$tool" > /dev/null || fail "$tool is not installed"
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold the flow"
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

# KLayout and the OpenROAD viewer write into HOME and XDG_RUNTIME_DIR, so both point into the
# run's own folder.
rm -rf -- "$work"
mkdir -p "$work/home" "$work/runtime"
chmod 700 "$work/runtime"
export HOME=$work/home XDG_RUNTIME_DIR=$work/runtime

orfs=(make --no-print-directory -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config"
  WORK_HOME="$work" YOSYS_EXE="$(command -v yosys)" OPENROAD_EXE="$(command -v openroad)"
  KLAYOUT_CMD="$(command -v klayout)")

# liberty of each corner, as the flow reads it
liberty() {
  local name=$1 files
  files=$(cd "$work" && "${orfs[@]}" "print-${name}_LIB_FILES" | sed -n "s/^${name}_LIB_FILES: *//p")
  [ -n "$files" ] && [ "$(wc -w <<< "$files")" -eq 1 ] && [ -f "$files" ] \
    || fail "no single Liberty file for the $name corner: '$files'"
  echo "$files"
}
slow_lib=$(liberty SLOW)
fast_lib=$(liberty FAST)

# rtl to finished layout
(cd "$work" && "${orfs[@]}" all) > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  fail "the flow stopped, see $work/flow.log"
}

results=$work/results/sky130hd/trim_search/base
logs=$work/logs/sky130hd/trim_search/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$results/6_final.gds" \
  "$logs/5_2_route.json" "$logs/6_report.log"; do
  [ -s "$file" ] || fail "the flow left no $file"
done

# routing and antenna violations after detailed routing, which the fill and final steps keep
violations=$(python3 - "$logs/5_2_route.json" << 'PYTHON'
import json
import sys

metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"])
      + int(metrics["detailedroute__antenna__violating__nets"]))
PYTHON
) || fail "no violation counts in $logs/5_2_route.json"

# worst of setup and hold, one corner to a session
worst_slack() {
  local corner=$1 lib=$2 log=$work/timing_$1.log line
  LIBERTY=$lib RESULTS=$results SDC=$sdc REPORT=$work/timing_$corner.rpt \
    openroad -exit -no_init -threads 2 "$root/flow/timing.tcl" > "$log" 2>&1 \
    || fail "timing at the $corner corner failed, see $log"
  if grep -q -i -E '^\[?(warning|error)' "$log"; then
    fail "timing at the $corner corner warned, see $log"
  fi
  line=$(grep '^worst slack ' "$log") || fail "no slack in $log"
  awk -v line="$line" 'BEGIN {
    split(line, field, " ")
    number = "^-?[0-9]+(\\.[0-9]+)?([eE][-+]?[0-9]+)?$"
    if (field[3] !~ number || field[4] !~ number) exit 1
    slack = (field[3] + 0 < field[4] + 0) ? field[3] : field[4]
    if (slack + 0 > 1000 || slack + 0 < -1000) exit 1
    printf "%.4f\n", slack
  }' || fail "slack in $log is not a finite number: $line"
}
slow_slack=$(worst_slack slow "$slow_lib")
fast_slack=$(worst_slack fast "$fast_lib")

echo "violations = $violations"
echo "slack_slow_ns = $slow_slack"
echo "slack_fast_ns = $fast_slack"
