#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# sampler_mismatch.sh   Residual sampler offset after trim over seeds
# ----------------------------------------------------------------------------
# usage: benches/sampler_mismatch.sh
# Under signoff the corner, header, netlist and folder come from the
# SIGNOFF_* variables. Outside it the corner is KG_CORNER (default tt), the
# cells come from cells/ and the folder is runs/sampler_mismatch/<corner>.
# Only figure lines reach standard output.
set -euo pipefail

# Parsed whole before it runs, so an edit during a run changes nothing
{
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${SIGNOFF_DIR:-$root/runs/sampler_mismatch/$corner}
deck=$root/benches/sampler_mismatch.sp
bin=$root/build/bin

# Threshold mismatch of 27 mV for one fin, falling as 1/sqrt(fins), on every
# device of the sampler. The capture latch stays nominal.
sigma_mv=27
seeds=32

mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

fail() {
    echo "sampler_mismatch: $*" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Tools and netlist
# ----------------------------------------------------------------------------

"$root/benches/build.sh" tools >&2
for tool in kg_mismatch seed_summary; do
    [ -x "$bin/$tool" ] || fail "no $bin/$tool"
done

if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
    cp "$SIGNOFF_NETLIST" "$dir/slice_cells.spice"
else
    cat "$root/cells/sampler.sp" "$root/cells/capture_latch.sp" > "$dir/slice_cells.spice"
fi

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

table=$dir/seeds.txt
residuals=$dir/residual.txt
raws=$dir/raw.txt
printf '# seed code raw_mv residual_mv (%s, %s mV for one fin)\n' "$corner" "$sigma_mv" > "$table"
echo "# seed residual_mv" > "$residuals"
echo "# seed raw_mv" > "$raws"

done_seeds=0
failed=0
for seed in $(seq 1 $seeds); do
    run=$dir/seed_$(printf '%02d' "$seed")
    rm -rf "$run"
    mkdir -p "$run"

    if ! "$bin/kg_mismatch" --seed "$seed" --sigma-mv "$sigma_mv" --list "$run/shifts.txt" \
            --subckt sampler "$dir/slice_cells.spice" "$run/slice_cells.spice" >&2; then
        echo "sampler_mismatch: seed $seed: no mismatched netlist" >&2
        failed=$((failed + 1))
        continue
    fi
    echo ".param seed=$seed" > "$run/seed.spice"
    cp "$deck" "$run/sampler_mismatch.sp"

    if ! "$root/benches/ngrun.sh" "$corner" "$run/sampler_mismatch.sp" "$run" >&2; then
        failed=$((failed + 1))
        continue
    fi

    log=$run/sampler_mismatch.log
    if ! grep -qx 'mismatch PASS' "$log"; then
        echo "sampler_mismatch: seed $seed failed its checks, see $log" >&2
        grep -E '^mismatch FAIL' "$log" | head -5 >&2 || true
        failed=$((failed + 1))
        continue
    fi
    result=$(grep -E '^mismatch_result ' "$log" || true)
    number='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'
    if [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ] \
        || ! [[ $result =~ ^mismatch_result\ code\ ([0-9]+)\ raw_mv\ ($number)\ residual_mv\ ($number)$ ]]; then
        echo "sampler_mismatch: seed $seed: unreadable result line in $log" >&2
        failed=$((failed + 1))
        continue
    fi
    code=${BASH_REMATCH[1]} raw=${BASH_REMATCH[2]} residual=${BASH_REMATCH[5]}
    grep -E '^mismatch (raw|residual) .* end of its search range' "$log" \
        | sed "s/^mismatch/sampler_mismatch: seed $seed:/" >&2 || true

    echo "$seed $code $raw $residual" >> "$table"
    echo "$seed $residual" >> "$residuals"
    echo "$seed $raw" >> "$raws"
    done_seeds=$((done_seeds + 1))
done

# ----------------------------------------------------------------------------
# Figures and summary
# ----------------------------------------------------------------------------

# CPU time of every child so far, user and system; times must not run in a
# pipe, whose subshell has no children
times > "$dir/times.txt"
cpu=$(awk 'NR == 2 {
    split($1, u, /[ms]/); split($2, s, /[ms]/)
    printf "%.1f", u[1]*60 + u[2] + s[1]*60 + s[2]
}' "$dir/times.txt")

if [ $failed -gt 0 ]; then
    echo "seeds = $done_seeds"
    fail "$failed of $seeds seeds failed at $corner ($cpu CPU seconds)"
fi

"$bin/seed_summary" "$residuals" residual_offset_mv $seeds
echo "seeds = $done_seeds"

{
    echo "sampler_mismatch: $corner, $seeds seeds, $sigma_mv mV for one fin, $cpu CPU seconds"
    "$bin/seed_summary" "$raws" raw_offset_mv $seeds 2>&1 >/dev/null | sed 's/^/sampler_mismatch: /'
    awk '!/^#/ { n[$2]++ } END {
        line = "sampler_mismatch: trim codes used (code x seeds):"
        for (c = 0; c < 64; c++) if (c in n) line = line " " c "x" n[c]
        print line
    }' "$table"
    echo "sampler_mismatch: table in $table"
} >&2

source "$root/benches/cpu_time.sh"
print_cpu_minutes
exit
}
