"""Bench `agree`: the model against the transistor loop."""
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from gastrel import agreement, benchdeck, loopdeck, ngspice  # noqa: E402
import loop as loopbench  # noqa: E402

F_IN = 3.2e9
DUTY_IN = 0.40
N_CYCLES = 40           # reference cycles compared
N_PRE = 24              # cycles in lock before the phase step
START_SHARE = 0.11      # vctrl offset: initial phase error, share of T
STEP_SHARE = 0.10       # input phase step, share of T


def _standin_response(corner, band, vctrl_lock, vctrl0, phase_step, n_cycles):
    """First-order phase-domain loop on the stand-in line."""
    delay, gain = loopbench._standin_line(corner, band, vctrl_lock, F_IN)
    if phase_step:
        return np.array([0.0] * 4 + [-phase_step] + [gain * phase_step * (1 - gain) ** k for k in range(n_cycles)])
    return (delay(vctrl0) - 1 / F_IN) * (1 - gain) ** np.arange(n_cycles)


def main():
    corner, vdd, work = benchdeck.command_env()
    t_start = time.time()
    period = 1 / F_IN
    print(f"# calibrating the model at {corner}, {F_IN / 1e9:.1f} GHz, {DUTY_IN * 100:.0f} % input", flush=True)
    cal = loopbench._standin_calibration(corner, F_IN)
    if not (cal.locked and cal.cal_done):
        raise SystemExit("the model's calibration did not finish: no codes to start from")
    delay, gain = loopbench._standin_line(corner, cal.band, cal.vctrl, F_IN)
    vctrl_off = loopdeck.start_vctrl(delay, cal.vctrl, period, vdd, START_SHARE)
    phase_step = STEP_SHARE * period
    t_step = loopdeck.T_ON + N_PRE * period
    tstop_decay = loopdeck.T_ON + (N_CYCLES + 6) * period
    tstop_step = t_step + (N_CYCLES + 4) * period
    print(f"band = {cal.band}")
    print(f"code = {cal.code}")
    print(f"vctrl_cal_v = {cal.vctrl:.4f}")
    print(f"vctrl_start_v = {vctrl_off:.4f}")
    print(f"phase_step_ps = {phase_step * 1e12:.2f}")

    decks = {
        "decay": (loopdeck.deck(corner, vdd, F_IN, DUTY_IN, cal.band, cal.code, vctrl_off, tstop_decay, loopdeck.STEP[corner],
                                "decay.dat"), tstop_decay),
        "step": (loopdeck.deck(corner, vdd, F_IN, DUTY_IN, cal.band, cal.code, cal.vctrl, tstop_step, loopdeck.STEP[corner],
                               "step.dat", phase_step=phase_step, t_step=t_step), tstop_step),
    }
    print("# running the transistor loop twice in parallel: vctrl offset, input phase step", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {name: pool.submit(ngspice.run, text, work, name, 1500) for name, (text, _) in decks.items()}
        walls = {name: job.result()[1] for name, job in jobs.items()}
    errors = {}
    for name, (_, tstop) in decks.items():
        w = loopdeck.read(work, f"{name}.dat", tstop)
        errors[name] = loopdeck.phase_errors(w, vdd, F_IN)[1]
        print(f"wall_{name}_s = {walls[name]:.1f}")

    print("# model: the same two runs", flush=True)
    model_decay = _standin_response(corner, cal.band, cal.vctrl, vctrl_off, 0.0, N_CYCLES)
    model_step = _standin_response(corner, cal.band, cal.vctrl, cal.vctrl, phase_step, N_CYCLES)

    tr_decay = errors["decay"]
    if tr_decay.size < N_CYCLES:
        raise SystemExit(f"the offset run gave {tr_decay.size} phase errors, {N_CYCLES} needed")
    decay_err = agreement.response_difference(tr_decay, model_decay, tr_decay[0], N_CYCLES)
    tr_step = agreement.after_step(errors["step"], phase_step, first=N_PRE // 2, n=N_CYCLES)
    mo_step = agreement.after_step(model_step, phase_step, n=N_CYCLES)
    step_part_err = agreement.response_difference(tr_step, mo_step, phase_step, N_CYCLES)

    k = agreement.step_index(errors["step"], phase_step, first=N_PRE // 2)
    print(f"init_err_ps = {tr_decay[0] * 1e12:.2f}")
    print(f"init_err_model_ps = {model_decay[0] * 1e12:.2f}")
    print(f"settled_before_step_ps = {errors['step'][k - 4:k].mean() * 1e12:.2f}")
    print(f"decay_err_pct = {decay_err * 100:.1f}")
    print(f"phase_step_err_pct = {step_part_err * 100:.1f}")
    print(f"step_err_pct = {max(decay_err, step_part_err) * 100:.1f}")
    for name, tr, mo in (("decay", tr_decay, model_decay), ("step", tr_step, mo_step)):
        print(f"# {name}, per cycle (ps), transistors: " + " ".join(f"{x * 1e12:.1f}" for x in tr[:N_CYCLES]))
        print(f"# {name}, per cycle (ps), model:       " + " ".join(f"{x * 1e12:.1f}" for x in mo[:N_CYCLES]))
    print(f"bench_wall_s = {time.time() - t_start:.1f}")


if __name__ == "__main__":
    main()
