#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# test_dqs_gate_tb.sh   Committed gate testbench matches its generator
# ----------------------------------------------------------------------------
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
generator=tools/dqs_gate_tb.py
deck=benches/dqs_gate_tb.sp

fail() {
    echo "FAIL test_dqs_gate_tb: $*"
    echo "0 passed, 1 failed"
    exit 1
}

command -v python3 > /dev/null || fail "python3 not found, so $deck cannot be checked"
[ -f "$root/$generator" ] || fail "$generator is missing"
[ -f "$root/$deck" ] || fail "$deck is missing"

scratch=$(mktemp) || fail "no temporary file"
trap 'rm -f "$scratch"' EXIT

if ! output=$(python3 "$root/$generator" "$scratch" 2>&1); then
    fail "$generator stopped with an error: $output"
fi
if ! cmp -s "$scratch" "$root/$deck"; then
    diff "$root/$deck" "$scratch" | head -10
    fail "$deck differs from what $generator writes (make gate-bench rewrites it)"
fi

echo "1 passed, 0 failed"
