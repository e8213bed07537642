#!/bin/sh
# ------------------------------------------------------------------------------
# run_logic.sh   trim logic testbench and reset test in Icarus
# ------------------------------------------------------------------------------

set -u

work="${SIGNOFF_DIR:-build/logic}"
groups=4
mkdir -p "$work"

for tool in iverilog vvp; do
  command -v "$tool" >/dev/null || { echo "missing tool: $tool"; exit 1; }
done
for file in model/jesca_stage_model.sv model/jesca_stage_params.svh; do
  [ -f "$file" ] || { echo "missing stage model file: $file"; exit 1; }
done

# ---------------------------------------------------------------- build
# The RTL has no delays and no timescale of its own, so it is compiled after
# the testbench and takes its 1 ns unit without a warning.
build() {
  top="$1"
  shift
  iverilog -g2012 -Wall -Wno-timescale -I model -o "$work/$top.vvp" -s "$top" "$@" \
    > "$work/$top.build.log" 2>&1
  status=$?
  cat "$work/$top.build.log"
  [ "$status" -eq 0 ] || { echo "iverilog failed on $top"; exit 1; }
}

build jesca_trim_tb       tb/jesca_trim_tb.sv model/jesca_stage_model.sv rtl/jesca_trim.sv
build jesca_trim_reset_tb tb/jesca_trim_reset_tb.sv rtl/jesca_trim.sv

# ---------------------------------------------------------------- runs
# The testbench cases are dealt round parallel runs, one process each, and
# each run and the reset test must end in its own figure line.
failed=0
pids=""
group=0
while [ "$group" -lt "$groups" ]; do
  vvp -n "$work/jesca_trim_tb.vvp" +group=$group +groups=$groups > "$work/jesca_trim_tb.$group.log" 2>&1 &
  pids="$pids $!"
  group=$((group + 1))
done
vvp -n "$work/jesca_trim_reset_tb.vvp" > "$work/jesca_trim_reset_tb.log" 2>&1
reset_status=$?

for pid in $pids; do
  wait "$pid" || { echo "vvp exited with an error on a testbench run"; failed=1; }
done

# ---------------------------------------------------------------- figures
figure() {
  grep -E "^logic\.$1 = [0-9]+$" "$2" | tail -1 | sed 's/.* = //'
}

total=0
group=0
while [ "$group" -lt "$groups" ]; do
  log="$work/jesca_trim_tb.$group.log"
  cat "$log"
  count=$(figure failures "$log")
  if [ -z "$count" ]; then
    echo "testbench run $group printed no failure count"
    failed=1
  else
    total=$((total + count))
  fi
  group=$((group + 1))
done
[ "$failed" -eq 0 ] && echo "failures = $total"

cat "$work/jesca_trim_reset_tb.log"
unknowns=$(figure reset_unknowns "$work/jesca_trim_reset_tb.log")
if [ -z "$unknowns" ]; then
  echo "reset test printed no unknown count"
  failed=1
else
  echo "reset_unknowns = $unknowns"
fi
[ "$reset_status" -eq 0 ] || { echo "vvp exited with $reset_status on the reset test"; failed=1; }

exit "$failed"
