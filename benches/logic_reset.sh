#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# logic_reset.sh   Icarus reset test of the read slice logic
# ----------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
dir=${SIGNOFF_DIR:-$root/runs/logic_reset}
rtl=${KG_RTL_DIR:-$root/rtl}
mkdir -p "$dir"

# /usr/bin holds an older Icarus than the one on PATH
iverilog=$(command -v iverilog || true)
[ -n "$iverilog" ] || { echo "logic_reset: iverilog not found on PATH" >&2; exit 1; }
version=$("$iverilog" -V 2>&1 | sed -n 1p)
case "$version" in
    "Icarus Verilog version 13."*) ;;
    *) echo "logic_reset: $iverilog is not Icarus Verilog 13 ($version)" >&2; exit 1 ;;
esac
vvp=$(dirname "$iverilog")/vvp
[ -x "$vvp" ] || { echo "logic_reset: no vvp beside $iverilog" >&2; exit 1; }

shopt -s nullglob
sources=("$rtl"/*.sv)
[ ${#sources[@]} -gt 0 ] || { echo "logic_reset: no SystemVerilog in $rtl" >&2; exit 1; }

# Compile and run
rm -f "$dir/logic_reset.vvp" "$dir/logic_reset.log"
"$iverilog" -g2012 -o "$dir/logic_reset.vvp" -s logic_reset_tb \
    "$root/benches/logic_reset_tb.sv" "${sources[@]}" > "$dir/compile.log" 2>&1 \
    || { cat "$dir/compile.log" >&2; echo "logic_reset: compile failed" >&2; exit 1; }
"$vvp" -n "$dir/logic_reset.vvp" > "$dir/logic_reset.log" 2>&1 \
    || { cat "$dir/logic_reset.log" >&2; echo "logic_reset: simulation failed" >&2; exit 1; }

# Figure
lines=$(grep -E '^reset_unknown_outputs = [0-9]+$' "$dir/logic_reset.log" || true)
[ "$(printf '%s\n' "$lines" | grep -c .)" -eq 1 ] \
    || { cat "$dir/logic_reset.log" >&2; echo "logic_reset: no single reset_unknown_outputs line" >&2; exit 1; }
grep -v '^reset_unknown_outputs' "$dir/logic_reset.log" >&2 || true
printf '%s\n' "$lines"
