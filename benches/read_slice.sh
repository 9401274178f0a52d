#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# read_slice.sh   Block and lane benches of the read slice
# ----------------------------------------------------------------------------
# usage: benches/read_slice.sh blocks|lane [--insertion]|stand_in
# Under signoff the corner, header, netlist and run folder come from the
# SIGNOFF_* variables. Outside it the corner is KG_CORNER (default tt), the
# run folder KG_RUN_DIR (default runs/<mode>/<corner>), the codes KG_CODES and
# the lane's burst count KG_BURSTS. Only figure lines reach standard output.
set -euo pipefail

# The whole script is one group, so bash parses it before it runs and an
# edit during a long run cannot change what runs next.
{
mode=${1:?usage: read_slice.sh blocks|lane [--insertion]|stand_in}
option=${2:-}
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${SIGNOFF_DIR:-${KG_RUN_DIR:-$root/runs/$mode/$corner}}
codes=${KG_CODES:-$root/tests/cases/lane_codes.txt}
blocks="pad_odt dqs_rx dqs_gate strobe_delay sampler capture_latch deser4 word_clock"
case $mode/$option in
lane/--insertion|*/) ;;
*) echo "read_slice: '$option' is not an option of mode $mode" >&2; exit 1 ;;
esac
mkdir -p "$dir"

# CPU seconds of the finished children, user and system. cpu_mark must run
# in this shell, never in a subshell, which would count only its own.
cpu_mark() {
    times > "$1"
}
cpu_seconds() {
    awk 'NR == 2 { for (i = 1; i <= 2; i++) { split($i, part, /[ms]/); total += part[1] * 60 + part[2] } }
         END { if (NR != 2) exit 1; printf "%.2f\n", total }' "$1"
}
cpu_mark "$dir/cpu_start.txt"

# ----------------------------------------------------------------------------
# Tools and netlist
# ----------------------------------------------------------------------------

make -s -C "$root" tools >&2

netlist() {
    local target=$1
    if [ -n "${SIGNOFF_NETLIST:-}" ]; then
        cp "$SIGNOFF_NETLIST" "$target"
    else
        : > "$target"
        for block in $blocks; do
            cat "$root/cells/$block.sp" >> "$target"
        done
    fi
}

code() {
    local value
    value=$(awk -v key="$1" '$1 == key { print $2 }' "$codes")
    [ -n "$value" ] || { echo "read_slice: no '$1' in $codes" >&2; exit 1; }
    echo "$value"
}

vdd_of() {
    awk '/^.param vdd=/ { sub(".param vdd=", ""); print }' "$1/header.spice"
}

# ----------------------------------------------------------------------------
# Lane: PRBS7 through DRAM model, channel and the transistor slice
# ----------------------------------------------------------------------------
# run_lane FOLDER BURSTS EVEN_CODE ODD_CODE prints lane_measure's figures and
# the CPU seconds of the transient, of the measurement and of the set-up
# since the script started.
# Most reads are 3 word clocks apart. Burst 4 follows 4 word clocks, as does
# burst 0 with the strobe released from t = 0, so the strobe settles at the
# termination before two of the reads (architecture, section 4).

lane_spacing_ps=3000,3000,3000,4000,3000

run_lane() {
    local folder=$1 bursts=$2 even=$3 odd=$4 spice measured
    mkdir -p "$folder"
    netlist "$folder/cells.spice"

    "$root/build/bin/kg_stim" --out "$folder" --bursts "$bursts" --spacing-ps "$lane_spacing_ps" \
        --clk-phase-ps "$(code clk_phase_ps)" --req-lead-ps "$(code req_lead_ps)" >&2

    cat > "$folder/params.spice" <<PARAMS
.param wire_scale = ${KG_WIRE_SCALE:-1}
.param even_code  = $even
.param odd_code   = $odd
.param gate_ph    = $(code gate_ph)
.param trim_even  = $(code trim_even)
.param trim_odd   = $(code trim_odd)
PARAMS

    cpu_mark "$folder/cpu_spice.txt"
    "$root/benches/ngrun.sh" "$corner" "$root/benches/lane.sp" "$folder" >&2
    cpu_mark "$folder/cpu_measure.txt"
    "$root/build/bin/lane_measure" --stim "$folder/lane.stim" --data "$folder/lane.dat" \
        --vdd "$(vdd_of "$folder")" --eye-csv "$folder/eye.csv"
    cpu_mark "$folder/cpu_end.txt"
    awk -v start="$(cpu_seconds "$dir/cpu_start.txt")" -v spice="$(cpu_seconds "$folder/cpu_spice.txt")" \
        -v measure="$(cpu_seconds "$folder/cpu_measure.txt")" -v end="$(cpu_seconds "$folder/cpu_end.txt")" '
        BEGIN {
            printf "lane_spice_cpu_s       = %.1f\n", measure - spice
            printf "lane_measure_cpu_s     = %.2f\n", end - measure
            printf "lane_setup_cpu_s       = %.2f\n", spice - start
        }'
}

case $mode in
lane)
    even=$(code even_code)
    odd=$(code odd_code)

    # The insertion is the strobe path at code 0, so other codes cannot give it
    if [ "$option" = --insertion ] && { [ "$even" != 0 ] || [ "$odd" != 0 ]; }; then
        echo "read_slice: the strobe insertion needs both delay codes at 0, $codes holds even $even and odd $odd" >&2
        exit 1
    fi

    run_lane "$dir/lane" "${KG_BURSTS:-8}" "$even" "$odd" > "$dir/lane.figures"
    cat "$dir/lane.figures"
    if [ "$option" = --insertion ]; then
        awk '$1 == "strobe_path_even_ps" && $3 > -1000 { print "strobe_insertion_even_ps = " $3; found++ }
             $1 == "strobe_path_odd_ps"  && $3 > -1000 { print "strobe_insertion_odd_ps = " $3; found++ }
             END { exit found != 2 }' "$dir/lane.figures" \
            || { echo "read_slice: the lane found no strobe path delay of one phase, so it has no insertion" >&2; exit 1; }
    fi
    ;;

stand_in)
    # Sampler stand-in against the full sampler and capture latch
    mkdir -p "$dir/match"
    netlist "$dir/match/cells.spice"
    echo ".param wire_scale = ${KG_WIRE_SCALE:-1}" > "$dir/match/params.spice"
    "$root/benches/ngrun.sh" "$corner" "$root/benches/stand_in/load_match.sp" "$dir/match" >&2
    "$root/build/bin/lane_measure" --match "$dir/match/load_match.dat" --vdd "$(vdd_of "$dir/match")" \
        > "$dir/match/figures.txt"
    grep -v '^#' "$dir/match/figures.txt"
    grep '^#' "$dir/match/figures.txt" >&2
    ;;

blocks)
    # The three runs are independent, so they go side by side, one thread each
    mkdir -p "$dir/channel" "$dir/delay0" "$dir/delay64"
    ( "$root/benches/ngrun.sh" "$corner" "$root/benches/channel_loss.sp" "$dir/channel" \
        && "$root/benches/ngrun.sh" "$corner" "$root/benches/channel_pulse.sp" "$dir/channel" ) >&2 &
    for first in 0 64; do
        netlist "$dir/delay$first/cells.spice"
        printf '.param wire_scale = %s\n.param first_code = %s\n' "${KG_WIRE_SCALE:-1}" "$first" \
            > "$dir/delay$first/params.spice"
        "$root/benches/ngrun.sh" "$corner" "$root/benches/delay_table.sp" "$dir/delay$first" >&2 &
    done

    # dqs_rx skew over mismatch seeds, its two runs one after the other
    "$root/benches/dqs_rx_mismatch.sh" "$dir/dqs_rx" > "$dir/dqs_rx.figures" &

    for job in $(jobs -p); do
        wait "$job" || { echo "read_slice: a blocks run failed at $corner" >&2; exit 1; }
    done

    # Channel loss, bare channel in a 40 ohm system
    grep -E '^channel_loss_db = ' "$dir/channel/channel_loss.log" \
        || { echo "read_slice: channel_loss.sp printed no loss" >&2; exit 1; }

    # Pulse response against the inverse FFT of S21
    check=$("$root/build/bin/channel_check" "$dir/channel/channel_s21.txt" "$dir/channel/channel_pulse.txt" || true)
    printf '%s\n' "$check" | awk '$2 == "pulse_diff_pct" { print "channel_pulse_error_pct = " $3; found = 1 }
        END { exit !found }' \
        || { echo "read_slice: channel_check gave no pulse difference" >&2; exit 1; }

    # Delay table of both phases with sixteen sampler clock pins
    {
        echo "# code even_ps odd_ps"
        awk '!/^#/ { print $1 + 0, $2, $3 }' "$dir/delay0/delay_table.txt"
        awk '!/^#/ { print $1 + 64, $2, $3 }' "$dir/delay64/delay_table.txt"
    } > "$dir/delay_table.txt"
    "$root/build/bin/delay_table" "$dir/delay_table.txt"
    cat "$dir/dqs_rx.figures"
    ;;

*)
    echo "read_slice: unknown mode '$mode'" >&2
    exit 1
    ;;
esac

source "$root/benches/cpu_time.sh"
print_cpu_minutes
exit
}
