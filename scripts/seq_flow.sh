#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
run=$root/build/seq_flow
results=$run/results/sky130hd/wake_seq/base
logs=$run/logs/sky130hd/wake_seq/base
leakage_liberty=sky130_fd_sc_hd__ff_100C_1v65

fail() {
  echo "seq_flow: $*" >&2
  exit 1
}

# Yosys's abc can hang on a long TMPDIR.
export TMPDIR=/tmp

# FLOW
rm -rf "$run"
mkdir -p "$run"
start=$(date +%s)
if ! make -C "$run" -f "${FLOW_HOME:-/opt/orfs/flow}/Makefile" \
    DESIGN_CONFIG="$root/flow/wake_seq/config.mk" WORK_HOME="$run" > "$run/flow.log" 2>&1; then
  grep -E "ERROR|Error" "$run/flow.log" | cut -c1-200 | tail -20 >&2
  fail "the flow failed, see $run/flow.log"
fi
echo "flow_wall_time: $(( $(date +%s) - start )) s"

# The resizer must have left the clock gates' kit cells as clock_gate_sky130.sv places them.
for gate in sync_gate core_gate output_gate; do
  for cell in dlrtn_1:latch and2_1:clock_and; do
    grep -q "sky130_fd_sc_hd__${cell%%:*} \\\\$gate\.${cell#*:} " "$results/6_final.v" ||
      fail "$gate.${cell#*:} is no longer a sky130_fd_sc_hd__${cell%%:*} in 6_final.v"
  done
done

# ROUTING
violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
  "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"
[[ $violations =~ ^[0-9]+$ ]] || fail "DRC count '$violations' in $logs/5_2_route.json"
echo "route_violations = $violations"

# TIMING
"$root/scripts/seq_timing.sh" "$results/6_final.v" "$run" "$results/6_final.spef"

# LEAKAGE
# ff_100C_1v65 bounds the leakage at 70 C; the -40 C Liberty reads about a thousand times low.
SEQ_LIBERTY=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib/$leakage_liberty.lib \
  SEQ_NETLIST=$results/6_final.v sta -no_init -no_splash -exit "$root/flow/wake_seq/leakage.tcl" \
  > "$run/leakage.log" 2>&1 || fail "OpenSTA failed on the leakage, see $run/leakage.log"
for figure in cells area_um2 leakage_nw; do
  grep -q "^$figure = [0-9]" "$run/leakage.log" || fail "no $figure in $run/leakage.log"
done
echo "leakage_liberty: $leakage_liberty, a bound for 70 C"
echo "cells: $(sed -n 's/^cells = //p' "$run/leakage.log"), $(sed -n 's/^area_um2 = //p' "$run/leakage.log") um2, without tap and fill cells"
grep "^leakage_nw = " "$run/leakage.log"
