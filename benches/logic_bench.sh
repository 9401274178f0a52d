#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_bench.sh   Logic bench on the link model and reset test
# ----------------------------------------------------------------------------
set -euo pipefail

# One group, so an edit during a run cannot change what runs next
{
root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/runs/link/logic_bench}
mkdir -p "$dir"

fail() {
    echo "logic_bench: $*" >&2
    exit 1
}

# Exactly one "NAME = integer" line in FILE
figure() {
    local name=$1 file=$2 values
    values=$(awk -v key="$name" '$1 == key && $2 == "=" { print $3 }' "$file")
    [ "$(printf '%s\n' "$values" | grep -c .)" -eq 1 ] || fail "no single $name line in $file"
    [[ $values =~ ^[0-9]+$ ]] || fail "$name is '$values' in $file, not a count"
    echo "$values"
}

# ----------------------------------------------------------------------------
# Tools and parameters
# ----------------------------------------------------------------------------

"$root/benches/build.sh" tools logic-model >&2 || fail "the build of tools and logic-model failed"

params=$root/tests/cases/model/params_slow.txt
[ -f "$params" ] || fail "the recorded parameter file $params is missing"

# ----------------------------------------------------------------------------
# Logic bench on the model
# ----------------------------------------------------------------------------

status=0
"$root/build/bin/kg_logic_bench" --params "$params" > "$dir/logic_bench.txt" 2> "$dir/logic_bench.err" || status=$?
cat "$dir/logic_bench.txt" "$dir/logic_bench.err" >&2
[ "$status" -eq 0 ] || fail "kg_logic_bench exited with $status"
failures=$(figure logic_failures "$dir/logic_bench.txt")
cases=$(figure logic_cases "$dir/logic_bench.txt")
quiet_misses=$(figure offset_residual_misses "$dir/logic_bench.txt")
listed=$(grep -c '^# case ' "$dir/logic_bench.txt" || true)
[ "$listed" -eq "$cases" ] || fail "$listed case lines for logic_cases = $cases"

# ----------------------------------------------------------------------------
# Reset test in Icarus
# ----------------------------------------------------------------------------

status=0
"$root/benches/logic_reset.sh" > "$dir/logic_reset.txt" || status=$?
[ "$status" -eq 0 ] || fail "logic_reset.sh exited with $status"
unknown=$(figure reset_unknown_outputs "$dir/logic_reset.txt")

echo "failures = $failures"
echo "cases = $cases"
echo "offset_residual_misses = $quiet_misses"
echo "reset_unknown_outputs = $unknown"
exit 0
}
