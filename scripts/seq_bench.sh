#!/usr/bin/env bash
# The sequencer's bench in Icarus: the RTL, then the routed netlist against it
set -euo pipefail

out=${1:-${SIGNOFF_DIR:-build/seq_bench}}
root=$(pwd)
cells=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
mkdir -p "$out"

figure() {
    local log=$1 name=$2 value
    value=$(sed -n "s/^$name = \([-0-9.e+]*\)\$/\1/p" "$log" | tail -n 1)
    if [ -z "$value" ]; then
        echo "seq_bench: no '$name' in $log" >&2
        exit 1
    fi
    echo "$value"
}

run_bench() {
    local name=$1; shift
    iverilog -g2012 -Wall -I "$root/model" -o "$out/$name.vvp" "$@" \
        "$root/model/gyrail_model.sv" "$root/benches/seq_bench.sv" 2> "$out/$name.compile.log" || {
        cat "$out/$name.compile.log" >&2; echo "seq_bench: $name does not compile" >&2; exit 1; }
    vvp -n "$out/$name.vvp" +trace="$out/$name.trace" > "$out/$name.log" || {
        tail -n 20 "$out/$name.log" >&2; echo "seq_bench: $name stopped" >&2; exit 1; }
    [ "$(figure "$out/$name.log" bench_complete)" = 1 ]
}

# RTL
run_bench rtl "$root/rtl/gyrail_seq.sv"
grep -E '^(FAIL|UNKNOWN)' "$out/rtl.log" | head -n 20 || true
for name in bias_wait_us hand_wait_us hand_wait_down_us seg_wait_us ack_lead_ns vcore_min_v vcore_max_v; do
    echo "$name = $(figure "$out/rtl.log" "$name")"
done
rtl_failures=$(figure "$out/rtl.log" failures)
rtl_unknown=$(figure "$out/rtl.log" unknown_outputs)
echo "rtl_failures = $rtl_failures"
echo "rtl_unknown_outputs = $rtl_unknown"

# routed netlist from the flow
bash "$root/scripts/seq_flow.sh" "$out/flow" > "$out/flow.log" 2>&1 || {
    tail -n 20 "$out/flow.log" >&2; echo "seq_bench: the flow failed" >&2; exit 1; }
netlist=$(sed -n 's/^# routed netlist: //p' "$out/flow.log" | tail -n 1)
[ -s "$netlist" ] || { echo "seq_bench: no routed netlist in $out/flow.log" >&2; exit 1; }
# the routed netlist has no timescale of its own and takes the cell models' one
run_bench routed "$cells/sg13g2_stdcell.v" "$cells/sg13g2_udp.v" "$netlist"
grep -E '^(FAIL|UNKNOWN)' "$out/routed.log" | head -n 20 || true
routed_failures=$(figure "$out/routed.log" failures)
routed_unknown=$(figure "$out/routed.log" unknown_outputs)
echo "routed_failures = $routed_failures"
echo "routed_unknown_outputs = $routed_unknown"

# cycle by cycle against the RTL
rtl_lines=$(wc -l < "$out/rtl.trace")
[ "$rtl_lines" -gt 1000 ] || { echo "seq_bench: the RTL trace has $rtl_lines lines" >&2; exit 1; }
mismatches=$(awk 'NR == FNR { line[FNR] = $0; lines = FNR; next }
    { if (line[FNR] != $0) count++; routed = FNR }
    END { if (lines > routed) count += lines - routed; print count + 0 }' "$out/rtl.trace" "$out/routed.trace")
echo "routed_trace_lines = $(wc -l < "$out/routed.trace")"
echo "routed_mismatches = $mismatches"

echo "failures = $((rtl_failures + routed_failures + mismatches))"
echo "unknown_outputs = $((rtl_unknown + routed_unknown))"
