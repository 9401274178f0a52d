#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dqs_rx_mismatch.sh   Skew and idle offset of dqs_rx over mismatch seeds
# ----------------------------------------------------------------------------
# usage: benches/dqs_rx_mismatch.sh [FOLDER]
# Under signoff the corner, header and netlist come from the SIGNOFF_*
# variables. Outside it the corner is KG_CORNER (default tt) and the cells
# come from cells/. The folder defaults to SIGNOFF_DIR, else
# runs/dqs_rx_mismatch/<corner>. KG_RX_SEEDS (default 32), KG_RX_CYCLES
# (default 3) and KG_WIRE_SCALE (default 1) change the run for studies. Only
# figure lines reach standard output.
set -euo pipefail

# Parsed whole before it runs, so an edit during a run changes nothing
{
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${1:-${SIGNOFF_DIR:-$root/runs/dqs_rx_mismatch/$corner}}
seeds=${KG_RX_SEEDS:-32}
cycles=${KG_RX_CYCLES:-3}
deck=$root/benches/dqs_rx_mismatch.sp
bin=$root/build/bin
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

fail() {
    echo "dqs_rx_mismatch: $*" >&2
    exit 1
}

[[ $seeds =~ ^[1-9][0-9]*$ ]] || fail "KG_RX_SEEDS '$seeds' is not a positive count"
[[ $cycles =~ ^[1-9][0-9]*$ ]] && [ "$cycles" -ge 2 ] || fail "KG_RX_CYCLES '$cycles' must be a count of at least 2"

# ----------------------------------------------------------------------------
# Tools and netlist
# ----------------------------------------------------------------------------

"$root/benches/build.sh" tools >&2
for tool in kg_mismatch strobe_skew seed_summary idle_margin; do
    [ -x "$bin/$tool" ] || fail "no $bin/$tool"
done

if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
    cp "$SIGNOFF_NETLIST" "$dir/slice_cells.spice"
else
    cat "$root"/cells/*.sp > "$dir/slice_cells.spice"
fi
netlist=$dir/slice_cells.spice

source "$root/benches/dqs_rx_seeds.sh"
definition "$netlist" dqs_rx > "$dir/dqs_rx.spice"
definition "$netlist" dqs_gate > /dev/null

# ----------------------------------------------------------------------------
# Instances by port name
# ----------------------------------------------------------------------------
# receiver K CELL OPEN prints receiver K of CELL, with gate_open on OPEN

receiver() {
    local k=$1 cell=$2 open=$3 port line="Xrx_$1"
    for port in $(ports "$netlist" dqs_rx); do
        case $port in
        dqs_t)     line+=" dqst_pad" ;;
        dqs_c)     line+=" dqsc_pad" ;;
        gate_open) line+=" $open" ;;
        strobe)    line+=" strobe_$k" ;;
        strobe_b)  line+=" strobe_b_$k" ;;
        vdd)       line+=" vdd_rx" ;;
        vss)       line+=" 0" ;;
        *)         fail "dqs_rx port '$port' has no net in this bench" ;;
        esac
    done
    echo "$line $cell"
}

# gate K prints the real gate on receiver K, held open
gate() {
    local k=$1 port line="Xgate"
    for port in $(ports "$netlist" dqs_gate); do
        case $port in
        strobe|strobe_b|gstrobe|gstrobe_b|gate_open)
                   line+=" ${port}_$k" ;;
        clk4g|open_req|ph0|ph1|ph2|force_open|rst)
                   line+=" $port" ;;
        burst_start|short_burst|window)
                   line+=" ${port}_gate" ;;
        vdd)       line+=" vdd_gate" ;;
        vss)       line+=" 0" ;;
        *)         fail "dqs_gate port '$port' has no net in this bench" ;;
        esac
    done
    echo "$line dqs_gate"
}

for port in strobe strobe_b gate_open; do
    ports "$netlist" dqs_rx | grep -qx $port || fail "dqs_rx has no $port port"
done
for port in gstrobe gstrobe_b; do
    ports "$netlist" dqs_gate | grep -qx $port || fail "dqs_gate has no $port port"
done

# ----------------------------------------------------------------------------
# Seeds
# ----------------------------------------------------------------------------
# Each seed N gets a renamed copy of dqs_rx with every device shifted

make_seeds "$dir/dqs_rx.spice" "$seeds" "$dir/seeds"

# ----------------------------------------------------------------------------
# Transients
# ----------------------------------------------------------------------------
# run FOLDER RECEIVERS runs the deck and measures rx_<k>.dat into skew_<k>.txt

run() {
    local folder=$1 receivers=$2 k
    printf '.param wire_scale   = %s\n.param burst_cycles = %s\n' "${KG_WIRE_SCALE:-1}" "$cycles" \
        > "$folder/params.spice"
    rm -f "$folder"/rx_*.dat "$folder"/skew_*.txt
    "$root/benches/ngrun.sh" "$corner" "$deck" "$folder" >&2

    vdd=$(awk '/^\.param vdd=/ { sub(/^\.param vdd=/, ""); print }' "$folder/header.spice")
    from=$(awk '$1 == "kg_from" && $2 == "=" { print $3 * 1e12 }' "$folder/dqs_rx_mismatch.log")
    stop=$(awk '$1 == "kg_tstop" && $2 == "=" { print $3 * 1e12 }' "$folder/dqs_rx_mismatch.log")
    [ -n "$vdd" ] && [ -n "$from" ] && [ -n "$stop" ] || fail "$folder: no vdd, kg_from or kg_tstop"
    for ((k = 0; k < receivers; k++)); do
        measure "$folder" "$k" > "$folder/skew_$k.txt" || fail "$folder: receiver $k not measured"
    done
}

# measure FOLDER K [OPTION...] measures receiver K's waveforms
measure() {
    local folder=$1 k=$2
    shift 2
    "$bin/strobe_skew" --data "$folder/rx_$k.dat" --vdd "$vdd" --edges "$cycles" \
        --from-ps "$from" --stop-ps "$stop" "$@"
}

# Nominal: own pads, the real gate held open
nominal=$dir/nominal
mkdir -p "$nominal"
cp "$netlist" "$nominal/cells.spice"
{
    echo ".csparam kg_receivers = 1"
    receiver 0 dqs_rx gate_open_0
    gate 0
    echo "Xload_0 gstrobe_0 gstrobe_b_0 vdd_gate 0 delay_line_input"
} > "$nominal/instances.spice"
run "$nominal" 1

# The receiver's own outputs, on both edges, for the stage delay. The gate
# times the even phase on strobe_b's fall and the odd on strobe's.
measure "$nominal" 0 --even strobe --odd strobe_b > "$nominal/rise.txt" \
    || fail "rising receiver outputs not measured"
measure "$nominal" 0 --even strobe_b --odd strobe --output-edge falling > "$nominal/fall.txt" \
    || fail "falling receiver outputs not measured"

# Seeds on one pad pair, each on a copy of the gate's inputs, 0 unshifted
tran=$dir/seed_run
mkdir -p "$tran"
{ cat "$netlist"; sed -n '/^\.subckt dqs_rx_s/,/^\.ends/p' "$dir/seeds/seed_cells.spice"; } > "$tran/cells.spice"
{
    echo ".csparam kg_receivers = $((seeds + 1))"
    receiver 0 dqs_rx open_tie
    for ((seed = 1; seed <= seeds; seed++)); do
        receiver "$seed" "dqs_rx_s$seed" open_tie
    done
    for ((k = 0; k <= seeds; k++)); do
        echo "Xgin_$k strobe_$k strobe_b_$k gstrobe_$k gstrobe_b_$k vdd_gate 0 open_gate_inputs"
        echo "Xload_$k gstrobe_$k gstrobe_b_$k vdd_gate 0 delay_line_input"
    done
} > "$tran/instances.spice"
run "$tran" $((seeds + 1))

# ----------------------------------------------------------------------------
# Idle offset
# ----------------------------------------------------------------------------
# Copy 0 is unshifted and copy N is seed N, each with gate_open low

idle_offsets "$seeds" "$dir/seeds"

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# value FILE NAME prints one figure of a strobe_skew output
value() {
    local found
    found=$(awk -v name="$2" '$1 == name && NF == 2 { print $2 }' "$1")
    [ -n "$found" ] || fail "$1 holds no $2"
    echo "$found"
}

# The unshifted receiver of the seed run must match the nominal run. This
# ties the copy of the gate's inputs and the shared pads to the real gate.
even_nominal=$(value "$nominal/skew_0.txt" even_delay_ps)
odd_nominal=$(value "$nominal/skew_0.txt" odd_delay_ps)
even_shared=$(value "$tran/skew_0.txt" even_delay_ps)
odd_shared=$(value "$tran/skew_0.txt" odd_delay_ps)
awk -v even_n="$even_nominal" -v odd_n="$odd_nominal" -v even_s="$even_shared" -v odd_s="$odd_shared" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN {
        printf "dqs_rx_mismatch: unshifted receiver, even %.2f / %.2f ps, odd %.2f / %.2f ps (nominal / seed run)\n",
            even_n, even_s, odd_n, odd_s > "/dev/stderr"
        if (abs(even_s - even_n) > 1 || abs(odd_s - odd_n) > 1 || abs((odd_s - even_s) - (odd_n - even_n)) > 0.5)
            exit 1
    }' || fail "the seed run's unshifted receiver is more than 1 ps a phase or 0.5 ps of skew off the nominal run"

# Skew table for seed_summary, delay table for the record
table=$dir/skew_seeds.txt
echo "# seed skew_ps" > "$table"
echo "# receiver even_ps odd_ps (0 is unshifted)" > "$dir/delay_seeds.txt"
for ((seed = 0; seed <= seeds; seed++)); do
    even=$(value "$tran/skew_$seed.txt" even_delay_ps)
    odd=$(value "$tran/skew_$seed.txt" odd_delay_ps)
    skew=$(value "$tran/skew_$seed.txt" skew_ps)
    echo "$seed $even $odd" >> "$dir/delay_seeds.txt"
    [ "$seed" -eq 0 ] || echo "$seed $skew" >> "$table"
done

skew_nominal=$(value "$nominal/skew_0.txt" skew_ps)
gated=$(value "$nominal/skew_0.txt" delay_ps)
rise=$(value "$nominal/rise.txt" delay_ps)
fall=$(value "$nominal/fall.txt" delay_ps)
rise_lag=$(value "$nominal/rise.txt" first_edge_lag_ps)
fall_lag=$(value "$nominal/fall.txt" first_edge_lag_ps)
echo "dqs_rx_mismatch: pad to receiver output, rising $rise ps, falling $fall ps; first-edge lag $rise_lag / $fall_lag ps" >&2
delay=$(awk -v a="$rise" -v b="$fall" 'BEGIN { print (a > b ? a : b) }')
lag=$(awk -v a="$rise_lag" -v b="$fall_lag" 'BEGIN { print (a > b ? a : b) }')

worst=$("$bin/seed_summary" "$table" dqs_rx_skew_ps "$seeds" 2> "$dir/skew_summary.txt") \
    || { cat "$dir/skew_summary.txt" >&2; fail "seed summary failed"; }
cat "$dir/skew_summary.txt" >&2

# Idle offset over the seeds, the unshifted copy apart
idle_nominal=$(awk '$1 == 0 { print $2 }' "$dir/seeds/offsets.txt")
idle=$("$bin/idle_margin" "$dir/seeds/idle_seeds.txt" "$seeds") || fail "idle margin failed"

echo "$worst"
echo "dqs_rx_seeds = $seeds"
echo "dqs_rx_skew_nominal_ps = $skew_nominal"
echo "dqs_rx_delay_ps = $delay"
echo "dqs_rx_gated_delay_ps = $gated"
echo "dqs_rx_first_edge_lag_ps = $lag"
echo "dqs_rx_idle_offset_mv = $idle_nominal"
echo "$idle"
times > "$dir/cpu.txt"
echo "dqs_rx_mismatch: CPU time of the runs, user and system: $(awk 'NR == 2' "$dir/cpu.txt")" >&2
exit
}
