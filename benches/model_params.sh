#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# model_params.sh   Record one corner's model parameter file
# ----------------------------------------------------------------------------
# usage: benches/model_params.sh CORNER
# Runs the blocks bench at CORNER outside signoff in runs/params/CORNER and
# copies its parameter file to tests/cases/model/params_CORNER.txt, the
# logic bench's input, under a header that names the run. KG_JOBS is passed
# on to the bench.
set -euo pipefail

{
corner=${1:?usage: model_params.sh CORNER}
[ $# -eq 1 ] || { echo "model_params: one corner, '$*' given" >&2; exit 1; }
case $corner in
tt|slow|fast) ;;
*) echo "model_params: corner '$corner' is not tt, slow or fast" >&2; exit 1 ;;
esac
root=$(cd "$(dirname "$0")/.." && pwd)
run=$root/runs/params/$corner
target=$root/tests/cases/model/params_$corner.txt
mkdir -p "$run" "$(dirname "$target")"

KG_CORNER=$corner KG_RUN_DIR=$run "$root/benches/read_slice.sh" blocks > "$run/figures.txt"
[ -s "$run/model_params.txt" ] || { echo "model_params: the blocks bench left no parameter file" >&2; exit 1; }

{
    echo "# Input of the logic bench, recorded by benches/model_params.sh $corner. It is the parameter file"
    echo "# that kg_params writes from the data of one benches/read_slice.sh blocks run at $corner outside"
    echo "# signoff (runs/params/$corner), from transistor block runs."
    cat "$run/model_params.txt"
} > "$target"
echo "model_params: wrote $target" >&2
exit
}
