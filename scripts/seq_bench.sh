#!/bin/bash
set -euo pipefail

out=${SIGNOFF_DIR:-build/seq}
mkdir -p "$out"

stop() {
    echo "seq_bench: $1" >&2
    exit 1
}

# BUILD
if ! make -s seq-bench-build > "$out/seq_build.log" 2>&1; then
    tail -n 30 "$out/seq_build.log" >&2
    stop "build failed, see $out/seq_build.log"
fi

# SIMULATIONS
run() {
    local name=$1
    shift
    if ! timeout 600 "$@" > "$out/$name.log" 2>&1; then
        grep -m 20 -i "error\|fail" "$out/$name.log" >&2 || true
        stop "$name did not run to its end, see $out/$name.log"
    fi
}

run rtl_bench build/seq/rtl/wake_seq_tb
run gates_bench vvp -n build/seq/gates_tb.vvp
run rtl_reset vvp -n build/seq/rtl_reset.vvp
run gates_reset vvp -n build/seq/gates_reset.vvp

# FIGURES
# Each run must print each of its figures exactly once, as a whole number.
figure() {
    local values
    values=$(grep -E "^$2 = [0-9]+$" "$out/$1.log" | cut -d ' ' -f 3 || true)
    [ "$(grep -c . <<< "$values")" -eq 1 ] || stop "$1 printed no single figure $2"
    echo "$values"
}

failures=0
for name in rtl_bench gates_bench rtl_reset gates_reset; do
    count=$(figure $name failures)
    echo "$name: $count failed checks"
    grep "^checked" "$out/$name.log" | sed "s/^/$name: /" || true
    failures=$((failures + count))
done

unknown=0
for name in rtl_reset gates_reset; do
    count=$(figure $name unknown_outputs)
    echo "$name: $count outputs unknown"
    unknown=$((unknown + count))
done

echo "failures = $failures"
echo "unknown_outputs = $unknown"
