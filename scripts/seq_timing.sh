#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
netlist=$1
out=$2
spef=${3:-}
liberty_dir=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/lib
mkdir -p "$out"

# One Liberty corner a session, so that no corner's clock latency leaks into another's.
for corner in slow:ss_n40C_1v28 fast:ff_n40C_1v65; do
  name=${corner%%:*}
  log=$out/timing_$name.log
  if ! env SEQ_LIBERTY=$liberty_dir/sky130_fd_sc_hd__${corner#*:}.lib SEQ_NETLIST=$netlist \
      SEQ_SDC=$root/flow/wake_seq/wake_seq.sdc ${spef:+SEQ_SPEF=$spef} \
      sta -no_init -no_splash -exit "$root/flow/wake_seq/timing.tcl" > "$log" 2>&1; then
    grep -i "error" "$log" | cut -c1-200 >&2 || true
    echo "seq_timing: OpenSTA failed at the $name corner, see $log" >&2
    exit 1
  fi

  echo "liberty_$name: sky130_fd_sc_hd__${corner#*:}"
  for figure in setup_slack hold_slack gating_hold_sync_gate gating_hold_core_gate \
      gating_hold_output_gate; do
    value=$(sed -n "s/^${figure}_ns = \(-\?[0-9][0-9.]*\)$/\1/p" "$log")
    if [ -z "$value" ]; then
      echo "seq_timing: no ${figure}_ns in $log" >&2
      exit 1
    fi
    echo "${figure}_${name}_ns = $value"
  done
done
