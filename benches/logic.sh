#!/bin/sh
set -u

root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root" || exit 1

if [ -n "${SIGNOFF_DIR:-}" ]; then
  work=$SIGNOFF_DIR
  mkdir -p "$work" || exit 1
else
  work=$(mktemp -d) || exit 1
  trap 'rm -rf "$work"' EXIT
fi

for tool in iverilog vvp timeout; do
  if ! command -v "$tool" >/dev/null 2>&1; then
    echo "logic: $tool not found" >&2
    exit 1
  fi
done

# the controller carries no timescale of its own and has no delays
flags="-g2012 -Wall -Wno-timescale"

# a bench that fails to compile or run prints no figure, and its log is
# shown without lines that could be read as one
run() {
  name=$1
  limit=$2
  figure=$3
  shift 3

  if ! iverilog $flags -o "$work/$name.vvp" "$@" >"$work/$name.compile.log" 2>&1; then
    grep -v ' = ' "$work/$name.compile.log" >&2
    echo "logic: $name did not compile" >&2
    return 1
  fi

  timeout "$limit" vvp -n "$work/$name.vvp" >"$work/$name.log" 2>&1
  status=$?
  if [ "$status" -eq 124 ]; then
    echo "logic: $name timed out after $limit s" >&2
    return 1
  fi
  if [ "$status" -ne 0 ]; then
    tail -n 20 "$work/$name.log" | grep -v ' = ' >&2
    echo "logic: $name ended with status $status" >&2
    return 1
  fi

  lines=$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$name.log")
  if [ "$lines" -ne 1 ]; then
    echo "logic: $name printed $lines lines of $figure, not one" >&2
    return 1
  fi

  grep -E '^(FAIL|UNKNOWN|WRONG|CONFLICT) ' "$work/$name.log"
  grep "^$figure = " "$work/$name.log"
}

result=0

run logic_tb 40 failures \
  rtl/vref_testctl.sv model/vref_testmux.sv tb/vref_testctl_tb.sv || result=1

run logic_reset_tb 10 reset_unknown \
  rtl/vref_testctl.sv tb/vref_testctl_reset_tb.sv || result=1

exit $result
