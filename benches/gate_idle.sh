#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# gate_idle.sh   Gate idle cases with dqs_rx's worst idle seed
# ----------------------------------------------------------------------------
# usage: benches/gate_idle.sh
# Under signoff the corner, header and netlist come from the SIGNOFF_*
# variables. Outside it the corner is KG_CORNER (default tt), the cells come
# from cells/ and the folder is runs/gate_idle/<corner>. Only figure lines
# reach standard output.
set -euo pipefail

# Parsed whole before it runs, so an edit during a run changes nothing
{
root=$(cd "$(dirname "$0")/.." && pwd)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${SIGNOFF_DIR:-$root/runs/gate_idle/$corner}
seeds=32
bin=$root/build/bin
mkdir -p "$dir"
dir=$(cd "$dir" && pwd)

fail() {
    echo "gate_idle: $*" >&2
    exit 1
}

"$root/benches/build.sh" tools >&2
for tool in kg_mismatch idle_margin; do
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

# ----------------------------------------------------------------------------
# Worst idle seed
# ----------------------------------------------------------------------------
# The same seeds and DC search as the dqs_rx loop of the blocks bench, so the
# worst seed is the one that loop reports

definition "$netlist" dqs_rx > "$dir/dqs_rx.spice"
make_seeds "$dir/dqs_rx.spice" "$seeds" "$dir/seeds"
idle_offsets "$seeds" "$dir/seeds"
"$bin/idle_margin" "$dir/seeds/idle_seeds.txt" "$seeds" > "$dir/idle_margin.txt" \
    || fail "idle margin failed"
worst=$(awk '$1 == "dqs_rx_idle_worst_seed" && $2 == "=" && $3 ~ /^[0-9]+$/ { print $3 }' "$dir/idle_margin.txt")
worst_mv=$(awk '$1 == "dqs_rx_idle_worst_mv" && $2 == "=" { print $3 }' "$dir/idle_margin.txt")
[ -n "$worst" ] && [ -n "$worst_mv" ] || fail "no worst seed in $dir/idle_margin.txt"
echo "gate_idle: worst idle seed $worst at $worst_mv mV" >&2

# ----------------------------------------------------------------------------
# Worst copy
# ----------------------------------------------------------------------------
# worst_seed.spice holds the worst seed as dqs_rx_worst, its receiver, its
# gate and the gate's loads, written from the port names of each subcircuit

deck=$root/benches/gate_idle_tb.sp
awk '
    tolower($1) == ".subckt" || tolower($1) == ".ends" { $2 = "dqs_rx_worst" }
    { print }
' "$dir/seeds/dqs_rx_$worst.spice" > "$dir/worst_seed.spice"

# net PORT maps a port of the copy to its net in the deck
net() {
    case $1 in
    dqs_t)                      echo dqst_pad ;;
    dqs_c)                      echo dqsc_pad ;;
    clk4g|open_req|ph0|ph1|ph2|rst|vdd)
                                echo "$1" ;;
    force_open)                 echo force_lo ;;
    vss)                        echo 0 ;;
    *)                          echo "${1}_worst" ;;
    esac
}

# instance NAME CELL FILE prints an instance of CELL defined in FILE
instance() {
    local line=$1 port
    for port in $(ports "$3" "$2"); do
        line+=" $(net "$port")"
    done
    echo "$line $2"
}
{
    instance Xrx_worst dqs_rx_worst "$dir/worst_seed.spice"
    instance Xgate_worst dqs_gate "$netlist"
    instance Xload_worst gate_loads "$deck"
} >> "$dir/worst_seed.spice"

# ----------------------------------------------------------------------------
# Transient
# ----------------------------------------------------------------------------

awk -v benches="$root/benches" '
    /^\.include[ \t]+\.\.\/cells\// { if (!done) print ".include slice_cells.spice"; done = 1; next }
    /^\.include[ \t]+/ && $2 != "header.spice" && $2 != "worst_seed.spice" && $2 !~ /^\// {
        print ".include " benches "/" $2
        next
    }
    { print }' "$deck" > "$dir/gate_idle_tb.sp"
grep -q '^\.include worst_seed.spice' "$dir/gate_idle_tb.sp" || fail "$deck includes no worst_seed.spice"
"$root/benches/ngrun.sh" "$corner" "$dir/gate_idle_tb.sp" "$dir" >&2

failed=$(grep -E '^idle_cases_failed += +[0-9]+$' "$dir/gate_idle_tb.log" | awk '{ print $3 }')
[ -n "$failed" ] || fail "gate_idle_tb.sp printed no idle_cases_failed"
grep -E '^idle_case ' "$dir/gate_idle_tb.log" >&2

echo "idle_cases_failed = $failed"
echo "idle_worst_seed = $worst"
echo "idle_worst_offset_mv = $worst_mv"
source "$root/benches/cpu_time.sh"
print_cpu_minutes
exit
}
