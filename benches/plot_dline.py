#!/usr/bin/env python3
"""Delay line tuning curves plot"""
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from gastrel.window import VS_HI, window  # noqa: E402

BANDS = 8
POINTS = 4


def read(path):
    """One row a run: vcs (vctrl, V) and dly (d0 -> d4 rising delay, ps), eight bands of four vctrl points
    each, band 0 first.
    """
    with open(path) as f:
        names = f.readline().split()
        rows = np.array([[float(x) for x in line.split()] for line in f if line.strip()])
    col = {n: i for i, n in enumerate(names)}  # the first column is the scale, named after it
    return rows[:, col["vcs"]], rows[:, col["dly"]]


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else \
        "build/signoff/gastrel.sim.dline/spec/dline/tt/dline_tuning.txt"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/dline_tuning.png"
    print(f"plot_dline: reading {src}")
    vc, dly = read(src)
    assert len(vc) == BANDS * POINTS, f"expected {BANDS * POINTS} rows, got {len(vc)}"
    fig, ax = plt.subplots(figsize=(6.4, 4.4), dpi=110)
    for b in range(BANDS):
        s = slice(b * POINTS, (b + 1) * POINTS)
        order = np.argsort(vc[s])
        ax.plot(vc[s][order], dly[s][order], marker="o", ms=3, label=f"band {b}")
    # the highest point of each band is the upper search threshold
    vdd = vc.max() / VS_HI
    for v, style in zip(window(vdd), (":", "-", "-", ":")):
        ax.axvline(v, color="0.6", lw=0.8, ls=style)
    ax.text(window(vdd)[1], dly.max(), " search thresholds (solid), window ends (dotted)", fontsize=7,
            va="top", color="0.3")
    for t_ps, f in ((312.5, "3.2 GHz"), (625.0, "1.6 GHz")):
        ax.axhline(t_ps, color="0.5", lw=0.8, ls="--")
        ax.text(vc.min(), t_ps, f" T at {f}", va="bottom", fontsize=8, color="0.3")
    ax.set_xlabel("vctrl (V), control window")
    ax.set_ylabel("delay d0 -> d4, S1-S4 (ps)")
    ax.set_title("gastrel delay line tuning, tt, schematic (bench dline)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower right")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_dline: wrote {out}")


if __name__ == "__main__":
    main()
