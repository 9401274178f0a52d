#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run_unit.sh   Run every unit test and total the counts
# ----------------------------------------------------------------------------
set -uo pipefail

passed=0 failed=0
[ $# -gt 0 ] || { echo "run_unit: no unit tests were built" >&2; echo "0 passed, 1 failed"; exit 1; }

for test in "$@"; do
    output=$("$test" 2>&1)
    status=$?
    last=$(printf '%s\n' "$output" | tail -n 1)
    if [[ $last =~ ^([0-9]+)\ passed,\ ([0-9]+)\ failed$ ]]; then
        passed=$((passed + BASH_REMATCH[1]))
        failed=$((failed + BASH_REMATCH[2]))
        [ $status -eq 0 ] || [ "${BASH_REMATCH[2]}" -gt 0 ] || failed=$((failed + 1))
    else
        # A crash or a missing summary counts as a failure
        failed=$((failed + 1))
        last="no summary line, exit $status"
    fi
    printf '%-40s %s\n' "$(basename "$test")" "$last"
    [ $status -eq 0 ] || printf '%s\n' "$output" | grep -E '^FAIL|error' | head -20
done

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
