"""Bench loop: the transistor loop from the model's calibration"""
import math
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from gastrel import agreement, benchdeck, cputime, loopdeck, measure, model, ngspice

RUNS = (("", 3.2e9, 0.40), ("_1g6", 1.6e9, 0.60))   # (figure suffix, input frequency, input duty)
COMPARED = ""           # the run whose decay and phase step the model's response is compared with
DELTA = 15e-12          # lock window, s (the window samplers' Delta)
N_LOCK = 32             # reference cycles judged
START_SHARE = 0.13      # line delay at the start, share of T from one period (the first pulse runs closer)
SETTLE_TO = 2e-12       # residual error at the start of the judged cycles
STEP_SHARE = 0.10       # input phase step after the judged cycles, share of T
N_COMPARE = 40          # reference cycles compared, decay and step each
FIRST = 2               # first two pulses through the emptied line run short, 5.0 and 3.7 ps at ss
SETTLED = 4             # cycles before the step whose mean is the settled error
JOBS = int(os.environ.get("GASTREL_JOBS", "2"))   # ngspice runs at once (1 beside another bench)
OUTPUTS = ("r90", "r180", "r270", "r0")   # the outputs of taps d1..d4


def settle_cycles(fits, band, vctrl0, vlock):
    """Cycles that the fitted loop takes from vctrl0 to within SETTLE_TO of the line's delay at vlock."""
    target = fits.line_delay(band, vlock)
    v = vctrl0
    for settle in range(400):
        err = fits.line_delay(band, v) - target
        if abs(err) < SETTLE_TO:
            break
        v -= fits.i_cp * err / fits.c_loop
    return settle


def run_length(fits, band, vctrl0, vlock, period):
    """Stop time: the start, the cycles that the fitted loop takes from vctrl0 to within SETTLE_TO of its lock
    (times 1.3), and the N_LOCK judged cycles."""
    return loopdeck.T_ON + (4 + math.ceil(1.3 * settle_cycles(fits, band, vctrl0, vlock)) + N_LOCK) * period


def step_cycles(fits, band, vlock, phase_step):
    """Cycles run after the input phase step: N_COMPARE, or the fitted loop's settling if longer (times 1.3),
    and 4 more for the step's own cycle and the last edges."""
    # The step's cycle reads a line short by phase_step: the pump's charge for it moves vctrl once
    kicked = vlock + fits.i_cp * phase_step / fits.c_loop
    return max(N_COMPARE, math.ceil(1.3 * settle_cycles(fits, band, kicked, vlock))) + 4


def judge(w, vdd, f_in, tag, duty_model, t_end=None):
    """Print the run's lock verdict, static error, duty of each output beside the model's, and power, over the
    N_LOCK cycles before t_end (the end of the run if None)."""
    t = w["time"]
    t_end = t[-1] if t_end is None else t_end
    t_fb, err = loopdeck.phase_errors(w, vdd, f_in)
    t_fb, err = t_fb[t_fb < t_end], err[t_fb < t_end]
    if err.size < N_LOCK + 2:
        # The line did not run: no lock, and the phase and duty figures have nothing to measure.
        print(f"locked{tag} = 0")
        print(f"# not locked{tag}: {err.size} phase errors after arming", file=sys.stderr)
        return
    verdict = measure.lock_verdict(err, delta=DELTA, n=N_LOCK, drift_max=1e-12)
    t_from = t_fb[-N_LOCK - 1]
    duties = [measure.duty(t, w[n], vdd / 2, t_from=t_from, t_to=t_end).mean for n in OUTPUTS]
    print(f"locked{tag} = {1 if verdict.locked else 0}")
    print(f"spe{tag}_ps = {abs(verdict.static_error) * 1e12:.3f}")
    print(f"duty_err_max{tag}_pct = {max(abs(d - 0.5) for d in duties) * 100:.3f}")
    if not tag:
        print(f"power_mw = {measure.power(t, w['idd'], vdd, t_from, t_end) * 1e3:.4f}")
    print(f"init_err{tag}_ps = {err[0] * 1e12:.2f}")
    print(f"init_err{tag}_pct_of_t = {abs(err[0]) * f_in * 100:.1f}")
    print(f"drift{tag}_ps = {verdict.drift * 1e12:.3f}")
    print(f"err_max_last32{tag}_ps = {verdict.max_abs * 1e12:.2f}")
    print(f"vctrl_settled{tag}_v = {w['vctrl'][(t >= t_from) & (t <= t_end)].mean():.4f}")
    for n, d, m in zip(OUTPUTS, duties, duty_model):
        name = n.replace("r", "rclk")
        print(f"duty_{name}{tag}_pct = {d * 100:.2f}")
        print(f"duty_{name}_model{tag}_pct = {m * 100:.2f}")
    if not verdict.locked:
        print(f"# {verdict.reason}{tag}", file=sys.stderr)


def calibrated_run(fits, lib, corner, vdd, work, tag, f_in, duty_in, compared=False):
    """The model's cold start at this input, then the transistor loop from its codes: (figures, run). A
    compared run ends in an input phase step, and the model's response to its decay and step follows it."""
    period = 1 / f_in
    cal = model.calibrate(fits, f_in, duty_in, work / f"model{tag}", cosim_lib=lib)
    out = [f"model_locked{tag} = {cal.locked}", f"model_cal_done{tag} = {cal.cal_done}",
           f"band{tag} = {cal.band}", f"code{tag} = {cal.code}", f"vctrl_cal{tag}_v = {cal.vctrl:.4f}"]
    if not (cal.locked and cal.cal_done):
        return out + [f"# the model's calibration did not finish at {f_in / 1e9:.1f} GHz"], None
    vctrl0 = loopdeck.start_vctrl(lambda v: fits.line_delay(cal.band, v), cal.vctrl, period, vdd, START_SHARE)
    err0 = fits.line_delay(cal.band, vctrl0) - fits.line_delay(cal.band, cal.vctrl)
    tstop = run_length(fits, cal.band, vctrl0, cal.vctrl, period)
    step = None
    if compared:
        # Step the input right after the judged cycles, so that those stay as in a run without it. The errors
        # from T_ON + 2 T on are the PFD's compared cycles: about n_pre of them come before the step. Where
        # the fitted loop settles so fast that the decay's compared cycles would reach the step, the step
        # waits for them.
        t_step = tstop
        n_pre = round((t_step - loopdeck.T_ON) / period) - 2
        if n_pre <= FIRST + N_COMPARE:
            t_step += (FIRST + N_COMPARE + 1 - n_pre) * period
        phase_step = STEP_SHARE * period
        tstop = t_step + step_cycles(fits, cal.band, cal.vctrl, phase_step) * period
        step = dict(t_step=t_step, phase_step=phase_step)
        out += [f"phase_step_ps = {phase_step * 1e12:.2f}",
                f"step_added_ns = {(tstop - t_step) * 1e9:.2f}",
                f"# {f_in / 1e9:.1f} GHz: input {phase_step * 1e12:.1f} ps later from {t_step * 1e9:.2f} ns"]
    out += [f"vctrl_start{tag}_v = {vctrl0:.4f}", f"init_err_model{tag}_ps = {err0 * 1e12:.2f}",
            f"loop_gain_model{tag} = {fits.loop_gain(cal.band, cal.vctrl):.3f}",
            f"# {f_in / 1e9:.1f} GHz: run {tstop * 1e9:.1f} ns"]
    def text(klu):
        return loopdeck.deck(corner, vdd, f_in, duty_in, cal.band, cal.code, vctrl0, tstop, loopdeck.STEP[corner],
                             f"loop{tag}.dat", phase_step=step["phase_step"] if step else 0.0,
                             t_step=step["t_step"] if step else None, klu=klu)

    log, wall, solver = ngspice.run_klu(text, work, f"loop{tag}", 3000, klu=loopdeck.KLU[corner])
    out += [f"wall{tag}_s = {wall:.1f}", f"ms_per_point{tag} = {wall * 1e3 / ngspice.time_points(log):.2f}",
            f"# {f_in / 1e9:.1f} GHz: transistor run on {solver}"]
    duty_model = fits.output_duty(cal.code, cal.band, cal.vctrl, f_in, duty_in)
    run = dict(w=loopdeck.read(work, f"loop{tag}.dat", tstop), f_in=f_in, duty_in=duty_in, duty_model=duty_model,
               step=step)
    if compared:
        run["model"] = model_responses(fits, work, cal, vctrl0, run, vdd)
    return out, run


def step_cycle(run, vdd):
    """(cycles before the step, the cycle whose error shows the step) of the transistor run."""
    t_fb, err = loopdeck.phase_errors(run["w"], vdd, run["f_in"])
    k_pre = int(np.count_nonzero(t_fb < run["step"]["t_step"]))
    return k_pre, agreement.step_index(err, run["step"]["phase_step"], first=k_pre)


def model_responses(fits, work, cal, vctrl0, run, vdd):
    """The model's response from the transistor run's start with static controls, (decay, step) per-cycle
    errors, the step at the transistors' step cycle; or the reason why there is none."""
    try:
        k = step_cycle(run, vdd)[1]
    except ValueError as why:
        return str(why)
    f_in, period = run["f_in"], 1 / run["f_in"]
    args = (fits, cal.band, cal.code, vctrl0, f_in, run["duty_in"])
    decay = model.response(*args, work / "model_decay", n_cycles=max(FIRST + N_COMPARE, k))
    # Switch the model's input within its cycle k + 1, which puts the step at its error k (checked at tt, ss
    # and ff on the model's waveforms). Its settled error comes from the decay run.
    after = model.response(*args, work / "model_step", phase_step_s=run["step"]["phase_step"],
                           t_step=0.1e-9 + (k + 1.5) * period, n_cycles=N_COMPARE + SETTLED)
    return np.array(decay), np.array(after)


def compare(run, vdd):
    """Print the decay's and the step's difference between the model and the transistors, and the worse."""
    if isinstance(run["model"], str):
        print(f"# no comparison: {run['model']}", file=sys.stderr)
        return
    phase_step = run["step"]["phase_step"]
    err = loopdeck.phase_errors(run["w"], vdd, run["f_in"])[1]
    k_pre, k = step_cycle(run, vdd)
    if k_pre < FIRST + N_COMPARE:
        print(f"# no comparison: {k_pre} cycles before the step, {FIRST + N_COMPARE} needed", file=sys.stderr)
        return
    mo_all, mo_after = run["model"]

    # Compare the decay from the same cycle
    tr_decay = err[FIRST:FIRST + N_COMPARE]
    mo_decay = mo_all[FIRST:FIRST + N_COMPARE]
    decay_err = agreement.response_difference(tr_decay, mo_decay, tr_decay[0], N_COMPARE)

    # Compare the step from the step on, each less its own settled error
    tr_step = agreement.after_step(err, phase_step, first=k_pre, before=SETTLED, n=N_COMPARE)
    settled_model = mo_all[k - SETTLED:k].mean()
    mo_step = agreement.after_level(mo_after, phase_step, settled_model, n=N_COMPARE)
    km = int(np.flatnonzero(np.abs(mo_after - settled_model) >= phase_step / 2)[0])
    step_part_err = agreement.response_difference(tr_step, mo_step, phase_step, N_COMPARE)

    print(f"step_cycle = {k}")
    print(f"decay_start_ps = {tr_decay[0] * 1e12:.2f}")
    print(f"decay_start_model_ps = {mo_decay[0] * 1e12:.2f}")
    print(f"settled_before_step_ps = {err[k - SETTLED:k].mean() * 1e12:.2f}")
    print(f"settled_before_step_model_ps = {settled_model * 1e12:.2f}")
    print(f"step_first_cycle_ps = {tr_step[0] * 1e12:.2f}")
    print(f"step_first_cycle_model_ps = {mo_step[0] * 1e12:.2f}")
    print(f"decay_err_pct = {decay_err * 100:.1f}")
    print(f"phase_step_err_pct = {step_part_err * 100:.1f}")
    print(f"step_err_pct = {max(decay_err, step_part_err) * 100:.1f}")
    for name, tr, mo in (("decay", tr_decay, mo_decay), ("step", tr_step, mo_step)):
        print(f"# {name}, per cycle (ps), transistors: " + " ".join(f"{x * 1e12:.1f}" for x in tr))
        print(f"# {name}, per cycle (ps), model:       " + " ".join(f"{x * 1e12:.1f}" for x in mo))
    if km:
        print("# model before its step (ps): " + " ".join(f"{x * 1e12:.1f}" for x in mo_after[:km])
              + f"; its decay run at cycles {k - km}..{k - 1}: "
              + " ".join(f"{x * 1e12:.1f}" for x in mo_all[k - km:k]))


def main():
    corner, vdd, work = benchdeck.command_env()
    t_start = time.time()
    print(f"# fitting the model at {corner}, building the logic beside it", flush=True)
    fits, lib = model.fit_with_logic(work, corner, vdd)
    print(fits.summary)
    print(f"# calibrating the model and running the transistor loop at {len(RUNS)} inputs in parallel, then "
          "the model's response to the first run's decay and step", flush=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = [(tag, pool.submit(calibrated_run, fits, lib, corner, vdd, work, tag, f_in, duty_in,
                                  tag == COMPARED))
                for tag, f_in, duty_in in RUNS]
        for tag, job in jobs:
            lines, run = job.result()
            print("\n".join(lines))
            if run is None:
                print(f"locked{tag} = 0")
                continue
            t_end = run["step"]["t_step"] if run["step"] else None
            judge(run["w"], vdd, run["f_in"], tag, run["duty_model"], t_end)
            if run["step"]:
                compare(run, vdd)
    print(f"bench_wall_s = {time.time() - t_start:.1f}")
    cputime.print_cpu()


if __name__ == "__main__":
    main()
