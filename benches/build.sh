#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# build.sh   Build targets of the Makefile under one lock
# ----------------------------------------------------------------------------
# usage: benches/build.sh TARGET...
# Benches run side by side in one tree, so every build takes the same lock
# and no two makes write the Verilated model at once.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
[ $# -gt 0 ] || { echo "build.sh: no target named" >&2; exit 1; }
command -v flock > /dev/null || { echo "build.sh: flock is not on PATH" >&2; exit 1; }
mkdir -p "$root/build"
exec flock "$root/build/.build.lock" make -s -C "$root" "$@"
