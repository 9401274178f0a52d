#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_eye.py   Eye of outp - outn at the sampler input
# ----------------------------------------------------------------------------
"""Plot the folded outp - outn traces that lane_measure writes with --eye-csv.

usage: plot_eye.py EYE_CSV PNG_FILE [TITLE]
"""

import csv
import sys


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_eye.py EYE_CSV PNG_FILE [TITLE]")
    traces = {}
    with open(sys.argv[1]) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["trace", "time_ps", "dq_v"]:
            sys.exit(f"plot_eye: {sys.argv[1]} has columns {reader.fieldnames}")
        for row in reader:
            trace = traces.setdefault(int(row["trace"]), ([], []))
            trace[0].append(float(row["time_ps"]))
            trace[1].append(1e3 * float(row["dq_v"]))
    if not traces:
        sys.exit(f"plot_eye: {sys.argv[1]} holds no traces")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    for times, volts in traces.values():
        axes.plot(times, volts, color="tab:blue", linewidth=0.6, alpha=0.5)
    axes.axhline(0, color="tab:red", linewidth=0.8, linestyle="--", label="zero crossing")
    axes.set_xlabel("time in the 2 UI window (ps)")
    axes.set_ylabel("outp - outn (mV)")
    axes.set_title(sys.argv[3] if len(sys.argv) == 4 else "DQ eye at the sampler input")
    axes.legend(loc="upper right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


main()
