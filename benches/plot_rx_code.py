"""Receiver duty against trim code plot"""
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SWEEPS = {
    "sweep_32_in40": ("3.2 GHz, 40 % input", "C0", "-"),
    "sweep_16_in40": ("1.6 GHz, 40 % input", "C1", "-"),
    "sweep_32_in60": ("3.2 GHz, 60 % input", "C2", "-"),
}
TABLE = re.compile(r"^rx duty table (\w+) \(code:duty %\): (.*)$")
WINDOW = re.compile(r"^rx window_(\d+)_(lo|hi)_in(\d+) code (-?\d+): duty ([\d.]+) %")


def read(log):
    """Code sweeps (name -> codes, duties) and window-end points (name -> codes, duties) of an rx log."""
    sweeps, windows = {}, {}
    for line in Path(log).read_text().splitlines():
        if table := TABLE.match(line):
            pairs = [pair.split(":") for pair in table[2].split()]
            sweeps[table[1]] = ([int(c) for c, _ in pairs], [float(d) for _, d in pairs])
        elif point := WINDOW.match(line):
            codes, duties = windows.setdefault(f"{point[1]}_in{point[3]}_{point[2]}", ([], []))
            codes.append(int(point[4]))
            duties.append(float(point[5]))
    missing = [name for name in SWEEPS if name not in sweeps]
    if missing:
        raise SystemExit(f"plot_rx_code: no duty table {', '.join(missing)} in {log}")
    return sweeps, windows


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/gastrel/spec/rx/tt")
    out = sys.argv[2] if len(sys.argv) > 2 else "doc/rx_duty_code.png"
    label = sys.argv[3] if len(sys.argv) > 3 else "tt"
    print(f"plot_rx_code: reading {run / 'command.log'}", flush=True)
    sweeps, windows = read(run / "command.log")
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for name, (text, color, style) in SWEEPS.items():
        codes, duties = sweeps[name]
        ax.plot(codes, duties, color=color, ls=style, lw=1.2, label=f"{text}, vctrl mid-window")

    # Window ends at codes -63, 0 and 63
    for name, (codes, duties) in sorted(windows.items()):
        freq, duty_in, end = name.split("_")
        color = {"32in40": "C0", "16in40": "C1", "32in60": "C2", "16in60": "C3"}[freq + duty_in]
        ax.plot(codes, duties, ls="none", marker="v" if end == "lo" else "^", ms=4, color=color, alpha=0.7)
    ax.plot([], [], ls="none", marker="s", ms=4, color="C3", label="1.6 GHz, 60 % input, window ends only")
    ax.plot([], [], ls="none", marker="^", color="0.4", label="vctrl at the window ends (▼ low, ▲ high)")
    ax.axhline(50, color="0.5", lw=0.8, ls="--")
    ax.set_xlabel("trim code (trim_up − trim_dn)")
    ax.set_ylabel("ckr duty (% of period)")
    ax.set_title(f"gastrel receiver duty against trim code\n{label}, schematic (bench rx)", fontsize=10)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, loc="upper left")
    fig.tight_layout()
    fig.savefig(out)
    print(f"plot_rx_code: wrote {out}", flush=True)


if __name__ == "__main__":
    main()
