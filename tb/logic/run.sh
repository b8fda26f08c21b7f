#!/bin/bash
# Icarus bench of tobex_cal around the front-end model
set -euo pipefail

root=$(cd "$(dirname "$0")/../.." && pwd)
build="$root/build/logic"
mkdir -p "$build"

iverilog -g2012 -Wall -o "$build/tobex_cal_tb.vvp" \
  "$root/rtl/tobex_cal.sv" \
  "$root/model/tobex_model.sv" \
  "$root/tb/logic/tobex_cal_tb.sv"

vvp -n "$build/tobex_cal_tb.vvp" > "$build/run.log"
grep -v '\$finish called' "$build/run.log"

# a run that stopped early prints no figures
for figure in failures unknown_outputs; do
  if ! grep -qE "^$figure = [0-9]+$" "$build/run.log"; then
    echo "run.sh: $figure not printed" >&2
    exit 1
  fi
done
