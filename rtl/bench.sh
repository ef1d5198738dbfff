#!/usr/bin/env bash
set -euo pipefail

dir=${SIGNOFF_DIR:-build/ctrl}
mkdir -p "$dir"

fail() {
  echo "rtl/bench.sh: $*" >&2
  exit 1
}

for tool in iverilog vvp; do
  command -v "$tool" > /dev/null || fail "$tool not found on PATH"
done

version=$(iverilog -V 2>&1)
echo "${version%%$'\n'*}" > "$dir/iverilog.version"

# compile
iverilog -g2012 -Wall -Wno-timescale -s ctrl_tb -o "$dir/ctrl_tb.vvp" \
  rtl/tb/ctrl_tb.sv rtl/tb/ctrl_ref.sv rtl/ctrl.sv > "$dir/ctrl_tb.compile.log" 2>&1 ||
  { cat "$dir/ctrl_tb.compile.log" >&2; fail "ctrl_tb did not compile"; }
iverilog -g2012 -Wall -Wno-timescale -s ctrl_reset_tb -o "$dir/ctrl_reset_tb.vvp" \
  rtl/tb/ctrl_reset_tb.sv rtl/ctrl.sv > "$dir/ctrl_reset_tb.compile.log" 2>&1 ||
  { cat "$dir/ctrl_reset_tb.compile.log" >&2; fail "ctrl_reset_tb did not compile"; }

# run, then take the one figure line of each log
figure() {
  local bench=$1 name=$2 status=0 lines
  vvp -n "$dir/$bench.vvp" > "$dir/$bench.log" 2>&1 || status=$?
  [ "$status" -eq 0 ] ||
    { tail -n 20 "$dir/$bench.log" >&2; fail "$bench ended with exit $status"; }
  lines=$(grep -cE "^$name = [0-9]+\$" "$dir/$bench.log" || true)
  [ "$lines" -eq 1 ] ||
    { tail -n 20 "$dir/$bench.log" >&2; fail "$bench printed $lines lines of '$name = N', one expected"; }
  grep -E "^$name = [0-9]+\$" "$dir/$bench.log"
}

failures=$(figure ctrl_tb failures)
reset_x=$(figure ctrl_reset_tb reset_x)
echo "$failures"
echo "$reset_x"
