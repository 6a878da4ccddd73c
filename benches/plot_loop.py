"""Plot the loop bench's lock transient: d0-to-d4 phase error per reference cycle and vctrl.

Reads the waveform of a `loop` run (default: the last `signoff sim signoff/gastrel.toml loop --corner tt`,
build/signoff/gastrel.sim.loop/spec/loop/tt/loop.dat) and writes doc/loop_lock_tt.png. The PNG is committed
with this generator; the run it plots is named in README.md.
"""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from gastrel import measure  # noqa: E402

SRC = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/gastrel.sim.loop/spec/loop/tt/loop.dat"
OUT = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/loop_lock_tt.png"
DELTA_PS = 15.0

w = measure.read_wrdata(SRC, ["d0", "d4", "r0", "r90", "r180", "r270", "vctrl", "idd"])
t = w["time"]
vdd = 0.7
r0 = measure.edges(t, w["d0"], vdd / 2, "rise")
r4 = measure.edges(t, w["d4"], vdd / 2, "rise")
r4 = r4[r4 > r0[0] + 1e-9]
err = measure.phase_error(r0, r4)

fig, (a1, a2) = plt.subplots(2, 1, figsize=(6.4, 4.6), sharex=True)
a1.plot(r4[: len(err)] * 1e9, err * 1e12, ".-", ms=3)
a1.axhspan(-DELTA_PS, DELTA_PS, color="tab:green", alpha=0.12, label="lock window ±15 ps")
a1.axhline(0, color="k", lw=0.5)
a1.set_ylabel("phase error d4 − d0 (ps)")
a1.legend(loc="upper right", fontsize=8)
a1.set_title("gastrel loop bench, tt, 3.2 GHz, 40 % input (schematic)", fontsize=9)
a2.plot(t * 1e9, w["vctrl"], lw=0.8)
a2.set_ylabel("vctrl (V)")
a2.set_xlabel("time (ns)")
fig.tight_layout()
fig.savefig(OUT, dpi=90)
print(f"wrote {OUT}")
