#!/usr/bin/env bash
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || { echo "$tool not found" >&2; exit 1; }
done

# compile; the logic has no delays, so its missing timescale does not matter
iverilog -g2012 -Wall -Wno-timescale -o "$out/trim_search.vvp" -s tb_trim_search \
  tb/tb_trim_search.sv model/tx_model.sv rtl/trim_search.sv
iverilog -g2012 -Wall -Wno-timescale -o "$out/reset.vvp" -s tb_reset \
  rtl/trim_search.sv tb/tb_reset.sv

# run, and read back exactly one figure from each log
figure() {
  local name="$1" log="$2" values
  if grep -Eq '^(ERROR|FATAL|VVP error|Error|error)\b' "$log"; then
    grep -E '^(ERROR|FATAL|VVP error|Error|error)\b' "$log" >&2
    echo "simulator error in $log" >&2
    return 1
  fi
  values=$(sed -n "s/^$name = \([0-9][0-9]*\)\$/\1/p" "$log")
  if [ "$(printf '%s\n' "$values" | grep -c .)" -ne 1 ]; then
    tail -n 20 "$log" >&2
    echo "no single '$name' line in $log" >&2
    return 1
  fi
  printf '%s\n' "$values"
}

simulate() {
  local image="$1" log="$2"
  if ! vvp -n "$image" > "$log" 2>&1; then
    tail -n 20 "$log" >&2
    echo "vvp failed on $image" >&2
    return 1
  fi
}

simulate "$out/trim_search.vvp" "$out/trim_search.log"
simulate "$out/reset.vvp" "$out/reset.log"
failures=$(figure failures "$out/trim_search.log")
unknown_outputs=$(figure unknown_outputs "$out/reset.log")

grep -hE '^(fail:|unknown output )' "$out/trim_search.log" "$out/reset.log" || true
echo "failures = $failures"
echo "unknown_outputs = $unknown_outputs"
