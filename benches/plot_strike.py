#!/usr/bin/env python3
"""Strike map plot"""
import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

PHASES = 8


def read(path):
    with open(path, newline="") as fh:
        rows = list(csv.DictReader(fh))
    if not rows:
        raise SystemExit(f"plot_strike: {path} holds no strikes")
    return rows


def main():
    src = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gastrel.sim.strike/spec/strike/tt/strike_map.csv"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/strike_map_tt.png"
    title = sys.argv[3] if len(sys.argv) > 3 else "tt"
    print(f"plot_strike: reading {src}")
    rows = read(src)
    cases = []
    for r in rows:
        key = (r["net"], r["polarity"])
        if key not in cases:
            cases.append(key)
    freqs = sorted({r["freq_ghz"] for r in rows}, key=float, reverse=True)
    shift = {f: np.full((len(cases), PHASES), np.nan) for f in freqs}
    bad = {f: np.zeros((len(cases), PHASES), dtype=int) for f in freqs}
    for r in rows:
        i = cases.index((r["net"], r["polarity"]))
        k = int(r["phase"])
        shift[r["freq_ghz"]][i, k] = float(r["shift_ps"])
        bad[r["freq_ghz"]][i, k] = int(r["bad"])
    for f in freqs:
        if np.isnan(shift[f]).any():
            raise SystemExit(f"plot_strike: {f} GHz misses some node and phase")
    vmax = max(np.nanmax(shift[f]) for f in freqs)

    fig, axes = plt.subplots(1, len(freqs), figsize=(3.2 * len(freqs) + 1.6, 7.2), dpi=100, sharey=True)
    axes = np.atleast_1d(axes)
    labels = [f"{net.replace('xreg.', '')} {'+' if pol == 'up' else '-'}" for net, pol in cases]
    for ax, f in zip(axes, freqs):
        im = ax.imshow(shift[f], aspect="auto", cmap="viridis", vmin=0, vmax=vmax, interpolation="nearest")
        for i, k in zip(*np.nonzero(bad[f])):
            ax.text(k, i, "x", ha="center", va="center", color="red", fontsize=9, fontweight="bold")
        ax.set_xticks(range(PHASES))
        ax.set_xticklabels([f"{k}/8" for k in range(PHASES)], fontsize=7)
        ax.set_xlabel("strike time after the tap's rising edge (T)", fontsize=8)
        ax.set_title(f"{f} GHz, worst {np.nanmax(shift[f]):.1f} ps", fontsize=9)
    axes[0].set_yticks(range(len(cases)))
    axes[0].set_yticklabels(labels, fontsize=6.5)
    fig.colorbar(im, ax=list(axes), shrink=0.6, label="largest rclk edge shift (ps)")
    fig.suptitle(f"gastrel strike map, {title}, 5 fC, schematic (bench strike); + up, - down", fontsize=10)
    fig.savefig(out)
    print(f"plot_strike: wrote {out}")


if __name__ == "__main__":
    main()
