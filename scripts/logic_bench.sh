#!/usr/bin/env bash
# Sequencer logic bench
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/logic
mkdir -p "$work"
rm -f "$work"/*.vvp "$work"/*.log

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# compile and run one bench, keeping its log
run_bench() {
    local top=$1
    shift
    echo "logic_bench: compiling $top"
    iverilog -g2012 -Wall -s "$top" -o "$work/$top.vvp" "$@" || fail "iverilog failed on $top"
    echo "logic_bench: running $top"
    vvp -n "$work/$top.vvp" | tee "$work/$top.log" | sed 's/^/  /' \
        || fail "vvp failed on $top, see $work/$top.log"
}

# read one number from the RESULT line of a log
result() {
    local log=$1 name=$2 value
    value=$(awk -v name="$name" '$1 == "RESULT" {
        for (i = 2; i < NF; i += 2) if ($i == name) print $(i + 1)
    }' "$log")
    [[ $value =~ ^[0-9]+$ ]] || fail "no $name in $log"
    echo "$value"
}

run_bench gc_ctrl_tb "$root/rtl/gc_ctrl.sv" "$root/tb/logic/gc_ctrl_model.sv" \
    "$root/tb/logic/gc_ctrl_tb.sv"
compares=$(result "$work/gc_ctrl_tb.log" compares)
mismatches=$(result "$work/gc_ctrl_tb.log" mismatches)

run_bench gc_ctrl_reset_tb "$root/rtl/gc_ctrl.sv" "$root/tb/logic/gc_ctrl_reset_tb.sv"
checks=$(result "$work/gc_ctrl_reset_tb.log" checks)
unknown_outputs=$(result "$work/gc_ctrl_reset_tb.log" unknown_outputs)

# refuse a bench that stopped early
(( compares >= 250000 )) || fail "only $compares comparisons were made"
(( checks >= 2500 )) || fail "only $checks reset checks were made"

echo "logic_bench: $compares comparisons and $checks reset checks done"
echo "mismatches = $mismatches"
echo "unknown_outputs = $unknown_outputs"
