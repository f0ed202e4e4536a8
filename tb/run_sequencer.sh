#!/usr/bin/env bash
# Sequencer testbench in Icarus; prints failures and unknown_outputs
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${SIGNOFF_DIR:-$root/build/tb}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/tb_sequencer.vvp" "$root/rtl/sequencer.sv" "$root/tb/tb_sequencer.sv"
vvp -n "$work/tb_sequencer.vvp" > "$work/tb_sequencer.log"
cat "$work/tb_sequencer.log"

# a run that stopped early has no summary lines
for figure in failures unknown_outputs checks; do
  grep -Eq "^$figure = [0-9]+$" "$work/tb_sequencer.log" || { echo "testbench summary has no $figure line" >&2; exit 1; }
done
