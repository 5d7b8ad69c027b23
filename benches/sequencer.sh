#!/usr/bin/env bash
#------------------------------------------------------------------------------
# sequencer.sh  sequencer benches on the RTL and the gates
#------------------------------------------------------------------------------
# Usage: benches/sequencer.sh GATE_NETLIST
# Runs the Icarus reset test and the self-checking bench around the model,
# each on the RTL and on the gate netlist, and prints the sums.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
gates=${1:?gate netlist}
[ -f "$gates" ] || { echo "missing gate netlist: $gates" >&2; exit 1; }
cells=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# value NAME FILE: the number printed as 'NAME = N', or a failure
value() {
  local line
  line=$(grep -E "^$1 = [0-9]+$" "$2") || { echo "no $1 in $2" >&2; exit 1; }
  echo "${line##* = }"
}

# reset test
bash "$root/tests/sequencer_reset.sh" > "$work/reset_rtl.txt"
bash "$root/tests/sequencer_reset.sh" "$gates" > "$work/reset_gates.txt"

# bench around the model
# Icarus answers 'sorry' to the specify paths of the kit's models; the bench
# runs without timing, so those lines are dropped.
run_bench() {
  local name=$1; shift
  if ! iverilog -g2012 -o "$work/$name" -s sequencer_bench_tb \
       "$root/tests/sequencer_bench_tb.sv" "${MODEL_SOURCES[@]}" "$@" 2> "$work/$name.compile"; then
    cat "$work/$name.compile" >&2
    exit 1
  fi
  grep -v 'sorry: ifnone with an edge-sensitive path' "$work/$name.compile" >&2 || true
  vvp -n "$work/$name" +seed=1 > "$work/$name.txt"
  grep -q '^end of sequence$' "$work/$name.txt" || { cat "$work/$name.txt" >&2; echo "$name did not finish" >&2; exit 1; }
}

# model sources in compile order
model=${SEQUENCER_MODEL:-$root/model}
[ -f "$model/files.f" ] || { echo "missing model file list: $model/files.f" >&2; exit 1; }
mapfile -t MODEL_SOURCES < <(sed "s|^model/|$model/|" "$model/files.f")
run_bench bench_rtl "$root/rtl/sequencer.sv"
run_bench bench_gates "$gates" "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v"

# figures
for name in reset_rtl reset_gates bench_rtl bench_gates; do
  sed "s/^/$name: /" "$work/$name.txt" | grep -v ' = ' || true
done
echo "rtl_failures = $(value failures "$work/bench_rtl.txt")"
echo "gate_failures = $(value failures "$work/bench_gates.txt")"
echo "failures = $(( $(value failures "$work/bench_rtl.txt") + $(value failures "$work/bench_gates.txt") ))"
echo "checks = $(( $(value checks "$work/bench_rtl.txt") + $(value checks "$work/bench_gates.txt") ))"
for name in operations reads writes computes held_pairs resets mode_changes; do
  echo "$name = $(( $(value $name "$work/bench_rtl.txt") + $(value $name "$work/bench_gates.txt") ))"
done
echo "edge_failures = $(( $(value edge_failures "$work/reset_rtl.txt") + $(value edge_failures "$work/reset_gates.txt") ))"
echo "unknown_outputs = $(( $(value unknown_outputs "$work/reset_rtl.txt") + $(value unknown_outputs "$work/reset_gates.txt") ))"
