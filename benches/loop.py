"""Bench `loop`: the whole transistor loop from the model's calibration."""
import math
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path
from types import SimpleNamespace

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from gastrel import benchdeck, loopdeck, measure, ngspice  # noqa: E402

RUNS = (("", 3.2e9, 0.40), ("_1g6", 1.6e9, 0.60))   # (figure suffix, input frequency, input duty)
DELTA = 15e-12          # lock window, s (the window samplers' Delta)
N_LOCK = 32             # reference cycles judged
START_SHARE = 0.11      # initial phase error, share of T (at least 10 %)
SETTLE_TO = 2e-12       # residual error at the start of the judged cycles
OUTPUTS = ("r0", "r90", "r180", "r270")


# stand-in for the model's calibration (band, DCC code, vctrl, predicted duty) and line fit
def _standin_calibration(corner, f_in):
    table = {("tt", 3.2e9): (1, -17, 0.380), ("ss", 3.2e9): (0, -34, 0.417), ("ff", 3.2e9): (2, -33, 0.392),
             ("tt", 1.6e9): (4, 17, 0.41), ("ss", 1.6e9): (3, 17, 0.42), ("ff", 1.6e9): (5, 17, 0.40)}
    band, code, vctrl = table[(corner, f_in)]
    return SimpleNamespace(band=band, code=code, vctrl=vctrl, locked=True, cal_done=True, duty_pred=0.5)


def _standin_line(corner, band, vctrl, f_in):
    """Line delay S1-S4 against vctrl near lock (linear, K_DL), and the loop gain a cycle."""
    k_dl = {"tt": 600e-12, "ss": 350e-12, "ff": 900e-12}[corner] * (1 + band / 2)
    return (lambda v: 1 / f_in + k_dl * (v - vctrl)), k_dl * 96e-6 / 500e-15


def run_length(err0, gain, period):
    """Stop time: the start, the cycles to settle from err0 with the gain a cycle (times 1.3), N_LOCK judged."""
    settle = math.log(max(abs(err0), SETTLE_TO) / SETTLE_TO) / -math.log(1 - min(gain, 0.9))
    return loopdeck.T_ON + (4 + math.ceil(1.3 * settle) + N_LOCK) * period


def judge(w, vdd, f_in, tag, cal):
    """Print the run's lock verdict, static error, duty of each output beside the model's, and power."""
    t = w["time"]
    t_fb, err = loopdeck.phase_errors(w, vdd, f_in)
    if err.size < N_LOCK + 2:
        # The line did not run: no lock, and the phase and duty figures have nothing to measure.
        print(f"locked{tag} = 0")
        print(f"# not locked{tag}: {err.size} phase errors after arming", file=sys.stderr)
        return
    verdict = measure.lock_verdict(err, delta=DELTA, n=N_LOCK, drift_max=1e-12)
    t_from = t_fb[-N_LOCK - 1]
    duties = {n: measure.duty(t, w[n], vdd / 2, t_from=t_from).mean for n in OUTPUTS}
    print(f"locked{tag} = {1 if verdict.locked else 0}")
    print(f"spe{tag}_ps = {abs(verdict.static_error) * 1e12:.3f}")
    print(f"duty_err_max{tag}_pct = {max(abs(d - 0.5) for d in duties.values()) * 100:.3f}")
    if not tag:
        print(f"power_mw = {measure.power(t, w['idd'], vdd, t_from, t[-1]) * 1e3:.4f}")
    print(f"init_err{tag}_ps = {err[0] * 1e12:.2f}")
    print(f"init_err{tag}_pct_of_t = {abs(err[0]) * f_in * 100:.1f}")
    print(f"drift{tag}_ps = {verdict.drift * 1e12:.3f}")
    print(f"err_max_last32{tag}_ps = {verdict.max_abs * 1e12:.2f}")
    print(f"vctrl_settled{tag}_v = {w['vctrl'][t >= t_from].mean():.4f}")
    for n in OUTPUTS:
        print(f"duty_{n.replace('r', 'rclk')}{tag}_pct = {duties[n] * 100:.2f}")
    print(f"duty_model{tag}_pct = {cal.duty_pred * 100:.2f}")
    if not verdict.locked:
        print(f"# {verdict.reason}{tag}", file=sys.stderr)


def main():
    corner, vdd, work = benchdeck.command_env()
    t_start = time.time()
    plans = []
    for tag, f_in, duty_in in RUNS:
        period = 1 / f_in
        print(f"# calibrating the model at {corner}, {f_in / 1e9:.1f} GHz, {duty_in * 100:.0f} % input", flush=True)
        cal = _standin_calibration(corner, f_in)
        if not (cal.locked and cal.cal_done):
            raise SystemExit(f"the model's calibration did not finish at {f_in / 1e9:.1f} GHz: no codes to start from")
        delay, gain = _standin_line(corner, cal.band, cal.vctrl, f_in)
        vctrl0 = loopdeck.start_vctrl(delay, cal.vctrl, period, vdd, START_SHARE)
        tstop = run_length(delay(vctrl0) - period, gain, period)
        print(f"band{tag} = {cal.band}")
        print(f"code{tag} = {cal.code}")
        print(f"vctrl_cal{tag}_v = {cal.vctrl:.4f}")
        print(f"vctrl_start{tag}_v = {vctrl0:.4f}")
        print(f"# {f_in / 1e9:.1f} GHz: model start error {(delay(vctrl0) - period) * 1e12:.1f} ps, "
              f"gain {gain:.3f} a cycle, run {tstop * 1e9:.1f} ns", flush=True)
        text = loopdeck.deck(corner, vdd, f_in, duty_in, cal.band, cal.code, vctrl0, tstop, loopdeck.STEP[corner],
                             f"loop{tag}.dat")
        plans.append((tag, f_in, cal, tstop, text))

    print(f"# running {len(plans)} transistor loops in parallel", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = [pool.submit(ngspice.run, text, work, f"loop{tag}", 1500) for tag, _, _, _, text in plans]
        results = [j.result() for j in jobs]

    for (tag, f_in, cal, tstop, _), (log, wall) in zip(plans, results):
        w = loopdeck.read(work, f"loop{tag}.dat", tstop)
        print(f"wall{tag}_s = {wall:.1f}")
        print(f"ms_per_point{tag} = {wall * 1e3 / ngspice.time_points(log):.2f}")
        judge(w, vdd, f_in, tag, cal)
    print(f"bench_wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    main()
