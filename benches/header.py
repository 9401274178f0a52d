#!/usr/bin/python3
# ----------------------------------------------------------------------------
# header.py   Corner header for decks run outside signoff
# ----------------------------------------------------------------------------
"""Print the ngspice header of one locked corner, as signoff writes it."""

import os
import sys
import tomllib

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
limits = os.path.join(root, "signoff", "read_slice.limits.toml")
model_files = {"tt": "7nm_TT.pm", "ss": "7nm_SS.pm", "ff": "7nm_FF.pm"}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: header.py CORNER")
    with open(limits, "rb") as handle:
        corners = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    name = sys.argv[1]
    if name not in corners:
        sys.exit(f"header.py: no corner '{name}' in {limits}")
    corner = corners[name]
    temp = corner["temp"]

    # KG_TEMP moves a run outside signoff to another temperature
    override = os.environ.get("KG_TEMP", "")
    if override:
        try:
            temp = float(override)
        except ValueError:
            sys.exit(f"header.py: KG_TEMP '{override}' is not a temperature")
        if not -55 <= temp <= 150:
            sys.exit(f"header.py: KG_TEMP {temp} C lies outside -55 to 150 C")

    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    print(f"* {name}")
    print(f".include {pdk}/asap7/models/ngspice/{model_files[corner['process']]}")
    print(".option seed=1")
    print(f".temp {temp:g}")
    print(f".param vdd={corner['vdd']}")
    for key, value in corner.get("params", {}).items():
        print(f".param {key}={value}")


main()
