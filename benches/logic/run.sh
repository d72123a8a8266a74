#!/usr/bin/env bash
# ==============================================================================
# run: logic bench and reset test of the sequencer, Icarus
# ==============================================================================
# from the root: bash benches/logic/run.sh [--view lockstrap3] [folder]; exit 1 if a run fails
set -euo pipefail
cd "$(dirname "$0")/../.."
root=$PWD
view=lockstrap
if [ "${1:-}" = --view ]; then
  case ${2:-} in
    lockstrap|lockstrap3) view=$2 ;;
    *) echo "logic: no view '${2:-}' (lockstrap or lockstrap3)" >&2; exit 1 ;;
  esac
  shift 2
fi
out=${1:-${SIGNOFF_DIR:-}}
[ -n "$out" ] || { echo "logic: no run folder (argument or SIGNOFF_DIR)" >&2; exit 1; }
mkdir -p "$out"
out=$(cd "$out" && pwd)

fail() { echo "logic: $*" >&2; exit 1; }

for t in iverilog vvp yosys; do
  command -v "$t" >/dev/null || fail "$t is not on PATH"
done
[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
kit=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
for f in "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v"; do
  [ -f "$f" ] || fail "kit model $f is missing"
done

# ---- netlist: tools/ls_seq.ys in a folder of its own -------------------------
syn=$out/syn
rm -rf "$syn"
mkdir -p "$syn"
ln -s "$root/rtl" "$syn/rtl"
(cd "$syn" && TMPDIR=${TMPDIR:-/tmp} yosys -q -s "$root/tools/ls_seq.ys") \
  >"$out/yosys.log" 2>&1 || { cat "$out/yosys.log" >&2; fail "synthesis failed"; }
netlist=$syn/build/ls_seq.v
[ -s "$netlist" ] || fail "synthesis wrote no netlist"

# ---- one run: compile, simulate, pass its figure lines on --------------------
# run NAME TOP SEQ FIGURE [defines]
run() {
  local name=$1 top=$2 seq=$3 figure=$4
  shift 4
  local log=$out/$name.log
  iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 "$@" -I verilog -s "$top" \
    -o "$out/$name.vvp" "benches/logic/$top.sv" "verilog/$view.v" "$seq" \
    "$kit/primitives.v" "$kit/sky130_fd_sc_hd.v" >"$out/$name.compile.log" 2>&1 \
    || { cat "$out/$name.compile.log" >&2; fail "$name: compile error"; }
  vvp -n "$out/$name.vvp" >"$log" 2>&1 || { cat "$log" >&2; fail "$name: simulation failed"; }
  [ "$(grep -cE "^$figure = [0-9]+$" "$log")" = 1 ] \
    || { cat "$log" >&2; fail "$name: no single '$figure = N' line"; }
  grep -E "^(FAIL|UNKNOWN)" "$log" | sed "s/^/$name: /" >&2 || true
  grep -E "^[a-z_]+ = [0-9]+$" "$log"
}

# ---- logic bench: the view, RTL and netlist; reset test: RTL and netlist -----
if [ "$view" = lockstrap3 ]; then
  # the same sequencer: its reset test is the two-pin view's
  run bench3_rtl     tb_lockstrap rtl/ls_seq.sv failures -DLOCKSTRAP3
  run bench3_rtl_pwr tb_lockstrap rtl/ls_seq.sv failures -DLOCKSTRAP3 -DUSE_POWER_PINS
  run bench3_netlist tb_lockstrap "$netlist"    failures -DLOCKSTRAP3
  exit 0
fi
run bench_rtl     tb_lockstrap rtl/ls_seq.sv failures
run bench_rtl_pwr tb_lockstrap rtl/ls_seq.sv failures -DUSE_POWER_PINS
run bench_netlist tb_lockstrap "$netlist"    failures
run reset_rtl     tb_reset     rtl/ls_seq.sv unknown_outputs
run reset_netlist tb_reset     "$netlist"    unknown_outputs
