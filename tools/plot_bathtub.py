#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_bathtub.py   Margin scan of the model over delay and Vref codes
# ----------------------------------------------------------------------------
"""Plot the rate estimates that kg_model scan writes: the bathtub of each phase
at Vref code 50 and the 2D map over delay and Vref code.

usage: plot_bathtub.py SCAN_CSV PNG_FILE [TITLE]
"""

import csv
import math
import sys

COLUMNS = ["phase", "vref_code", "code", "delay_ps", "rate"]


def read_scan(path):
    rows = []
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames != COLUMNS:
        sys.exit(f"plot_bathtub: {path} has columns {reader.fieldnames}")
    for row in reader:
        try:
            rows.append((row["phase"], int(row["vref_code"]), int(row["code"]),
                         float(row["delay_ps"]), float(row["rate"])))
        except ValueError:
            sys.exit(f"plot_bathtub: {path} has a garbled row {row}")
    if not rows:
        sys.exit(f"plot_bathtub: {path} holds no rows")
    return rows


def main():
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_bathtub.py SCAN_CSV PNG_FILE [TITLE]")
    rows = read_scan(sys.argv[1])
    floor = -40.0

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (bathtub, scan) = plt.subplots(1, 2, figsize=(8.0, 3.2), dpi=100)

    # Bathtub at Vref code 50
    for phase, colour in (("even", "tab:blue"), ("odd", "tab:orange")):
        points = sorted((r[3], r[4]) for r in rows if r[0] == phase and r[1] == 50)
        delays = [p[0] for p in points]
        rates = [max(math.log10(p[1]) if p[1] > 0 else floor, floor) for p in points]
        bathtub.plot(delays, rates, color=colour, label=f"{phase} phase")
    bathtub.axhline(-12, color="tab:red", linestyle="--", linewidth=0.8, label="1e-12")
    bathtub.set_ylim(floor, 0.5)
    bathtub.set_xlabel("delay above code 0 (ps)")
    bathtub.set_ylabel("log10 error rate estimate")
    bathtub.legend(loc="lower right", fontsize=8)

    # 2D map of the even phase
    vrefs = sorted({r[1] for r in rows})
    codes = sorted({r[2] for r in rows})
    grid = {(r[1], r[2]): r[4] for r in rows if r[0] == "even"}
    values = [[max(math.log10(grid[(v, c)]) if grid.get((v, c), 0) > 0 else floor, floor)
               for c in codes] for v in vrefs]
    image = scan.imshow(values, origin="lower", aspect="auto", cmap="viridis",
                        extent=[codes[0] - 0.5, codes[-1] + 0.5, 2.5 * vrefs[0] - 2.5, 2.5 * vrefs[-1] + 2.5])
    scan.contour(codes, [2.5 * v for v in vrefs], values, levels=[-12], colors="white", linewidths=0.8)
    scan.set_xlabel("even delay code")
    scan.set_ylabel("Vref (mV)")
    figure.colorbar(image, ax=scan, label="log10 rate")
    figure.suptitle(sys.argv[3] if len(sys.argv) == 4 else "Model margin scan", fontsize=10)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
