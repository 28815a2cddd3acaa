#!/usr/bin/env bash
# Scrambler testbench and reset test in Icarus; prints the logic figures.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"
iverilog -g2012 -o "$out/dem_scrambler_tb.vvp" "$root/rtl/dem_scrambler.sv" "$root/benches/logic/dem_scrambler_tb.sv"
vvp -n "$out/dem_scrambler_tb.vvp" | tee "$out/dem_scrambler_tb.log"
grep -q '^failures = ' "$out/dem_scrambler_tb.log"
grep -q '^pair_error_pct = ' "$out/dem_scrambler_tb.log"
