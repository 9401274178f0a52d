#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_dqs_gate_tb.sh   Committed gate and setup decks match their generator
# ----------------------------------------------------------------------------
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
generator=tools/dqs_gate_tb.py
decks="benches/dqs_gate_tb.sp benches/model_setup.sp"

fail() {
    echo "FAIL test_dqs_gate_tb: $*"
    echo "0 passed, 1 failed"
    exit 1
}

command -v python3 > /dev/null || fail "python3 not found, so the generated decks cannot be checked"
[ -f "$root/$generator" ] || fail "$generator is missing"
for deck in $decks; do
    [ -f "$root/$deck" ] || fail "$deck is missing"
done

scratch=$(mktemp -d) || fail "no temporary folder"
trap 'rm -rf "$scratch"' EXIT

# The generator writes the setup deck beside the gate testbench
if ! output=$(python3 "$root/$generator" "$scratch/dqs_gate_tb.sp" 2>&1); then
    fail "$generator stopped with an error: $output"
fi
for deck in $decks; do
    if ! cmp -s "$scratch/$(basename "$deck")" "$root/$deck"; then
        diff "$root/$deck" "$scratch/$(basename "$deck")" | head -10
        fail "$deck differs from what $generator writes (make gate-bench rewrites it)"
    fi
done

echo "1 passed, 0 failed"
