#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# plot_channel.py   Loss and crosstalk of the channel against frequency
# ----------------------------------------------------------------------------
"""Plot DQ insertion loss and AGG_B to DQS_T NEXT and FEXT to 20 GHz.

usage: plot_channel.py S21_FILE PNG_FILE

S21_FILE is channel_s21.txt as benches/channel_loss.sp writes it (wrdata:
frequency, then real and imaginary parts of s21, next and fext). Needs
matplotlib (pip install matplotlib); nothing else reads this script.
"""

import math
import sys


def read(path):
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(x) for x in fields]
            except ValueError:
                if rows:
                    sys.exit(f"plot_channel: {path}:{number}: not a number")
                continue  # the header line of vector names
            if len(values) < 7:
                sys.exit(f"plot_channel: {path}:{number}: need 7 columns, got {len(values)}")
            rows.append(values)
    if len(rows) < 8:
        sys.exit(f"plot_channel: {path}: too few points")
    return rows


def db(re, im):
    return 20 * math.log10(max(math.hypot(re, im), 1e-12))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot_channel.py S21_FILE PNG_FILE")
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = [r for r in read(sys.argv[1]) if r[0] <= 20e9 * (1 + 1e-9)]
    ghz = [r[0] / 1e9 for r in rows]
    loss = [-db(r[1], r[2]) for r in rows]
    next_db = [db(r[3], r[4]) for r in rows]
    fext_db = [db(r[5], r[6]) for r in rows]
    at4 = min(range(len(ghz)), key=lambda i: abs(ghz[i] - 4.0))

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    ax.plot(ghz, [-x for x in loss], color="tab:blue", label="DQ S21 (insertion loss)")
    ax.plot(ghz, next_db, color="tab:orange", label="NEXT, AGG_B to DQS_T")
    ax.plot(ghz, fext_db, color="tab:green", label="FEXT, AGG_B to DQS_T")
    ax.axvline(4.0, color="grey", linewidth=0.8, linestyle=":")
    ax.plot([4.0], [-loss[at4]], "o", color="tab:blue")
    ax.annotate(f"{loss[at4]:.2f} dB at 4 GHz", (4.0, -loss[at4]), xytext=(6, -14),
                textcoords="offset points", fontsize=8)
    ax.axhspan(-6.5, -6.0, color="tab:blue", alpha=0.12, linewidth=0)
    ax.set_xlim(0, 20)
    ax.set_ylim(-60, 0)
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB, 40 ohm system")
    ax.set_title("channel5, bare, benches/channel_loss.sp (fixed over corners)", fontsize=9)
    ax.grid(True, linewidth=0.4)
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(sys.argv[2], dpi=90)
    print(f"* plot_channel wrote {sys.argv[2]}: {loss[at4]:.3f} dB at {ghz[at4]:.2f} GHz")


main()
