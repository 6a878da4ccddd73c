"""Agreement of two per-cycle phase-error responses."""
import numpy as np


def _errors(x, what):
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{what} must be a 1-D list of per-cycle phase errors")
    if not np.isfinite(x).all():
        raise ValueError(f"{what} holds NaN or infinity")
    return x


def response_difference(transistor, model, initial, n=40):
    """Largest |transistor[k] - model[k]| over cycles k = 0 .. n-1, as a share of |initial|.

    Both responses start at the same cycle (the first judged after the disturbance) and must hold at
    least n cycles; ``initial`` (the size of the disturbance) must not be zero."""
    a = _errors(transistor, "the transistors' response")
    b = _errors(model, "the model's response")
    if a.size < n or b.size < n:
        raise ValueError(f"a response of {n} cycles is needed, got {a.size} (transistors) and {b.size} (model)")
    if not (np.isfinite(initial) and initial != 0):
        raise ValueError(f"the initial error must be a non-zero number, got {initial}")
    return float(np.abs(a[:n] - b[:n]).max() / abs(initial))


def step_index(errors, size, first=0):
    """Index of the first cycle from ``first`` on whose error differs from the cycle before by at least half
    of ``size`` (the phase step seen at the phase detector); raises ValueError if there is none."""
    e = _errors(errors, "the response")
    if not size:
        raise ValueError("a step of zero size can't be found")
    jump = np.flatnonzero(np.abs(np.diff(e)) >= abs(size) / 2) + 1
    jump = jump[jump >= max(first, 1)]
    if jump.size == 0:
        raise ValueError(f"no step of {abs(size) * 1e12:.3g} ps in the response")
    return int(jump[0])


def after_step(errors, size, first=0, before=4, n=40):
    """The n cycles from the step on, less the mean of the ``before`` cycles ahead of it (the settled error
    that the step starts from)."""
    e = _errors(errors, "the response")
    k = step_index(e, size, first)
    if k < before:
        raise ValueError(f"the step comes at cycle {k}, with fewer than {before} settled cycles before it")
    if e.size < k + n:
        raise ValueError(f"{e.size - k} cycles after the step, {n} needed")
    return e[k:k + n] - e[k - before:k].mean()


def after_level(errors, size, level, n=40):
    """The n cycles from the first whose error differs from ``level`` (the settled error before the step, from
    another run) by at least half of ``size``, less ``level``."""
    e = _errors(errors, "the response")
    if not size:
        raise ValueError("a step of zero size can't be found")
    jump = np.flatnonzero(np.abs(e - level) >= abs(size) / 2)
    if jump.size == 0:
        raise ValueError(f"no step of {abs(size) * 1e12:.3g} ps from the settled error")
    k = int(jump[0])
    if e.size < k + n:
        raise ValueError(f"{e.size - k} cycles after the step, {n} needed")
    return e[k:k + n] - level
