#!/usr/bin/env bash
# ARKOSE-BIAS logic bench runner
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
mkdir -p "$work"

# Compile the model with the ideal block tables and the real SAR
echo "logic: compiling in $work"
iverilog -g2012 -Wall -Wno-timescale -I "$root/benches/lib/logic_parameters" -I "$root/model" \
    -s logic_tb -o "$work/logic_tb.vvp" \
    "$root/model/ab_reference_model.sv" "$root/model/ab_trim_dac_model.sv" \
    "$root/model/ab_replica_model.sv" "$root/model/ab_comparison_model.sv" \
    "$root/model/ab_bias_model.sv" "$root/rtl/ab_sar.sv" "$root/benches/logic_tb.sv"

# Run it line by line, failing on a fatal error or a missing figure
echo "logic: running"
stdbuf -oL vvp -n "$work/logic_tb.vvp" | tee "$work/logic.log"
for figure in checks failures; do
    grep -q "^$figure = " "$work/logic.log" || { echo "logic: no $figure printed"; exit 1; }
done
