#!/usr/bin/env bash
# ARKOSE-BIAS reset test runner
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/reset}"
mkdir -p "$work"

# Compile the SAR and its test
echo "reset: compiling in $work"
iverilog -g2012 -Wall -Wno-timescale -o "$work/reset_tb.vvp" "$root/benches/reset_tb.sv" "$root/rtl/ab_sar.sv"

# Run it line by line, failing on a fatal error or a missing figure
echo "reset: running"
stdbuf -oL vvp -n "$work/reset_tb.vvp" | tee "$work/reset.log"
grep -q "^unknown_outputs = " "$work/reset.log" || { echo "reset: no figure printed"; exit 1; }
