#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

mkdir -p build/cosim
rm -f build/cosim/deltank_cosim.vvp

# Icarus reports unsupported constructs as "sorry" and still exits 0, so
# those lines are treated as errors too.
log="build/cosim/iverilog.log"
if ! iverilog -g2012 -Wall -s deltank_cosim -o build/cosim/deltank_cosim.vvp rtl/*.sv >"$log" 2>&1; then
  cat "$log" >&2
  echo "build_cosim: iverilog failed" >&2
  exit 1
fi
cat "$log" >&2

if grep -qi "sorry" "$log"; then
  echo "build_cosim: iverilog does not fully support the RTL" >&2
  exit 1
fi

if [ ! -s build/cosim/deltank_cosim.vvp ]; then
  echo "build_cosim: no output written" >&2
  exit 1
fi

echo "build_cosim: build/cosim/deltank_cosim.vvp"
