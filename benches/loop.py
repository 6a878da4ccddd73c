"""Bench `loop`: the whole transistor loop from the model's calibration."""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from gastrel import benchdeck, loopdeck, measure, ngspice  # noqa: E402
import gastrel_model as model  # noqa: E402

RUNS = (("", 3.2e9, 0.40), ("_1g6", 1.6e9, 0.60))   # (figure suffix, input frequency, input duty)
DELTA = 15e-12          # lock window, s (the window samplers' Delta)
N_LOCK = 32             # reference cycles judged
START_SHARE = 0.13      # line delay at the start, share of T from one period (the first pulse runs closer)
SETTLE_TO = 2e-12       # residual error at the start of the judged cycles
JOBS = int(os.environ.get("GASTREL_JOBS", "2"))   # ngspice runs at once (1 beside another bench)
OUTPUTS = ("r90", "r180", "r270", "r0")   # the outputs of taps d1..d4


def run_length(fits, band, vctrl0, vlock, period):
    """Stop time: the start, the cycles that the fitted loop takes from vctrl0 to within SETTLE_TO of its lock
    (times 1.3), and the N_LOCK judged cycles."""
    target = fits.line_delay(band, vlock)
    v = vctrl0
    for settle in range(400):
        err = fits.line_delay(band, v) - target
        if abs(err) < SETTLE_TO:
            break
        v -= fits.i_cp * err / fits.c_loop
    return loopdeck.T_ON + (4 + math.ceil(1.3 * settle) + N_LOCK) * period


def judge(w, vdd, f_in, tag, duty_model):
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
    duties = [measure.duty(t, w[n], vdd / 2, t_from=t_from).mean for n in OUTPUTS]
    print(f"locked{tag} = {1 if verdict.locked else 0}")
    print(f"spe{tag}_ps = {abs(verdict.static_error) * 1e12:.3f}")
    print(f"duty_err_max{tag}_pct = {max(abs(d - 0.5) for d in duties) * 100:.3f}")
    if not tag:
        print(f"power_mw = {measure.power(t, w['idd'], vdd, t_from, t[-1]) * 1e3:.4f}")
    print(f"init_err{tag}_ps = {err[0] * 1e12:.2f}")
    print(f"init_err{tag}_pct_of_t = {abs(err[0]) * f_in * 100:.1f}")
    print(f"drift{tag}_ps = {verdict.drift * 1e12:.3f}")
    print(f"err_max_last32{tag}_ps = {verdict.max_abs * 1e12:.2f}")
    print(f"vctrl_settled{tag}_v = {w['vctrl'][t >= t_from].mean():.4f}")
    for n, d, m in zip(OUTPUTS, duties, duty_model):
        name = n.replace("r", "rclk")
        print(f"duty_{name}{tag}_pct = {d * 100:.2f}")
        print(f"duty_{name}_model{tag}_pct = {m * 100:.2f}")
    if not verdict.locked:
        print(f"# {verdict.reason}{tag}", file=sys.stderr)


def calibrated_run(fits, lib, corner, vdd, work, tag, f_in, duty_in):
    """The model's cold start at this input, then the transistor loop from its codes: (figures, waveforms)."""
    period = 1 / f_in
    cal = model.calibrate(fits, f_in, duty_in, work / f"model{tag}", cosim_lib=lib)
    out = [f"model_locked{tag} = {cal.locked}", f"model_cal_done{tag} = {cal.cal_done}",
           f"band{tag} = {cal.band}", f"code{tag} = {cal.code}", f"vctrl_cal{tag}_v = {cal.vctrl:.4f}"]
    if not (cal.locked and cal.cal_done):
        return out + [f"# the model's calibration did not finish at {f_in / 1e9:.1f} GHz"], None
    vctrl0 = loopdeck.start_vctrl(lambda v: fits.line_delay(cal.band, v), cal.vctrl, period, vdd, START_SHARE)
    err0 = fits.line_delay(cal.band, vctrl0) - fits.line_delay(cal.band, cal.vctrl)
    tstop = run_length(fits, cal.band, vctrl0, cal.vctrl, period)
    out += [f"vctrl_start{tag}_v = {vctrl0:.4f}", f"init_err_model{tag}_ps = {err0 * 1e12:.2f}",
            f"loop_gain_model{tag} = {fits.loop_gain(cal.band, cal.vctrl):.3f}",
            f"# {f_in / 1e9:.1f} GHz: run {tstop * 1e9:.1f} ns"]
    text = loopdeck.deck(corner, vdd, f_in, duty_in, cal.band, cal.code, vctrl0, tstop, loopdeck.STEP[corner],
                         f"loop{tag}.dat")
    log, wall = ngspice.run(text, work, f"loop{tag}", 3000)
    out += [f"wall{tag}_s = {wall:.1f}", f"ms_per_point{tag} = {wall * 1e3 / ngspice.time_points(log):.2f}"]
    duty_model = fits.output_duty(cal.code, cal.band, cal.vctrl, f_in, duty_in)
    return out, (loopdeck.read(work, f"loop{tag}.dat", tstop), f_in, duty_model)


def main():
    corner, vdd, work = benchdeck.command_env()
    t_start = time.time()
    print(f"# fitting the model at {corner}, building the logic beside it", flush=True)
    fits, lib = model.fit_with_logic(work, corner, vdd)
    print(fits.summary)
    print(f"# calibrating the model and running the transistor loop at {len(RUNS)} inputs in parallel", flush=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [(tag, pool.submit(calibrated_run, fits, lib, corner, vdd, work, tag, f_in, duty_in))
                for tag, f_in, duty_in in RUNS]
        for tag, job in jobs:
            lines, run = job.result()
            print("\n".join(lines))
            if run is None:
                print(f"locked{tag} = 0")
                continue
            judge(run[0], vdd, run[1], tag, run[2])
    print(f"bench_wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    main()
