#!/usr/bin/env bash
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
rtl=${RTL_DIR:-$root/rtl}  # a planted-bug copy can stand in
sources=("$rtl/mash.sv" "$rtl/profile.sv" "$rtl/spread.sv")
logic_sources=("$rtl"/*.sv)
bench=$root/tests/rtl/spread_tb.sv
units=$root/tests/rtl/units_tb.sv
cells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd__blackbox.v
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

total=0
broken=0

# Each run must end with the bench's own count line, or it counts as broken.
count_failures() {
  local log=$1 status=$2 name=$3 tb=${4:-spread_tb} line
  line=$(grep -E "^$tb: [0-9]+ failures in [0-9]+ checks\$" "$log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "$name: no result line (exit $status)"
    broken=$((broken + 1))
    return
  fi
  local failed
  failed=$(echo "$line" | awk '{print $2}')
  total=$((total + failed))
  if [ "$status" -ne 0 ] && [ "$failed" -eq 0 ]; then
    echo "$name: exit $status with no failed check"
    broken=$((broken + 1))
  fi
  echo "$name: $failed failures"
}

# LINT
if verilator --lint-only -Wall --top-module spread "${sources[@]}" >"$work/lint.log" 2>&1; then
  echo "lint: clean"
else
  cat "$work/lint.log"
  echo "lint: warnings or errors"
  broken=$((broken + 1))
fi

if verilator --lint-only -Wall --top-module hazel_logic "${logic_sources[@]}" >"$work/lint_logic.log" 2>&1; then
  echo "lint hazel_logic: clean"
else
  cat "$work/lint_logic.log"
  echo "lint hazel_logic: warnings or errors"
  broken=$((broken + 1))
fi

# The kit's blackbox cells draw warnings of their own, so only lines in our sources count.
if [ ! -f "$cells" ]; then
  echo "lint hazel_logic with cells: $cells missing"
  broken=$((broken + 1))
else
  verilator --lint-only -Wall -Wno-fatal -DSYNTHESIS --timescale 1ns/1ps --top-module hazel_logic \
    "${logic_sources[@]}" -v "$cells" >"$work/lint_cells.log" 2>&1
  status=$?
  if [ $status -eq 0 ] && ! grep -E '^%(Warning|Error)' "$work/lint_cells.log" | grep -q "$rtl/"; then
    echo "lint hazel_logic with cells: clean"
  else
    grep -E "^%(Warning|Error)" "$work/lint_cells.log" | grep -v "$cells"
    echo "lint hazel_logic with cells: warnings or errors (exit $status)"
    broken=$((broken + 1))
  fi
fi

# VERILATOR
if verilator --binary --timing --timescale 1ns/1ps -j 1 --x-assign unique --x-initial unique \
     --top-module spread_tb -Mdir "$work/obj" "${sources[@]}" "$bench" >"$work/build.log" 2>&1; then
  for seed in 1 2 3 4; do
    "$work/obj/Vspread_tb" +verilator+rand+reset+2 +verilator+seed+$seed >"$work/verilator_$seed.log" 2>&1
    status=$?
    # Later seeds only differ in the random start state, so only their failures are shown
    if [ $seed -eq 1 ]; then
      grep -v '^- ' "$work/verilator_$seed.log" | sed "s/^/  /"
    else
      grep -E '^(FAIL|spread_tb:)' "$work/verilator_$seed.log" | sed "s/^/  /"
    fi
    count_failures "$work/verilator_$seed.log" $status "verilator seed $seed"
  done
else
  cat "$work/build.log"
  echo "verilator: build failed"
  broken=$((broken + 1))
fi

# UNIT TESTS
if verilator --binary --timing --timescale 1ns/1ps -j 1 --x-assign unique --x-initial unique -Wno-ZERODLY \
     --top-module units_tb -Mdir "$work/units" "${logic_sources[@]}" "$units" >"$work/units_build.log" 2>&1; then
  for seed in 1 2; do
    "$work/units/Vunits_tb" +verilator+rand+reset+2 +verilator+seed+$seed >"$work/units_$seed.log" 2>&1
    status=$?
    grep -E '^(FAIL|units_tb:)' "$work/units_$seed.log" | sed "s/^/  /"
    count_failures "$work/units_$seed.log" $status "units verilator seed $seed" units_tb
  done
else
  cat "$work/units_build.log"
  echo "units verilator: build failed"
  broken=$((broken + 1))
fi

if iverilog -g2012 -o "$work/units_tb.vvp" -s units_tb "$units" "${logic_sources[@]}" >"$work/units_icarus_build.log" 2>&1; then
  vvp -n "$work/units_tb.vvp" >"$work/units_icarus.log" 2>&1
  status=$?
  grep -E '^(FAIL|units_tb:)' "$work/units_icarus.log" | sed "s/^/  /"
  count_failures "$work/units_icarus.log" $status "units icarus" units_tb
else
  cat "$work/units_icarus_build.log"
  echo "units icarus: build failed"
  broken=$((broken + 1))
fi

# LOCK WINDOW
# The detector's window with the delay cells at their tt, ff and ss delays, in both simulators.
window=$root/tests/rtl/lock_window_tb.sv
if verilator --binary --timing --timescale 1ns/1ps -j 1 -Wno-ZERODLY --top-module lock_window_tb -Mdir "$work/window" \
     "$window" "${logic_sources[@]}" >"$work/window_build.log" 2>&1; then
  "$work/window/Vlock_window_tb" >"$work/window_verilator.log" 2>&1
  status=$?
  grep -E '^(FAIL|  )' "$work/window_verilator.log" | sed "s/^/  /"
  count_failures "$work/window_verilator.log" $status "lock window verilator" lock_window_tb
else
  cat "$work/window_build.log"
  echo "lock window verilator: build failed"
  broken=$((broken + 1))
fi

if iverilog -g2012 -o "$work/window.vvp" -s lock_window_tb "$window" "${logic_sources[@]}" >"$work/window_icarus_build.log" 2>&1; then
  vvp -n "$work/window.vvp" >"$work/window_icarus.log" 2>&1
  status=$?
  grep -E '^FAIL' "$work/window_icarus.log" | sed "s/^/  /"
  count_failures "$work/window_icarus.log" $status "lock window icarus" lock_window_tb
else
  cat "$work/window_icarus_build.log"
  echo "lock window icarus: build failed"
  broken=$((broken + 1))
fi

# ICARUS
# Icarus keeps X, so its run also checks that no output is unknown after reset.
if iverilog -g2012 -o "$work/spread_tb.vvp" -s spread_tb "${sources[@]}" "$bench" >"$work/icarus_build.log" 2>&1; then
  vvp -n "$work/spread_tb.vvp" >"$work/icarus.log" 2>&1
  status=$?
  grep -E '^(FAIL|spread_tb:)' "$work/icarus.log" | sed "s/^/  /"
  count_failures "$work/icarus.log" $status "icarus"
else
  cat "$work/icarus_build.log"
  echo "icarus: build failed"
  broken=$((broken + 1))
fi

echo "failures = $((total + broken))"
[ "$total" -eq 0 ] && [ "$broken" -eq 0 ]
