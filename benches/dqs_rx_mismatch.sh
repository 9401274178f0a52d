#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# dqs_rx_mismatch.sh   Even and odd skew of dqs_rx over mismatch seeds
# ----------------------------------------------------------------------------
# usage: benches/dqs_rx_mismatch.sh [FOLDER]
# Under signoff the corner, header and netlist come from the SIGNOFF_*
# variables. Outside it the corner is KG_CORNER (default tt) and the cells
# come from cells/. The folder defaults to SIGNOFF_DIR, else
# runs/dqs_rx_mismatch/<corner>. KG_RX_SEEDS (default 32), KG_RX_CYCLES
# (default 4) and KG_WIRE_SCALE (default 1) change the run for studies. Only
# figure lines reach standard output.
set -euo pipefail

# Parsed whole before it runs, so an edit during a run changes nothing
{
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${1:-${SIGNOFF_DIR:-$root/runs/dqs_rx_mismatch/$corner}}
seeds=${KG_RX_SEEDS:-32}
cycles=${KG_RX_CYCLES:-4}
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
for tool in kg_mismatch strobe_skew seed_summary; do
    [ -x "$bin/$tool" ] || fail "no $bin/$tool"
done

if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    [ -f "$SIGNOFF_NETLIST" ] || fail "no netlist $SIGNOFF_NETLIST"
    cp "$SIGNOFF_NETLIST" "$dir/slice_cells.spice"
else
    cat "$root"/cells/*.sp > "$dir/slice_cells.spice"
fi
netlist=$dir/slice_cells.spice

# definition NAME prints the subcircuit NAME, and fails unless it is there once
definition() {
    awk -v name="$1" '
        { word1 = tolower($1); word2 = tolower($2) }
        word1 == ".subckt" && word2 == name { inside = 1; found++ }
        inside { print }
        inside && word1 == ".ends" { inside = 0 }
        END { exit found == 1 ? 0 : 1 }
    ' "$netlist" || fail "the netlist must define $1 exactly once"
}

# ports NAME prints the port names of NAME in order, lower case
ports() {
    definition "$1" | awk '
        NR == 1 { for (i = 3; i <= NF; i++) if ($i !~ /=/) print tolower($i); next }
        /^\+/ { sub(/^\+/, ""); for (i = 1; i <= NF; i++) if ($i !~ /=/) print tolower($i); next }
        { exit }
    '
}

definition dqs_rx > "$dir/dqs_rx.spice"
definition dqs_gate > /dev/null

# kg_mismatch shifts the devices of the named subcircuit only
if grep -qiE '^[[:space:]]*x' "$dir/dqs_rx.spice"; then
    fail "dqs_rx instantiates subcircuits, and kg_mismatch would leave their devices unshifted"
fi

# ----------------------------------------------------------------------------
# Instances by port name
# ----------------------------------------------------------------------------
# receiver K CELL OPEN prints receiver K of CELL, with gate_open on OPEN

receiver() {
    local k=$1 cell=$2 open=$3 port line="Xrx_$1"
    for port in $(ports dqs_rx); do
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

# idle K CELL prints the idle copy of receiver K, gate_open held low
idle() {
    local k=$1 cell=$2 port line="Xidle_$1"
    for port in $(ports dqs_rx); do
        case $port in
        dqs_t)     line+=" idle_t" ;;
        dqs_c)     line+=" idle_c" ;;
        gate_open) line+=" idle_gate" ;;
        strobe)    line+=" idle_strobe_$k" ;;
        strobe_b)  line+=" idle_strobe_b_$k" ;;
        vdd)       line+=" vdd_idle" ;;
        vss)       line+=" 0" ;;
        *)         fail "dqs_rx port '$port' has no net in this bench" ;;
        esac
    done
    echo "$line $cell"
}

gate() {
    local port line="Xgate_0"
    for port in $(ports dqs_gate); do
        case $port in
        strobe|strobe_b|gstrobe|gstrobe_b|gate_open)
                   line+=" ${port}_0" ;;
        clk4g|open_req|ph0|ph1|ph2|force_open|rst)
                   line+=" $port" ;;
        burst_start|short_burst|window)
                   line+=" ${port}_0" ;;
        vdd)       line+=" vdd_gate" ;;
        vss)       line+=" 0" ;;
        *)         fail "dqs_gate port '$port' has no net in this bench" ;;
        esac
    done
    echo "$line dqs_gate"
}

for port in strobe strobe_b gate_open; do
    ports dqs_rx | grep -qx $port || fail "dqs_rx has no $port port"
done
for port in gstrobe gstrobe_b; do
    ports dqs_gate | grep -qx $port || fail "dqs_gate has no $port port"
done

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------
# run FOLDER RECEIVERS runs the deck and leaves rx_<k>.dat and skew_<k>.txt

run() {
    local folder=$1 receivers=$2 vdd from stop k
    printf '.param wire_scale   = %s\n.param burst_cycles = %s\n' "${KG_WIRE_SCALE:-1}" "$cycles" \
        > "$folder/params.spice"
    rm -f "$folder"/rx_*.dat "$folder"/skew_*.txt
    "$root/benches/ngrun.sh" "$corner" "$deck" "$folder" >&2

    vdd=$(awk '/^\.param vdd=/ { sub(/^\.param vdd=/, ""); print }' "$folder/header.spice")
    from=$(awk '$1 == "kg_from" && $2 == "=" { print $3 * 1e12 }' "$folder/dqs_rx_mismatch.log")
    stop=$(awk '$1 == "kg_tstop" && $2 == "=" { print $3 * 1e12 }' "$folder/dqs_rx_mismatch.log")
    [ -n "$vdd" ] && [ -n "$from" ] && [ -n "$stop" ] || fail "$folder: no vdd, kg_from or kg_tstop"

    for ((k = 0; k < receivers; k++)); do
        "$bin/strobe_skew" --data "$folder/rx_$k.dat" --vdd "$vdd" --edges "$cycles" \
            --from-ps "$from" --stop-ps "$stop" > "$folder/skew_$k.txt" \
            || fail "$folder: receiver $k not measured"
        awk -v k="$k" '$1 == "kg_idle_offset" && $2 == k && $3 ~ /^[-+0-9.eE]+$/ { print $3 * 1000; found = 1 }
                       END { exit !found }' "$folder/dqs_rx_mismatch.log" > "$folder/idle_$k.txt" \
            || fail "$folder: no idle offset of receiver $k"
    done

    # The receiver's own outputs, on both edges, for the stage delay. The
    # gate times the even phase on strobe_b's fall and the odd on strobe's.
    "$bin/strobe_skew" --data "$folder/rx_0.dat" --vdd "$vdd" --edges "$cycles" \
        --from-ps "$from" --stop-ps "$stop" --even strobe --odd strobe_b > "$folder/rise_0.txt" \
        || fail "$folder: rising receiver outputs not measured"
    "$bin/strobe_skew" --data "$folder/rx_0.dat" --vdd "$vdd" --edges "$cycles" \
        --from-ps "$from" --stop-ps "$stop" --even strobe_b --odd strobe --output-edge falling \
        > "$folder/fall_0.txt" || fail "$folder: falling receiver outputs not measured"
}

# value FILE NAME prints one figure of a strobe_skew output
value() {
    local found
    found=$(awk -v name="$2" '$1 == name && NF == 2 { print $2 }' "$1")
    [ -n "$found" ] || fail "$1 holds no $2"
    echo "$found"
}

# Nominal: own pads, the real gate held open
mkdir -p "$dir/nominal"
cp "$netlist" "$dir/nominal/cells.spice"
{
    echo ".csparam kg_receivers = 1"
    receiver 0 dqs_rx gate_open_0
    idle 0 dqs_rx
    gate
    echo "Xload_0 gstrobe_0 gstrobe_b_0 vdd_gate 0 delay_line_input"
} > "$dir/nominal/instances.spice"
run "$dir/nominal" 1

# Seeds: one renamed, shifted copy of dqs_rx each, beside an unshifted one,
# all on one pair of pads
mkdir -p "$dir/seeds"
cp "$netlist" "$dir/seeds/cells.spice"
{
    echo ".csparam kg_receivers = $((seeds + 1))"
    receiver 0 dqs_rx open_tie
    idle 0 dqs_rx
    echo "Xgin_0 strobe_0 strobe_b_0 gstrobe_0 gstrobe_b_0 vdd_gate 0 open_gate_inputs"
    echo "Xload_0 gstrobe_0 gstrobe_b_0 vdd_gate 0 delay_line_input"
} > "$dir/seeds/instances.spice"
for ((seed = 1; seed <= seeds; seed++)); do
    "$bin/kg_mismatch" --seed "$seed" --subckt dqs_rx --list "$dir/seeds/shifts_$seed.txt" \
        "$dir/dqs_rx.spice" "$dir/seeds/dqs_rx_$seed.spice" >&2
    awk -v name="dqs_rx_s$seed" '
        tolower($1) == ".subckt" || tolower($1) == ".ends" { $2 = name }
        { print }
    ' "$dir/seeds/dqs_rx_$seed.spice" >> "$dir/seeds/cells.spice"
    {
        receiver "$seed" "dqs_rx_s$seed" open_tie
        idle "$seed" "dqs_rx_s$seed"
        echo "Xgin_$seed strobe_$seed strobe_b_$seed gstrobe_$seed gstrobe_b_$seed vdd_gate 0 open_gate_inputs"
        echo "Xload_$seed gstrobe_$seed gstrobe_b_$seed vdd_gate 0 delay_line_input"
    } >> "$dir/seeds/instances.spice"
done
run "$dir/seeds" $((seeds + 1))

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

# The unshifted receiver of the seed run must match the nominal run. This
# ties the stand-in gate inputs and the shared pads to the real gate.
even_nominal=$(value "$dir/nominal/skew_0.txt" even_delay_ps)
odd_nominal=$(value "$dir/nominal/skew_0.txt" odd_delay_ps)
even_shared=$(value "$dir/seeds/skew_0.txt" even_delay_ps)
odd_shared=$(value "$dir/seeds/skew_0.txt" odd_delay_ps)
awk -v even_n="$even_nominal" -v odd_n="$odd_nominal" -v even_s="$even_shared" -v odd_s="$odd_shared" '
    function abs(x) { return x < 0 ? -x : x }
    BEGIN {
        printf "dqs_rx_mismatch: unshifted receiver, even %.2f / %.2f ps, odd %.2f / %.2f ps (nominal / seed run)\n",
            even_n, even_s, odd_n, odd_s > "/dev/stderr"
        if (abs(even_s - even_n) > 1 || abs(odd_s - odd_n) > 1 || abs((odd_s - even_s) - (odd_n - even_n)) > 0.5)
            exit 1
    }' || fail "the seed run's unshifted receiver is more than 1 ps a phase or 0.5 ps of skew off the nominal run"

# The skew table feeds seed_summary, the delay table is kept for the record
table=$dir/skew_seeds.txt
echo "# seed skew_ps" > "$table"
echo "# receiver even_ps odd_ps (0 is unshifted)" > "$dir/delay_seeds.txt"
for ((seed = 0; seed <= seeds; seed++)); do
    even=$(value "$dir/seeds/skew_$seed.txt" even_delay_ps)
    odd=$(value "$dir/seeds/skew_$seed.txt" odd_delay_ps)
    skew=$(value "$dir/seeds/skew_$seed.txt" skew_ps)
    echo "$seed $even $odd" >> "$dir/delay_seeds.txt"
    [ "$seed" -eq 0 ] || echo "$seed $skew" >> "$table"
done

skew_nominal=$(value "$dir/nominal/skew_0.txt" skew_ps)
gated=$(value "$dir/nominal/skew_0.txt" delay_ps)
rise=$(value "$dir/nominal/rise_0.txt" delay_ps)
fall=$(value "$dir/nominal/fall_0.txt" delay_ps)
rise_lag=$(value "$dir/nominal/rise_0.txt" first_edge_lag_ps)
fall_lag=$(value "$dir/nominal/fall_0.txt" first_edge_lag_ps)
echo "dqs_rx_mismatch: pad to receiver output, rising $rise ps, falling $fall ps; first-edge lag $rise_lag / $fall_lag ps" >&2
delay=$(awk -v a="$rise" -v b="$fall" 'BEGIN { print (a > b ? a : b) }')
lag=$(awk -v a="$rise_lag" -v b="$fall_lag" 'BEGIN { print (a > b ? a : b) }')

# Released-strobe offset, nominal and the smallest over the seeds
idle_nominal=$(cat "$dir/nominal/idle_0.txt")
echo "# seed idle_offset_mv" > "$dir/idle_seeds.txt"
for ((seed = 1; seed <= seeds; seed++)); do
    echo "$seed $(cat "$dir/seeds/idle_$seed.txt")" >> "$dir/idle_seeds.txt"
done
idle_min=$(awk '!/^#/ && (n == 0 || $2 < low) { low = $2; at = $1; n++ }
                END { if (n == 0) exit 1; printf "%.2f %d\n", low, at }' "$dir/idle_seeds.txt") \
    || fail "no idle offsets over the seeds"
echo "dqs_rx_mismatch: smallest idle offset $idle_min (mV, seed)" >&2

worst=$("$bin/seed_summary" "$table" dqs_rx_skew_ps "$seeds" 2> "$dir/skew_summary.txt") \
    || { cat "$dir/skew_summary.txt" >&2; fail "seed summary failed"; }
cat "$dir/skew_summary.txt" >&2

echo "$worst"
echo "dqs_rx_seeds = $seeds"
echo "dqs_rx_skew_nominal_ps = $skew_nominal"
echo "dqs_rx_delay_ps = $delay"
echo "dqs_rx_gated_delay_ps = $gated"
echo "dqs_rx_first_edge_lag_ps = $lag"
echo "dqs_rx_idle_offset_mv = $idle_nominal"
echo "dqs_rx_idle_offset_min_mv = ${idle_min% *}"
times > "$dir/cpu.txt"
echo "dqs_rx_mismatch: CPU time of the runs, user and system: $(awk 'NR == 2' "$dir/cpu.txt")" >&2
exit
}
