#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

usage() {
  echo "usage: model/run.sh chip PARAMS DIR" >&2
  echo "       model/run.sh record RECORD PARAMS DIR [CSV]" >&2
  exit 2
}

# every figure must be printed exactly once
figures() {
  local log=$1
  shift
  for figure in "$@"; do
    if [ "$(grep -cE "^$figure = -?[0-9.]+$" "$log")" != 1 ]; then
      echo "model/run.sh: $figure not printed" >&2
      exit 1
    fi
  done
}

[ $# -ge 1 ] || usage
case "$1" in
  chip)
    [ $# -eq 3 ] || usage
    params=$2
    build=$3
    mkdir -p "$build"
    iverilog -g2012 -Wall -s tobex_chip_tb -o "$build/tobex_chip_tb.vvp" \
      "$root/rtl/tobex_cal.sv" "$root/model/tobex_model.sv" "$root/model/tobex_chip_tb.sv"
    vvp -n "$build/tobex_chip_tb.vvp" "+params=$params" > "$build/chip.log"
    grep -v '\$finish called' "$build/chip.log"
    figures "$build/chip.log" model_cal_time_us model_flood_code model_ebb_code model_flood_fc \
      model_ebb_fc model_flood_latency_us model_ebb_latency_us model_flood_refractory_us \
      model_ebb_refractory_us model_flood_ramp_latency_us model_ebb_ramp_latency_us
    ;;
  record)
    [ $# -eq 4 ] || [ $# -eq 5 ] || usage
    record=$2
    params=$3
    build=$4
    name=$(basename "$record" .txt)
    mkdir -p "$build"
    iverilog -g2012 -Wall -s tobex_record_tb -o "$build/tobex_record_tb.vvp" \
      "$root/rtl/tobex_cal.sv" "$root/model/tobex_model.sv" "$root/model/tobex_record_tb.sv"
    vvp -n "$build/tobex_record_tb.vvp" "+record=$record" "+params=$params" \
      "+events=$build/$name.events" > "$build/$name.log"
    python3 "$root/model/expect.py" "$record" "$params" "$build/$name.events" \
      ${5:+--ramps "$5"} > "$build/$name.figures"
    cat "$build/$name.figures"
    figures "$build/$name.figures" record_events record_missing_events record_extra_events
    ;;
  *)
    usage
    ;;
esac
