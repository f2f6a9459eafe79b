#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_static.py: INL and DNL against code, as a PNG
# ------------------------------------------------------------------------------
"""Plots INL and DNL against code from a static bench table (the bench's
static_table.txt) into a small PNG for the datasheet:
    python3 benches/plot_static.py TABLE OUT.png
The title names the table's source and run, as the table's header gives them.
"""
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from blucaldac import linearity, results  # noqa: E402


def main(table, out):
    t = results.read_table(table)
    lin = linearity.linearity([a - b for a, b in zip(t.i_outp, t.i_outn)])
    fig, ax = plt.subplots(2, 1, figsize=(6, 4), sharex=True)
    ax[0].plot(range(1024), lin.inl, lw=0.8)
    ax[0].set_ylabel("INL (LSB)")
    ax[1].plot(range(1024), lin.dnl, lw=0.8)
    ax[1].set_ylabel("DNL (LSB)")
    ax[1].set_xlabel("code")
    for a in ax:
        a.grid(True, lw=0.3)
    fig.suptitle(f"after calibration: {t.source}, {t.run}", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=100)


if __name__ == "__main__":
    sys.path.insert(0, ".")
    main(sys.argv[1], sys.argv[2])
