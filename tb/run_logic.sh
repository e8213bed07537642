#!/bin/sh
# ------------------------------------------------------------------------------
# run_logic.sh   trim logic testbench and reset test in Icarus
# ------------------------------------------------------------------------------

set -u

work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done

# ---------------------------------------------------------------- build
# The RTL has no delays and no timescale of its own, so it is compiled after
# the testbench and takes its 1 ns unit without a warning.
build() {
  top="$1"
  shift
  iverilog -g2012 -Wall -Wno-timescale -o "$work/$top.vvp" -s "$top" "$@" > "$work/$top.build.log" 2>&1
  status=$?
  cat "$work/$top.build.log"
  [ "$status" -eq 0 ] || { echo "iverilog failed on $top"; exit 1; }
}

build jesca_trim_tb       tb/jesca_trim_tb.sv tb/jesca_trim_comparator.sv rtl/jesca_trim.sv
build jesca_trim_reset_tb tb/jesca_trim_reset_tb.sv rtl/jesca_trim.sv

# ---------------------------------------------------------------- run
# Each run must end in its own figure line. The reset test exits non-zero on
# an unknown output after printing its count, and that exit ends this script
# with an error as well.
failed=0

run() {
  top="$1"
  figure="$2"
  vvp -n "$work/$top.vvp" > "$work/$top.log" 2>&1
  status=$?
  cat "$work/$top.log"
  line=$(grep -E "^logic\.$figure = [0-9]+$" "$work/$top.log" | tail -1)
  if [ -z "$line" ]; then
    echo "$top printed no $figure"
    failed=1
  else
    echo "${line#logic.}"
  fi
  [ "$status" -eq 0 ] || { echo "vvp exited with $status on $top"; failed=1; }
}

run jesca_trim_tb       failures
run jesca_trim_reset_tb reset_unknowns

exit "$failed"
