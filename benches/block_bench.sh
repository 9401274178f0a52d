#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# block_bench.sh   Run a block testbench on the signed-off netlist
# ----------------------------------------------------------------------------
# usage: benches/block_bench.sh DECK FIGURE...
# The deck's own .include lines of cells/ are replaced by the netlist that
# signoff hands over, and only the named figure lines reach standard output.
set -euo pipefail

{
deck=${1:?usage: block_bench.sh DECK FIGURE...}
shift
[ $# -gt 0 ] || { echo "block_bench: no figure named" >&2; exit 1; }
root=$(cd "$(dirname "$0")/.." && pwd)
name=$(basename "$deck" .sp)
corner=${SIGNOFF_CORNER:-${KG_CORNER:-tt}}
dir=${SIGNOFF_DIR:-$root/runs/$name/$corner}
mkdir -p "$dir"

# ----------------------------------------------------------------------------
# Netlist and deck
# ----------------------------------------------------------------------------

# signoff may leave its netlist at cells.spice in this very folder
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    cp "$SIGNOFF_NETLIST" "$dir/slice_cells.spice"
else
    cat "$root"/cells/*.sp > "$dir/slice_cells.spice"
fi

awk -v benches="$root/benches" '
    /^\.include[ \t]+\.\.\/cells\// {
        if (!done) print ".include slice_cells.spice"
        done = 1
        next
    }
    /^\.include[ \t]+/ && $2 != "header.spice" && $2 !~ /^\// {
        print ".include " benches "/" $2
        next
    }
    { print }
' "$root/$deck" > "$dir/$name.sp"
grep -q '^\.include slice_cells.spice' "$dir/$name.sp" \
    || { echo "block_bench: $deck includes no cell of cells/" >&2; exit 1; }

"$root/benches/ngrun.sh" "$corner" "$dir/$name.sp" "$dir" >&2

# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

for figure in "$@"; do
    lines=$(grep -E "^$figure += +[-+0-9.eE]+\$" "$dir/$name.log" || true)
    [ -n "$lines" ] || { echo "block_bench: $name printed no $figure" >&2; exit 1; }
    printf '%s\n' "$lines" | awk '{ print $1 " = " $3 }'
done

source "$root/benches/cpu_time.sh"
print_cpu_minutes
exit
}
