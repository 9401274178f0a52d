#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dq_rx_mismatch.sh   Combined dq_rx and sampler offset trim over seeds
# ----------------------------------------------------------------------------
# usage: benches/dq_rx_mismatch.sh [FOLDER]
# Under signoff the corner, header and netlist come from the SIGNOFF_*
# variables. Outside it the corner is KG_CORNER (default tt) and the cells
# come from cells/. The folder defaults to SIGNOFF_DIR, else
# runs/dq_rx_mismatch/<corner>. KG_DQ_JOBS (default 1) runs that many seeds
# side by side. Only figure lines reach standard output, and the CPU seconds
# go to standard error.
set -euo pipefail

# Parsed whole before it runs, so an edit during a run changes nothing
{
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${1:-${SIGNOFF_DIR:-$root/runs/dq_rx_mismatch/$corner}}
jobs=${KG_DQ_JOBS:-1}
deck=$root/benches/dq_rx_mismatch.sp
bin=$root/build/bin

# Threshold mismatch of 27 mV for one fin, falling as 1/sqrt(fins), on every
# device of dq_rx and of the sampler. The capture latch stays nominal.
sigma_mv=27
seeds=32

# Trim range runs: unshifted cells held at the end codes, known answer of
# seed 16 (an ideal offset near zero at code 32)
range_codes="0 63"
range_seed=16

mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

fail() {
    echo "dq_rx_mismatch: $*" >&2
    exit 1
}

[[ $jobs =~ ^[1-9][0-9]*$ ]] || fail "KG_DQ_JOBS '$jobs' is not a positive count"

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
    cat "$root/cells/dq_rx.sp" "$root/cells/sampler.sp" "$root/cells/capture_latch.sp" > "$dir/slice_cells.spice"
fi

# An unshifted copy of dq_rx under its own name measures the gain
awk '
    { word1 = tolower($1); word2 = tolower($2) }
    word1 == ".subckt" && word2 == "dq_rx" { inside = 1; found++; $2 = "dq_rx_nominal" }
    inside && word1 == ".ends" { $2 = "dq_rx_nominal"; print; inside = 0; next }
    inside { print }
    END { exit found == 1 ? 0 : 1 }
' "$dir/slice_cells.spice" > "$dir/dq_rx_nominal.spice" || fail "the netlist must define dq_rx exactly once"

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------

run_seed() {
    local seed=$1 run
    run=$dir/seed_$(printf '%02d' "$seed")
    rm -rf "$run"
    mkdir -p "$run"
    "$bin/kg_mismatch" --seed "$seed" --sigma-mv "$sigma_mv" --list "$run/shifts.txt" \
        --subckt dq_rx --subckt sampler "$dir/slice_cells.spice" "$run/slice_cells.spice" > "$run/mismatch.out" 2>&1 \
        || { echo "seed $seed: no mismatched netlist" > "$run/failed"; return; }
    echo "* no gain copies in a seed run" > "$run/gain_copies.spice"
    echo ".param seed=$seed fixed_code=-1" > "$run/seed.spice"
    cp "$deck" "$run/dq_rx_mismatch.sp"
    "$root/benches/ngrun.sh" "$corner" "$run/dq_rx_mismatch.sp" "$run" > "$run/ngrun.out" 2>&1 \
        || echo "seed $seed: ngspice failed, see $run" > "$run/failed"
}

# The trim range is measured here with dq_rx in front, at the corner, so a
# changed sampler never leaves a stale range behind.
run_range() {
    local code=$1 run
    run=$dir/range_$(printf '%02d' "$code")
    rm -rf "$run"
    mkdir -p "$run"
    cat "$dir/slice_cells.spice" "$dir/dq_rx_nominal.spice" > "$run/slice_cells.spice"
    cat > "$run/gain_copies.spice" <<'COPIES'
Vg_hi    g_hi   ref0   10m
Vg_lo    g_lo   ref0   -10m
Xg_hi    g_hi ref0 0 gp_hi gn_hi vdd 0 dq_rx_nominal
Xg_lo    g_lo ref0 0 gp_lo gn_lo vdd 0 dq_rx_nominal
COPIES
    echo ".param seed=$range_seed fixed_code=$code" > "$run/seed.spice"
    cp "$deck" "$run/dq_rx_mismatch.sp"
    "$root/benches/ngrun.sh" "$corner" "$run/dq_rx_mismatch.sp" "$run" > "$run/ngrun.out" 2>&1 \
        || echo "trim range at code $code: ngspice failed, see $run" > "$run/failed"
}

active=0
for task in $range_codes $(seq 1 $seeds | sed 's/^/seed/'); do
    case $task in
    seed*) run_seed "${task#seed}" & ;;
    *)     run_range "$task" & ;;
    esac
    active=$((active + 1))
    if [ $active -ge "$jobs" ]; then
        wait -n || true
        active=$((active - 1))
    fi
done
wait

table=$dir/seeds.txt
residuals=$dir/residual.txt
raws=$dir/raw_sampler.txt
printf '# seed code raw_mv residual_mv (%s, %s mV for one fin, offsets at the pad)\n' \
    "$corner" "$sigma_mv" > "$table"
echo "# seed residual_mv" > "$residuals"
echo "# seed raw_at_sampler_mv" > "$raws"

done_seeds=0
failed=0
number='[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?'

# ----------------------------------------------------------------------------
# Trim range
# ----------------------------------------------------------------------------

ranges=$dir/trim_range.txt
echo "# code pad_mv sampler_input_mv gain (unshifted cells, sampler_input_mv is outp - outn)" > "$ranges"
for code in $range_codes; do
    run=$dir/range_$(printf '%02d' "$code")
    log=$run/dq_rx_mismatch.log
    [ -f "$run/failed" ] && fail "$(cat "$run/failed")"
    grep -qx 'mismatch PASS' "$log" || fail "trim range at code $code failed its checks, see $log"
    result=$(grep -E '^mismatch_result ' "$log" || true)
    line=$(grep -E '^mismatch_range ' "$log" || true)
    gain_line=$(grep -E '^mismatch_gain ' "$log" || true)
    [[ $result =~ ^mismatch_result\ code\ $code\ raw_mv\ $number\ residual_mv\ $number$ ]] \
        || fail "trim range at code $code: unreadable result line in $log"
    [[ $gain_line =~ ^mismatch_gain\ ($number)$ ]] \
        || fail "trim range at code $code: unreadable gain line in $log"
    gain=${BASH_REMATCH[1]}
    [[ $line =~ ^mismatch_range\ code\ $code\ pad_mv\ ($number)\ sampler_mv\ ($number)$ ]] \
        || fail "trim range at code $code: unreadable range line in $log"
    pad=${BASH_REMATCH[1]} out=${BASH_REMATCH[4]}
    if grep -qE '^mismatch residual .* end of its search range' "$log"; then
        fail "trim range at code $code lies beyond the search range, see $log"
    fi
    echo "$code $pad $out $gain" >> "$ranges"
done

# The smaller end at the pad, referred to the sampler input by the unshifted
# gain as the seeds' offsets are. Code 0 must sit below Vref and code 63 above.
range_line=$(awk '!/^#/ { pad[$1] = $2; out[$1] = $3; gain = $4 }
    END {
        if (!(0 in pad) || !(63 in pad) || pad[0] >= 0 || pad[63] <= 0 || gain <= 0) exit 1
        low = -pad[0] < pad[63] ? -pad[0] : pad[63]
        printf "%.4f %.4f %.2f %.2f %.2f %.2f\n", low, low * gain, pad[0], pad[63], out[0], out[63]
    }' "$ranges") || fail "trim range ends in $ranges are missing or on the wrong side of Vref"
read -r range_pad_mv trim_range_mv pad_low pad_high out_low out_high <<< "$range_line"

# Both range runs hold the same unshifted copies, so their gains must agree
gain=$(awk '!/^#/ { g[++n] = $4 }
    END {
        if (n != 2 || g[1] <= 0 || g[2] <= 0) exit 1
        if (g[1] > 1.001 * g[2] || g[2] > 1.001 * g[1]) exit 1
        printf "%.5f\n", (g[1] + g[2]) / 2
    }' "$ranges") || fail "the gains of the two trim range runs in $ranges are missing or disagree"
for seed in $(seq 1 $seeds); do
    run=$dir/seed_$(printf '%02d' "$seed")
    log=$run/dq_rx_mismatch.log
    if [ -f "$run/failed" ]; then
        cat "$run/failed" >&2
        failed=$((failed + 1))
        continue
    fi
    if ! grep -qx 'mismatch PASS' "$log"; then
        echo "dq_rx_mismatch: seed $seed failed its checks, see $log" >&2
        grep -E '^mismatch FAIL' "$log" | head -5 >&2 || true
        failed=$((failed + 1))
        continue
    fi
    result=$(grep -E '^mismatch_result ' "$log" || true)
    if [ "$(printf '%s\n' "$result" | grep -c .)" -ne 1 ] \
        || ! [[ $result =~ ^mismatch_result\ code\ ([0-9]+)\ raw_mv\ ($number)\ residual_mv\ ($number)$ ]]; then
        echo "dq_rx_mismatch: seed $seed: unreadable result line in $log" >&2
        failed=$((failed + 1))
        continue
    fi
    code=${BASH_REMATCH[1]} raw=${BASH_REMATCH[2]} residual=${BASH_REMATCH[5]}
    grep -E '^mismatch (raw|residual) .* end of its search range' "$log" \
        | sed "s/^mismatch/dq_rx_mismatch: seed $seed:/" >&2 || true

    echo "$seed $code $raw $residual" >> "$table"
    echo "$seed $residual" >> "$residuals"
    awk -v s="$seed" -v r="$raw" -v g="$gain" 'BEGIN { printf "%s %.4f\n", s, r * g }' >> "$raws"
    done_seeds=$((done_seeds + 1))
done

# ----------------------------------------------------------------------------
# Figures and summary
# ----------------------------------------------------------------------------

times > "$dir/times.txt"
cpu=$(awk 'NR == 2 {
    split($1, u, /[ms]/); split($2, s, /[ms]/)
    printf "%.1f", u[1]*60 + u[2] + s[1]*60 + s[2]
}' "$dir/times.txt")

if [ $failed -gt 0 ]; then
    echo "dq_rx_seeds = $done_seeds"
    fail "$failed of $seeds seeds failed at $corner ($cpu CPU seconds)"
fi

"$bin/seed_summary" "$residuals" dq_rx_residual_mv $seeds 2> "$dir/residual_summary.txt" \
    || { cat "$dir/residual_summary.txt" >&2; fail "seed summary of the residuals failed"; }
cat "$dir/residual_summary.txt" >&2
echo "dq_rx_seeds = $done_seeds"

"$bin/seed_summary" "$raws" dq_rx_raw_at_sampler_mv $seeds > /dev/null 2> "$dir/raw_summary.txt" \
    || { cat "$dir/raw_summary.txt" >&2; fail "seed summary of the raw offsets failed"; }
cat "$dir/raw_summary.txt" >&2
sigma=$(sed -nE 's/.* sigma ([-+0-9.eE]+),.*/\1/p' "$dir/raw_summary.txt")
[[ $sigma =~ ^$number$ ]] || fail "no sigma in $dir/raw_summary.txt"

awk -v sigma="$sigma" -v range="$trim_range_mv" -v gain="$gain" '!/^#/ {
        if (n == 0 || $2 < low) low = $2
        if (n == 0 || $2 > high) high = $2
        if ($2 == 0 || $2 == 63) ends++
        n++
    }
    END {
        if (n == 0 || sigma <= 0) exit 1
        printf "dq_rx_trim_code_min = %d\n", low
        printf "dq_rx_trim_code_max = %d\n", high
        printf "dq_rx_trim_at_end = %d\n", ends
        printf "dq_rx_offset_sigma_mv = %.2f\n", sigma
        printf "dq_rx_trim_range_mv = %.2f\n", range
        printf "dq_rx_trim_ratio = %.2f\n", range / sigma
        printf "dq_rx_gain_dc = %.3f\n", gain
    }' "$table" || fail "no trim codes or offset sigma to report"

{
    echo "dq_rx_mismatch: $corner, $seeds seeds, $sigma_mv mV for one fin, $cpu CPU seconds"
    echo "dq_rx_mismatch: trim range at the pad $pad_low / +$pad_high mV (codes 0 / 63), smaller end $range_pad_mv mV, times the unshifted gain $trim_range_mv mV at the sampler input"
    echo "dq_rx_mismatch: outp - outn at those ends $out_low / +$out_high mV, offsets at the sampler are the raw pad offset times the unshifted gain"
    awk '!/^#/ { n[$2]++ } END {
        line = "dq_rx_mismatch: trim codes used (code x seeds):"
        for (c = 0; c < 64; c++) if (c in n) line = line " " c "x" n[c]
        print line
    }' "$table"
    echo "dq_rx_mismatch: table in $table"
} >&2

exit
}
