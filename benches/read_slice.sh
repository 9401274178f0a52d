#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# read_slice.sh   Block and lane benches of the read slice
# ----------------------------------------------------------------------------
# usage: benches/read_slice.sh blocks|insertion|lane
# Under signoff the corner, header, netlist and run folder come from the
# SIGNOFF_* variables. Outside it the corner is KG_CORNER (default tt), the
# run folder KG_RUN_DIR (default runs/<mode>/<corner>), the codes KG_CODES and
# the lane's burst count KG_BURSTS. Only figure lines reach standard output.
set -euo pipefail

# The whole script is one group, so bash parses it before it runs and an
# edit during a long run cannot change what runs next.
{
mode=${1:?usage: read_slice.sh blocks|insertion|lane}
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${SIGNOFF_DIR:-${KG_RUN_DIR:-$root/runs/$mode/$corner}}
codes=${KG_CODES:-$root/tests/cases/lane_codes.txt}
blocks="pad_odt dqs_rx dqs_gate strobe_delay sampler capture_latch deser4 word_clock"
mkdir -p "$dir"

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

# ----------------------------------------------------------------------------
# Lane: PRBS7 through DRAM model, channel and the transistor slice
# ----------------------------------------------------------------------------
# run_lane FOLDER BURSTS EVEN_CODE ODD_CODE prints lane_measure's figures.

run_lane() {
    local folder=$1 bursts=$2 even=$3 odd=$4
    mkdir -p "$folder"
    netlist "$folder/cells.spice"

    "$root/build/bin/kg_stim" --out "$folder" --bursts "$bursts" \
        --clk-phase-ps "$(code clk_phase_ps)" --req-lead-ps "$(code req_lead_ps)" >&2

    cat > "$folder/params.spice" <<PARAMS
.param wire_scale = ${KG_WIRE_SCALE:-1}
.param even_code  = $even
.param odd_code   = $odd
.param gate_ph    = $(code gate_ph)
.param trim_even  = $(code trim_even)
.param trim_odd   = $(code trim_odd)
PARAMS

    "$root/benches/ngrun.sh" "$corner" "$root/benches/lane.sp" "$folder" >&2
    "$root/build/bin/lane_measure" --stim "$folder/lane.stim" --data "$folder/lane.dat" \
        --vdd "$(awk '/^.param vdd=/ { sub(".param vdd=", ""); print }' "$folder/header.spice")" \
        --eye-csv "$folder/eye.csv"
}

case $mode in
lane)
    start=$(date +%s)
    run_lane "$dir/lane" "${KG_BURSTS:-8}" "$(code even_code)" "$(code odd_code)" | tee "$dir/lane.figures"
    # CPU time of the whole lane, for the datasheet
    times > "$dir/lane.times"
    echo "* lane wall seconds $(( $(date +%s) - start ))"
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

    ;;

insertion)
    # Strobe insertion at code 0 with sixteen sampler loads, two bursts
    run_lane "$dir/insertion" 2 0 0 > "$dir/insertion.figures"
    awk '$1 == "strobe_path_even_ps" { print "strobe_insertion_even_ps = " $3 }
         $1 == "strobe_path_odd_ps"  { print "strobe_insertion_odd_ps = " $3 }' "$dir/insertion.figures"
    [ "$(grep -c '^strobe_path_' "$dir/insertion.figures")" = 2 ] \
        || { echo "read_slice: insertion run printed no strobe path delay" >&2; exit 1; }
    ;;

*)
    echo "read_slice: unknown mode '$mode'" >&2
    exit 1
    ;;
esac
exit
}
