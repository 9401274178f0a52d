#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# ngrun.sh   Run one ngspice deck at one corner in its own folder
# ----------------------------------------------------------------------------
# usage: benches/ngrun.sh CORNER DECK RUNDIR
# The deck includes header.spice, which is written into RUNDIR. Without
# SIGNOFF_HEADER the header comes from the locked corner table.
set -euo pipefail
corner=$1 deck=$(realpath "$2") rundir=$3
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$rundir"
cd "$rundir"

if [ -n "${SIGNOFF_HEADER:-}" ]; then
    [ "$SIGNOFF_HEADER" -ef header.spice ] || cp "$SIGNOFF_HEADER" header.spice
else
    "${PYTHON:-/usr/bin/python3}" "$root/benches/header.py" "$corner" > header.spice
fi
echo "osdi ${PDK_ROOT:-/opt/pdk}/asap7/models/osdi/bsimcmg.osdi" > .spiceinit
echo "set num_threads=1" >> .spiceinit

name=$(basename "$deck" .sp)
status=0
ngspice -b "$deck" > "$name.log" 2>&1 || status=$?

# ngspice can abort a transient and still exit 0
if [ $status -ne 0 ] || grep -qiE "error:|error on line|timestep too small|simulation(s)? aborted|fatal|no such vector|no such variable" "$name.log"; then
    echo "ngrun: $name failed at $corner, see $rundir/$name.log" >&2
    grep -iE "error|timestep|abort|fatal" "$name.log" | head -5 >&2
    exit 1
fi

# Stop time reached
# A transient deck prints kg_tstop and then kg_tend after each run, and
# every run must reach the stop time printed before it.
if grep -qiE '^[[:space:]]*\.?tran[[:space:]]' "$deck"; then
    if ! awk '/^kg_tstop = / { stop = $3 + 0; next }
              /^kg_tend = /  { runs++; if (stop <= 0 || $3 + 0 < stop * (1 - 1e-6)) short++ }
              END { exit !(runs > 0 && short == 0) }' "$name.log"; then
        echo "ngrun: $name at $corner did not show every run reaching its stop time (kg_tstop, kg_tend), see $rundir/$name.log" >&2
        grep -E '^kg_(tstop|tend) = ' "$name.log" | head -6 >&2
        exit 1
    fi
fi
