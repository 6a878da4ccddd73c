"""Bench `model`: the fitted behavioural loop"""
import os
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gastrel import model as gm
from gastrel import benchdeck, cputime, measure

DUTY_IN = 0.40
CASES = (("c16", 1.6e9, False), ("c32", 3.2e9, True))
N_RESP = 40
JOBS = int(os.environ.get("GASTREL_JOBS", "2"))   # cases at once


def run_case(fits, lib, work, name, f_in, drift):
    """One cold start (and drift), standby and relock of the model, then its static phase error: (lines, good,
    worst relock error in s)."""
    out = [f"# {name}: cold start at {f_in / 1e9:.1f} GHz, {DUTY_IN * 100:.0f} % input"
           + (", then drift" if drift else "") + f", then {gm.STBY_TIME * 1e6:.0f} us standby and the relock"]
    c = gm.calibrate(fits, f_in, DUTY_IN, work / name, drift=drift, cosim_lib=lib, standby=True)
    out += [f"{name}_band = {c.band}",
            f"{name}_vctrl_v = {c.vctrl:.4f}",
            f"{name}_code = {c.code}",
            f"{name}_duty_err_pred_pct = {c.duty_pred * 100:.3f}",
            f"{name}_duty_err_run_pct = {max(abs(d - 0.5) for d in c.duty_taps) * 100:.3f}",
            f"{name}_t_lock_ns = {c.t_lock * 1e9:.1f}",
            f"{name}_t_cal_ns = {c.t_cal * 1e9:.1f}",
            f"{name}_locked = {c.locked}",
            f"{name}_cal_done = {c.cal_done}",
            f"{name}_cal_fail = {c.cal_fail}",
            f"{name}_low_margin = {c.low_margin}",
            f"{name}_loss = {c.loss}",
            f"{name}_loop_gain = {fits.loop_gain(c.band, c.vctrl):.3f}",
            f"{name}_run_s = {c.wall:.1f}"]
    if drift:
        out.append(f"{name}_drift_held = {c.drift_held}")
    good = c.cal_done == 1 and c.locked == 1 and c.cal_fail == 0

    # standby and relock: worst |phase error| of N_RELOCK cycles from RELOCK_SKIP after stby falls
    r = c.relock
    if r is None:
        out += [f"# {name}: no cal_done, so no standby: the relock is not judged", f"{name}_relock_err_ps = nan"]
    else:
        out += [f"{name}_stby_vctrl_entry_v = {r.vc_entry:.4f}",
                f"{name}_stby_vctrl_wake_v = {r.vc_wake:.4f}",
                f"{name}_stby_drift_mv = {(r.vc_wake - r.vc_entry) * 1e3:.3f}",
                f"{name}_stby_leak_pa = {r.leak * 1e12:.2f}",
                f"{name}_stby_points = {r.points}",
                f"{name}_wake_to_arm_cycles = {r.wake_to_arm:.1f}",
                f"{name}_relock_cycles = {r.err.size}",
                f"{name}_relock_err_ps = {np.abs(r.err).max() * 1e12:.3f}",
                f"{name}_relock_mean_ps = {r.err.mean() * 1e12:.3f}",
                f"{name}_wake_to_lock_ns = {r.wake_to_lock * 1e9:.1f}",
                f"{name}_relock_locked = {r.locked}",
                f"{name}_relock_loss = {r.loss}"]

    # static phase error: the found state held, 1 ps steps
    if good:
        err = np.array(gm.response(fits, c.band, c.code, c.vctrl, f_in, DUTY_IN, work / f"{name}_spe",
                                   n_cycles=N_RESP))
        verdict = measure.lock_verdict(err, n=16)
        out += [f"{name}_spe_ps = {verdict.static_error * 1e12:.3f}",
                f"{name}_spe_locked = {int(verdict.locked)}"]
    return out, good, (float("nan") if r is None else float(np.abs(r.err).max()))


def main():
    """Fits at the corner, then cold starts at 1.6 and 3.2 GHz, a drift case, and a standby with retained codes
    and the relock after it."""
    t0 = time.time()
    corner, vdd, work = benchdeck.command_env()

    # block decks and fits
    print(f"# model, corner {corner}: block decks, and the logic for d_cosim beside them", flush=True)
    fits, lib = gm.fit_with_logic(work, corner, vdd)
    print(fits.summary, flush=True)
    print(f"fit_wall_s = {time.time() - t0:.1f}", flush=True)

    # loop gain per reference cycle, fitted line slope and pump charge, each band at vdd/2
    gains = [fits.loop_gain(b, vdd / 2) for b in range(8)]
    print(f"model_g_min = {min(gains):.3f}")
    print(f"model_g_max = {max(gains):.3f}")
    print(f"model_pump_offset_ps = {fits.pump_offset * 1e12:.3f}", flush=True)
    print(f"# standby: vctrl held on the loop capacitor, leaked by the idle pump's leakage from a DC run without "
          f"shunts (fit_leak, fit_ileak_free_*; a sweep that does not converge fails the fit, it is never taken "
          f"as zero), {gm.STBY_TIME * 1e6:.0f} us; relock judged over {gm.N_RELOCK} "
          f"cycles from {gm.RELOCK_SKIP * 1e9:.0f} ns after stby falls, step cap {gm.TMAX_FINE * 1e12:.0f} ps "
          f"from {gm.FINE_LEAD * 1e9:.0f} ns before them", flush=True)

    # the cases at once
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [pool.submit(run_case, fits, lib, work, *case) for case in CASES]
        ok, relock = 0, []
        for job in jobs:
            lines, good, err = job.result()
            print("\n".join(lines), flush=True)
            ok += int(good)
            relock.append(err)

    print(f"model_cold_start_ok = {ok}")
    print(f"model_cases = {len(CASES)}")
    # a case without a relock makes the figure nan (not judged is a miss)
    print(f"relock_err_ps = {max(relock) * 1e12 if all(np.isfinite(relock)) else float('nan'):.3f}")
    print(f"wall_s = {time.time() - t0:.1f}")
    cputime.print_cpu()


if __name__ == "__main__":
    main()
