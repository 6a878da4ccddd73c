"""Bench `agree`: the model against the transistor loop."""
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "model"))

from gastrel import agreement, benchdeck, loopdeck, ngspice  # noqa: E402
import gastrel_model as model  # noqa: E402

F_IN = 3.2e9
DUTY_IN = 0.40
N_CYCLES = 40           # reference cycles compared
FIRST = 2               # first compared cycle of the decay: the first two pulses through the emptied line run
                        # short (5.0 and 3.7 ps at ss with vctrl held) and are left out
N_PRE = 24              # transistor cycles in lock before the phase step
N_PRE_MODEL = 12        # model cycles before the phase step (it starts at its own lock)
JOBS = int(os.environ.get("GASTREL_JOBS", "2"))   # ngspice runs at once (1 beside another bench)
START_SHARE = 0.11      # vctrl offset: line delay at the start, share of T from one period
STEP_SHARE = 0.10       # input phase step, share of T


def main():
    corner, vdd, work = benchdeck.command_env()
    t_start = time.time()
    period = 1 / F_IN
    print(f"# fitting the model at {corner}, building the logic beside it", flush=True)
    fits, lib = model.fit_with_logic(work, corner, vdd)
    print(fits.summary)
    print(f"# calibrating the model at {F_IN / 1e9:.1f} GHz, {DUTY_IN * 100:.0f} % input", flush=True)
    cal = model.calibrate(fits, F_IN, DUTY_IN, work / "model_cal", cosim_lib=lib)
    print(f"model_locked = {cal.locked}")
    print(f"band = {cal.band}")
    print(f"code = {cal.code}")
    print(f"vctrl_cal_v = {cal.vctrl:.4f}")
    if not (cal.locked and cal.cal_done):
        raise SystemExit("the model's calibration did not finish: no codes to start from")
    vctrl_off = loopdeck.start_vctrl(lambda v: fits.line_delay(cal.band, v), cal.vctrl, period, vdd, START_SHARE)
    phase_step = STEP_SHARE * period
    print(f"vctrl_start_v = {vctrl_off:.4f}")
    print(f"phase_step_ps = {phase_step * 1e12:.2f}")

    print("# model: vctrl offset decaying, input phase step from lock", flush=True)
    model_decay = np.array(model.response(fits, cal.band, cal.code, vctrl_off, F_IN, DUTY_IN, work / "model_decay",
                                          n_cycles=FIRST + N_CYCLES))
    model_step = np.array(model.response(fits, cal.band, cal.code, cal.vctrl, F_IN, DUTY_IN, work / "model_step",
                                         phase_step_s=phase_step, t_step=N_PRE_MODEL * period,
                                         n_cycles=N_CYCLES + 2))

    step = loopdeck.STEP[corner]
    t_step = loopdeck.T_ON + N_PRE * period
    tstop_decay = loopdeck.T_ON + (FIRST + N_CYCLES + 6) * period
    tstop_step = t_step + (N_CYCLES + 4) * period
    decks = {
        "decay": (loopdeck.deck(corner, vdd, F_IN, DUTY_IN, cal.band, cal.code, vctrl_off, tstop_decay, step,
                                "decay.dat"), tstop_decay),
        "step": (loopdeck.deck(corner, vdd, F_IN, DUTY_IN, cal.band, cal.code, cal.vctrl, tstop_step, step,
                               "step.dat", phase_step=phase_step, t_step=t_step), tstop_step),
    }
    print("# transistors: the same two runs, in parallel", flush=True)
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        jobs = {name: pool.submit(ngspice.run, text, work, name, 3000) for name, (text, _) in decks.items()}
        walls = {name: job.result()[1] for name, job in jobs.items()}
    errors = {}
    for name, (_, tstop) in decks.items():
        errors[name] = loopdeck.phase_errors(loopdeck.read(work, f"{name}.dat", tstop), vdd, F_IN)[1]
        print(f"wall_{name}_s = {walls[name]:.1f}")

    # Compare the decay from the same cycle, the step from the step on
    tr_decay = errors["decay"][FIRST:FIRST + N_CYCLES]
    mo_decay = model_decay[FIRST:FIRST + N_CYCLES]
    decay_err = agreement.response_difference(tr_decay, mo_decay, tr_decay[0], N_CYCLES)
    k = agreement.step_index(errors["step"], phase_step, first=N_PRE // 2)
    tr_step = agreement.after_step(errors["step"], phase_step, first=N_PRE // 2, n=N_CYCLES)
    km = int(np.flatnonzero(np.abs(model_step) >= phase_step / 2)[0])
    mo_step = model_step[km:km + N_CYCLES]
    step_part_err = agreement.response_difference(tr_step, mo_step, phase_step, N_CYCLES)

    print(f"init_err_ps = {errors['decay'][0] * 1e12:.2f}")
    print(f"init_err_model_ps = {model_decay[0] * 1e12:.2f}")
    print(f"decay_start_ps = {tr_decay[0] * 1e12:.2f}")
    print(f"decay_start_model_ps = {mo_decay[0] * 1e12:.2f}")
    print(f"settled_before_step_ps = {errors['step'][k - 4:k].mean() * 1e12:.2f}")
    print(f"step_first_cycle_ps = {tr_step[0] * 1e12:.2f}")
    print(f"step_first_cycle_model_ps = {mo_step[0] * 1e12:.2f}")
    print(f"decay_err_pct = {decay_err * 100:.1f}")
    print(f"phase_step_err_pct = {step_part_err * 100:.1f}")
    print(f"step_err_pct = {max(decay_err, step_part_err) * 100:.1f}")
    for name, tr, mo in (("decay", tr_decay, mo_decay), ("step", tr_step, mo_step)):
        print(f"# {name}, per cycle (ps), transistors: " + " ".join(f"{x * 1e12:.1f}" for x in tr))
        print(f"# {name}, per cycle (ps), model:       " + " ".join(f"{x * 1e12:.1f}" for x in mo))
    print(f"bench_wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    main()
