#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# read_slice.sh   Block and lane benches of the read slice
# ----------------------------------------------------------------------------
# usage: benches/read_slice.sh blocks|lane|stand_in
# Under signoff the corner, header, netlist and run folder come from the
# SIGNOFF_* variables. Outside it the corner is KG_CORNER (default tt), the
# run folder KG_RUN_DIR (default runs/<mode>/<corner>), the codes KG_CODES
# (default the corner's recorded table) and the lane's burst count KG_BURSTS.
# Only figure lines reach standard output.
set -euo pipefail

# The whole script is one group, so bash parses it before it runs and an
# edit during a long run cannot change what runs next.
{
mode=${1:?usage: read_slice.sh blocks|lane|stand_in}
[ $# -eq 1 ] || { echo "read_slice: mode $mode takes no option, '$*' given" >&2; exit 1; }
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${SIGNOFF_DIR:-${KG_RUN_DIR:-$root/runs/$mode/$corner}}
codes=${KG_CODES:-$root/tests/cases/lane_codes_$corner.txt}
blocks="pad_odt dqs_rx dq_rx dqs_gate strobe_delay sampler capture_latch deser4 word_clock"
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
# run_lane FOLDER BURSTS EVEN_CODE ODD_CODE EVEN_SHIFT ODD_SHIFT prints
# lane_measure's figures and the CPU seconds of the transient, of the
# measurement and of the set-up since the script started. A shift is the delay
# of the phase's code less that of code 0, which refers the sampling point to
# code 0.
# Most reads are 3 word clocks apart. Burst 4 follows 4 word clocks, as does
# burst 0 with the strobe released from t = 0, so the strobe settles at the
# termination before two of the reads (architecture, section 4).

lane_spacing_ps=3000,3000,3000,4000,3000

run_lane() {
    local folder=$1 bursts=$2 even=$3 odd=$4 even_shift=$5 odd_shift=$6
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
        --vdd "$(vdd_of "$folder")" --eye-csv "$folder/eye.csv" \
        --code-shift-even-ps "$even_shift" --code-shift-odd-ps "$odd_shift"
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

    # Delay of the lane's codes against code 0, same corner and loads
    mkdir -p "$dir/delay_pair"
    netlist "$dir/delay_pair/cells.spice"
    printf '.param wire_scale = %s\n.param even_code = %s\n.param odd_code = %s\n' \
        "${KG_WIRE_SCALE:-1}" "$even" "$odd" > "$dir/delay_pair/params.spice"
    "$root/benches/ngrun.sh" "$corner" "$root/benches/delay_pair.sp" "$dir/delay_pair" >&2
    shifts=$(awk '$2 == "=" { value[$1] = $3; seen[$1] = 1 }
        END {
            if (!seen["delay_even_code0_ps"] || !seen["delay_even_code_ps"] ||
                !seen["delay_odd_code0_ps"] || !seen["delay_odd_code_ps"]) exit 1
            printf "%.3f %.3f\n", value["delay_even_code_ps"] - value["delay_even_code0_ps"],
                value["delay_odd_code_ps"] - value["delay_odd_code0_ps"]
        }' "$dir/delay_pair/delay_pair.log") \
        || { echo "read_slice: delay_pair.sp printed no delay of one phase, see $dir/delay_pair" >&2; exit 1; }
    read -r even_shift odd_shift <<< "$shifts"

    run_lane "$dir/lane" "${KG_BURSTS:-8}" "$even" "$odd" "$even_shift" "$odd_shift" > "$dir/lane.figures"
    cat "$dir/lane.figures"
    printf 'code_shift_even_ps     = %s\ncode_shift_odd_ps      = %s\n' "$even_shift" "$odd_shift"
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

    # Strobe path stages at code 0, gate forced open
    mkdir -p "$dir/stages"
    netlist "$dir/stages/cells.spice"
    awk -v benches="$root/benches" '
        /^\.include[ \t]+\.\.\/cells\// { if (!done) print ".include cells.spice"; done = 1; next }
        /^\.include[ \t]+/ && $2 != "header.spice" && $2 !~ /^\// { print ".include " benches "/" $2; next }
        { print }' "$root/benches/strobe_stages.sp" > "$dir/stages/strobe_stages.sp"
    "$root/benches/ngrun.sh" "$corner" "$dir/stages/strobe_stages.sp" "$dir/stages" >&2 &

    # dq_rx with the channel's DQ, and its offset trim together with the sampler
    mkdir -p "$dir/dq_rx"
    netlist "$dir/dq_rx/cells.spice"
    echo ".param wire_scale = ${KG_WIRE_SCALE:-1}" > "$dir/dq_rx/params.spice"
    "$root/benches/ngrun.sh" "$corner" "$root/benches/dq_rx_tb.sp" "$dir/dq_rx" >&2 &
    "$root/benches/dq_rx_mismatch.sh" "$dir/dq_rx_mismatch" > "$dir/dq_rx_mismatch.figures" &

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

    # Delay table of both phases with the lane's clock load
    {
        echo "# code even_ps odd_ps"
        awk '!/^#/ { print $1 + 0, $2, $3 }' "$dir/delay0/delay_table.txt"
        awk '!/^#/ { print $1 + 64, $2, $3 }' "$dir/delay64/delay_table.txt"
    } > "$dir/delay_table.txt"
    "$root/build/bin/delay_table" "$dir/delay_table.txt"
    cat "$dir/dqs_rx.figures"

    # Strobe path stages
    awk '$1 ~ /^stage_(gating|delay_path|driver)_ps$/ && $2 == "=" { printf "%s = %.2f\n", $1, $3; found++ }
         END { exit found != 3 }' "$dir/stages/strobe_stages.log" \
        || { echo "read_slice: strobe_stages.sp printed no stage delays" >&2; exit 1; }

    # dq_rx delay, eye, gain and current
    log=$dir/dq_rx/dq_rx_tb.log
    from=$(awk '$1 == "kg_from" && $2 == "=" { print $3 * 1e12 }' "$log")
    stop=$(awk '$1 == "kg_tstop" && $2 == "=" { print $3 * 1e12 }' "$log")
    [ -n "$from" ] && [ -n "$stop" ] || { echo "read_slice: dq_rx_tb.sp printed no kg_from or kg_tstop" >&2; exit 1; }
    "$root/build/bin/dq_eye" --data "$dir/dq_rx/dq_rx_tb.dat" --from-ps "$from" --stop-ps "$stop"
    awk '$1 == "dq_rx_current_ua" && $2 == "=" { printf "dq_rx_current_ua = %.1f\n", $3; found = 1 }
         END { exit !found }' "$log" || { echo "read_slice: dq_rx_tb.sp printed no current" >&2; exit 1; }
    cat "$dir/dq_rx_mismatch.figures"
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
