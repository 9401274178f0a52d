#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_training.py   Training trace of the logic on the model
# ----------------------------------------------------------------------------
"""Plot the trials that kg_train --trace writes: the code or offset each stage
tried against the clk cycle, passing trials filled.

usage: plot_training.py TRACE_CSV PNG_FILE [TITLE]
"""

import csv
import sys

COLUMNS = ["cycle", "stage", "value", "even_code", "odd_code", "reads", "words", "word_errors",
           "even_bit_errors", "odd_bit_errors", "pass"]
STAGES = ["offset", "centre", "gate", "fine", "vref"]


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_training.py TRACE_CSV PNG_FILE [TITLE]")
    trials = []
    with open(sys.argv[1]) as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != COLUMNS:
            sys.exit(f"plot_training: {sys.argv[1]} has columns {reader.fieldnames}")
        for row in reader:
            if row["stage"] not in STAGES or row["pass"] not in ("pass", "fail"):
                sys.exit(f"plot_training: {sys.argv[1]} has a garbled row {row}")
            trials.append(row)
    if not trials:
        sys.exit(f"plot_training: {sys.argv[1]} holds no trials")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6.0, 3.2), dpi=100)
    colours = dict(zip(STAGES, ["tab:grey", "tab:blue", "tab:green", "tab:purple", "tab:orange"]))
    for stage in STAGES:
        rows = [t for t in trials if t["stage"] == stage]
        if not rows:
            continue
        # The offset stage has no single code, so its trials sit at code 0
        for passed, marker in ((True, "o"), (False, "x")):
            chosen = [t for t in rows if (t["pass"] == "pass") == passed]
            if not chosen:
                continue
            cycles = [int(t["cycle"]) for t in chosen]
            if stage == "gate":
                values = [8 * int(t["value"]) for t in chosen]
            elif stage == "vref":
                values = [int(t["value"]) for t in chosen]
            elif stage == "offset":
                values = [0 for t in chosen]
            else:
                values = [int(t["even_code"]) for t in chosen]
            axes.scatter(cycles, values, s=14, marker=marker, color=colours[stage],
                         label=f"{stage} {'pass' if passed else 'fail'}")
    axes.set_xlabel("clk cycle from train_start")
    axes.set_ylabel("even code, Vref code, 8 x gate offset")
    axes.set_title(sys.argv[3] if len(sys.argv) == 4 else "Training trace on the model", fontsize=10)
    axes.legend(loc="upper left", fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
