"""Lock transient plot of the loop bench."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from gastrel import loopdeck, measure  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

# Read the 3.2 GHz run of `signoff sim signoff/gastrel.toml loop --corner tt` (or the wrdata file given)
SRC = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/gastrel.sim.loop/spec/loop/tt/loop.dat"
OUT = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/loop_lock_tt.png"
VDD = 0.7
F_IN = 3.2e9
DELTA_PS = 15.0

print(f"reading {SRC}")
w = measure.read_wrdata(SRC, loopdeck.NAMES)
t_fb, err = loopdeck.phase_errors(w, VDD, F_IN)
if err.size == 0:
    raise SystemExit(f"{SRC}: no phase error to plot")

# Draw the phase error per cycle and vctrl
fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
a1.plot(t_fb * 1e9, err * 1e12, ".-", ms=3)
a1.axhspan(-DELTA_PS, DELTA_PS, color="tab:green", alpha=0.12, label="lock window ±15 ps")
a1.axhline(0, color="k", lw=0.5)
a1.set_ylabel("phase error d4 − d0 (ps)")
a1.legend(loc="lower right", fontsize=8)
a1.set_title("gastrel loop, tt, 3.2 GHz, 40 % input: lock from the model's codes, then a 10 % step (schematic)", fontsize=8)
a2.plot(w["time"] * 1e9, w["vctrl"], lw=0.8)
a2.set_ylabel("vctrl (V)")
a2.set_xlabel("time (ns)")
fig.tight_layout()
fig.savefig(OUT, dpi=90)
print(f"wrote {OUT}")
