#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"

liberty="${PDK_ROOT:?PDK_ROOT must name the kit root}/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
out=build/sta
mkdir -p "$out"
[ -f "$liberty" ] || { echo "sta: no Liberty at $liberty" >&2; exit 1; }

# abc hangs under a long TMPDIR or with TERM unset
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"

sed -e "s|{LIBERTY}|$liberty|g" -e "s|{NETLIST}|$out/deltank_logic.v|g" -e "s|{CONSTR}|scripts/sta/abc.constr|g" \
  scripts/sta/synth.ys > "$out/synth.ys"
yosys -q -l "$out/yosys.log" -s "$out/synth.ys" >/dev/null

STA_LIBERTY="$liberty" STA_NETLIST="$out/deltank_logic.v" STA_SDC=scripts/sta/deltank_logic.sdc \
  sta -no_init -no_splash -exit scripts/sta/timing.tcl > "$out/timing.log" 2>&1 || { cat "$out/timing.log" >&2; exit 1; }

grep -E "^Chip area|cells$" "$out/yosys.log" | tail -2
grep -E "^(setup|hold)_slack_ns = " "$out/timing.log" || { echo "sta: no slack in $out/timing.log" >&2; exit 1; }
