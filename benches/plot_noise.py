#!/usr/bin/env python3
"""Random jitter by source plot"""
import json
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

LABELS = {"line": "line S0-S4", "regen": "regenerator", "rx": "receiver", "bias_cp": "bias and pump"}
BUDGET_PS = {"line": 0.5, "regen": 0.3, "rx": 0.3, "bias_cp": 0.3}


def main():
    """Left, each block's jitter density at the output edge, right, each block's rms share and the total.
    """
    src = sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gastrel.sim.noise/spec/noise/ss/noise_budget.json"
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/noise_by_source.png"
    res = json.loads(open(src).read())
    f = np.array(res["freq_hz"])
    fig, (ax, bx) = plt.subplots(1, 2, figsize=(8.4, 3.4), dpi=100, gridspec_kw={"width_ratios": [1.6, 1]})
    for blk, label in LABELS.items():
        ax.loglog(f, np.sqrt(np.array(res["psd_s2_per_hz"][blk])) * 1e15, label=label)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("edge jitter density (fs/√Hz)")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    names = list(LABELS) + ["total"]
    values = [res["share_s"][b] * 1e12 for b in LABELS] + [res["rj_s"] * 1e12]
    bx.bar(range(len(names)), values, color=["C0", "C1", "C2", "C3", "k"])
    bx.scatter(range(len(LABELS)), [BUDGET_PS[b] for b in LABELS], marker="_", s=300, color="r",
               label="budget")
    bx.axhline(0.8, color="r", ls="--", lw=1, label="limit 0.8 ps")
    if "parts_s" in res:
        # the bias's and the pump's parts of their common share, apart
        k = list(LABELS).index("bias_cp")
        bx.annotate(f"bias {res['parts_s']['bias'] * 1e12:.2f}\npump {res['parts_s']['cp'] * 1e12:.2f}",
                    (k, values[k]), textcoords="offset points", xytext=(0, 3), ha="center", fontsize=6)
    bx.set_xticks(range(len(names)), ["line", "regen", "rx", "bias/CP", "total"], fontsize=8)
    bx.set_ylabel("rms jitter, 10 kHz-100 MHz (ps)")
    bx.legend(fontsize=7)
    fig.suptitle(f"Random jitter by source, rclk tap d{res['tap']}, 1.6 GHz, ss "
                 f"(noise bench, schematic, estimate)", fontsize=9)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
