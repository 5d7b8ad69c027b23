#!/usr/bin/env bash
#------------------------------------------------------------------------------
# sequencer_reset.sh  Icarus reset test of the sequencer
#------------------------------------------------------------------------------
# Usage: tests/sequencer_reset.sh [netlist.v]
# With a gate-level netlist the kit's cell models are compiled in as well.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# sources
if [ $# -ge 1 ]; then
  sources=("$1" "$pdk/sg13g2_stdcell.v" "$pdk/sg13g2_udp.v")
else
  sources=("$root/rtl/sequencer.sv")
fi

# compile and run
# Icarus answers 'sorry' to the specify paths of the kit's models. Those
# lines are dropped because the test runs without timing.
if ! iverilog -g2012 -o "$work/sim" -s sequencer_reset_tb \
     "$root/tests/sequencer_reset_tb.sv" "${sources[@]}" 2> "$work/compile.txt"; then
  cat "$work/compile.txt" >&2
  exit 1
fi
grep -v 'sorry: ifnone with an edge-sensitive path' "$work/compile.txt" >&2 || true
vvp -n "$work/sim" | tee "$work/out.txt"

# The figures are only valid if the sequence ran to its last line.
grep -q '^end of sequence$' "$work/out.txt" || { echo "simulation did not finish" >&2; exit 1; }
grep -q '^unknown_outputs = [0-9]*$' "$work/out.txt"
grep -q '^edge_failures = [0-9]*$' "$work/out.txt"
