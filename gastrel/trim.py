"""Receiver trim measurements"""

from __future__ import annotations

from typing import Sequence

import numpy as np

from gastrel import measure

__all__ = ["window_duty", "window_alive", "sweep_figures", "code_nearest"]


def window_duty(t, v, window, period: float, vdd: float) -> float | None:
    """Duty (%) of the high pulse of ``v`` that starts in the window's last period.

    Definition.  Edges at vdd/2 with a hysteresis of 0.1 vdd (``measure.edges``).  The window [t0, t1) must
    hold exactly one rising edge r in [t1 - period, t1); f is the first falling edge after r, and must come
    before t1 + 0.6 period.  Duty = 100 (f - r) / period.  Returns None when there is no such pulse (a clock
    that stopped or a pulse that never ends): the caller counts it, it is never a number.
    """
    t0, t1 = window
    if not (period > 0 and t1 - t0 >= period * (1 - 1e-6)):
        raise ValueError(f"window {window} is shorter than one period {period}")
    rises = measure.edges(t, v, vdd / 2, "rise", hyst=0.1 * vdd)
    falls = measure.edges(t, v, vdd / 2, "fall", hyst=0.1 * vdd)
    r = rises[(rises >= t1 - period) & (rises < t1)]
    if r.size != 1:
        return None
    f = falls[falls > r[0]]
    if f.size == 0 or f[0] > t1 + 0.6 * period:
        return None
    return 100.0 * (f[0] - r[0]) / period


def window_alive(t, nodes: dict, window, period: float, vdd: float, skip: int = 1) -> tuple[bool, float]:
    """Whether every node makes one full falling edge for each input edge that drives it, and the least swing.

    ``nodes`` maps a name to (v, starts): the node's waveform and the times of the input edges that start
    its falling transition.  Definition.  The starts s_k judged are those in [t0 + skip period, t1) of the
    window [t0, t1) (its first ``skip`` periods are not judged).  A node is alive when each [s_k, s_k + period) holds exactly
    one falling edge at vdd/2 with a hysteresis of 0.3 vdd (the edge crosses both 80 % and 20 % of vdd).
    Its swing after s_k is the peak-to-peak voltage over [s_k, s_k + period); the least over the nodes and
    the starts is returned in % of vdd.  Raises ValueError when no start is judged.
    """
    t = np.asarray(t, dtype=float)
    t0, t1 = window
    alive = True
    swing = np.inf
    for name, (v, starts) in nodes.items():
        v = np.asarray(v, dtype=float)
        starts = np.asarray(starts, dtype=float)
        starts = starts[(starts >= t0 + skip * period) & (starts < t1)]
        if starts.size == 0:
            raise ValueError(f"{name}: no input edge to judge in window {window}")
        e = measure.edges(t, v, vdd / 2, "fall", hyst=0.3 * vdd)
        for s in starts:
            if int(((e >= s) & (e < s + period)).sum()) != 1:
                alive = False
            sel = (t >= s) & (t < s + period)
            if not sel.any():
                raise ValueError(f"{name}: no sample after the input edge at {s:.6g}")
            swing = min(swing, 100.0 * (v[sel].max() - v[sel].min()) / vdd)
    return alive, float(swing)


def sweep_figures(codes: Sequence[int], duty: Sequence[float]) -> dict:
    """Range, steps and monotonic from a sweep of every code from -63 to 63 in order.

    Definition.  range_pos = duty(63) - duty(0), range_neg = duty(0) - duty(-63); step_max = the largest
    |duty(c + 1) - duty(c)|, step_min = the smallest signed step; monotonic = 1 when every step is > 0
    (the duty rises with the code), else 0.  Raises ValueError unless ``codes`` is -63..63 in order.
    """
    codes = list(codes)
    if codes != list(range(-63, 64)):
        raise ValueError("sweep_figures needs every code from -63 to 63, in order")
    d = np.asarray(duty, dtype=float)
    if d.size != len(codes) or not np.isfinite(d).all():
        raise ValueError("sweep_figures needs one finite duty a code")
    steps = np.diff(d)
    return {
        "range_pos": float(d[-1] - d[63]),
        "range_neg": float(d[63] - d[0]),
        "step_max": float(np.abs(steps).max()),
        "step_min": float(steps.min()),
        "monotonic": int((steps > 0).all()),
    }


def code_nearest(codes: Sequence[int], duty: Sequence[float], target: float = 50.0) -> int:
    """The code whose duty lies nearest ``target`` (the lower code on a tie)."""
    d = np.abs(np.asarray(duty, dtype=float) - target)
    if d.size != len(codes) or d.size == 0 or not np.isfinite(d).all():
        raise ValueError("code_nearest needs one finite duty a code")
    return int(list(codes)[int(np.argmin(d))])
