#!/usr/bin/env bash
set -u

mode=${1:-all}
root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${RTL_DIR:-$root/rtl}  # a planted-bug copy can stand in
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

case $mode in
  bench|reset|all) ;;
  *) echo "usage: $0 [bench|reset|all]" >&2; exit 2 ;;
esac

status=0

# Prints the figure line from LOG, or a failure when the run broke or left no such line. A run
# that ends with failed checks exits 0, because its figure carries them; a non-zero exit is
# kept for a run that broke, so a planted fault is seen as failed checks and not as a crash.
figure() {
  local log=$1 name=$2 exit_code=$3 line value
  line=$(grep -E "^$name = [0-9]+$" "$log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "$name: no result line (exit $exit_code)"
    echo "$name = 1"
    status=1
    return
  fi
  value=${line##* }
  if [ "$exit_code" -ne 0 ]; then
    echo "$name: simulation exit $exit_code"
    [ "$value" -eq 0 ] && value=1
    status=1
  fi
  echo "$name = $value"
}

# LOGIC BENCH
if [ "$mode" != reset ]; then
  if verilator --binary --timing --timescale 1ns/1ps -j 1 --assert -Wno-ZERODLY \
       --top-module logic_tb -Mdir "$work/bench" "$rtl"/*.sv "$root"/model/*.sv \
       "$root/tests/rtl/logic_tb.sv" >"$work/bench_build.log" 2>&1; then
    (cd "$root" && "$work/bench/Vlogic_tb" +corners="$root/tests/cases/model_corners.txt" \
      +divider="$root/tests/cases/model_divider.txt") \
      >"$work/bench.log" 2>&1
    code=$?
    grep -v -E '^(- |failures = )' "$work/bench.log"
    figure "$work/bench.log" failures $code
  else
    tail -n 30 "$work/bench_build.log"
    echo "logic bench: build failed"
    echo "failures = 1"
    status=1
  fi
fi

# RESET TEST
# The testbench goes first, so its timescale carries to the sources behind it.
if [ "$mode" != bench ]; then
  if iverilog -g2012 -o "$work/reset.vvp" -s reset_tb "$root/tests/rtl/reset_tb.sv" "$rtl"/*.sv \
       "$root"/model/*.sv >"$work/reset_build.log" 2>&1; then
    vvp -n "$work/reset.vvp" >"$work/reset.log" 2>&1
    code=$?
    grep -v -E '^(reset_unknown = |.*\$finish called)' "$work/reset.log"
    figure "$work/reset.log" reset_unknown $code
  else
    cat "$work/reset_build.log"
    echo "reset test: build failed"
    echo "reset_unknown = 1"
    status=1
  fi
fi

# CPU TIME
times >"$work/times"
echo "cpu_s = $(awk 'NR == 2 {
  split($1, user, "m"); split($2, kernel, "m")
  sub("s", "", user[2]); sub("s", "", kernel[2])
  printf "%.1f", user[1] * 60 + user[2] + kernel[1] * 60 + kernel[2]
}' "$work/times")"

exit $status
