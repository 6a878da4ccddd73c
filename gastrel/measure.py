"""Waveform measurements of the benches"""

from __future__ import annotations

import io
import warnings
from pathlib import Path
from typing import NamedTuple, Sequence

import numpy as np

__all__ = [
    "WrdataError",
    "read_wrdata",
    "edges",
    "Duty",
    "duty",
    "Period",
    "period",
    "EdgePairs",
    "pair_edges",
    "phase_error",
    "LockVerdict",
    "lock_verdict",
    "PAIRS",
    "Spacing",
    "spacing",
    "Pulses",
    "pulse_widths",
    "power",
]


# --------------------------------------------------------------------------------------------------
# ngspice wrdata reader


class WrdataError(ValueError):
    """A wrdata file that is missing, empty or malformed."""


def read_wrdata(path, names: Sequence[str], single_scale: bool = False) -> dict[str, np.ndarray]:
    """Read an ngspice ``wrdata`` file and map its columns to the names given.

    Format: one header-less row a time point, whitespace-separated columns.  By default (ngspice's
    plain ``wrdata``) every vector brings its own scale column, ``time v1 time v2 ...``, so a row has
    ``2 * len(names)`` columns; with ``single_scale=True`` (``set wr_singlescale``) a row is
    ``time v1 v2 ...``, ``1 + len(names)`` columns.  ``names`` are the vectors in the order they were
    written (``wrdata f v(d0) v(d4)`` -> ``["d0", "d4"]``).

    Returns ``{"time": t, name: values, ...}`` as float arrays.

    Raises ``WrdataError`` on: a missing or unreadable file; a file with no data row; a row with more or
    fewer columns than expected (a truncated last line included); a token that is not a number; NaN or
    infinity anywhere; a vector's time column that differs from the first; time that decreases from
    one row to the next (equal consecutive times, which ngspice's 8-digit print can give, are kept).
    Blank lines are skipped.
    """
    names = list(names)
    if not names:
        raise WrdataError("read_wrdata: no vector names given")
    if len(set(names)) != len(names):
        raise WrdataError(f"read_wrdata: repeated vector name in {names}")
    if "time" in names:
        raise WrdataError("read_wrdata: 'time' is the scale, not a vector name")
    p = Path(path)
    try:
        text = p.read_text()
    except FileNotFoundError:
        raise WrdataError(f"{p}: no such wrdata file") from None
    except (OSError, UnicodeDecodeError) as exc:
        raise WrdataError(f"{p}: cannot read wrdata file: {exc}") from None

    ncol = 1 + len(names) if single_scale else 2 * len(names)
    data = None
    try:  # fast path for a well-formed file; anything odd goes to the line-by-line reader
        with warnings.catch_warnings():
            warnings.simplefilter("error")
            data = np.loadtxt(io.StringIO(text), dtype=float, comments=None, ndmin=2)
    except (ValueError, UserWarning):
        data = None
    if data is None or data.shape[1] != ncol or data.shape[0] == 0:
        data = _parse_rows(p, text, ncol, names, single_scale)
    finite = np.isfinite(data)
    if not finite.all():
        r, c = np.argwhere(~finite)[0]
        raise WrdataError(f"{p}: row {r + 1} column {c + 1} is {data[r, c]} (NaN or infinite)")

    t = data[:, 0]
    if single_scale:
        values = {name: data[:, 1 + k] for k, name in enumerate(names)}
    else:
        values = {}
        for k, name in enumerate(names):
            tk = data[:, 2 * k]
            if not np.array_equal(tk, t):
                r = int(np.argmax(tk != t))
                raise WrdataError(
                    f"{p}: time column of vector {name!r} differs from the first at row {r + 1}"
                )
            values[name] = data[:, 2 * k + 1]
    back = np.flatnonzero(np.diff(t) < 0)
    if back.size:
        r = int(back[0])
        raise WrdataError(
            f"{p}: time is not monotonic: row {r + 2} ({t[r + 1]:.9g}) before row {r + 1} ({t[r]:.9g})"
        )
    return {"time": t, **values}


def _parse_rows(p: Path, text: str, ncol: int, names: list, single_scale: bool) -> np.ndarray:
    """Line-by-line wrdata parse that names the first bad line."""
    rows = []
    for lineno, line in enumerate(text.splitlines(), start=1):
        parts = line.split()
        if not parts:
            continue
        if len(parts) != ncol:
            raise WrdataError(
                f"{p}:{lineno}: {len(parts)} columns, expected {ncol} for vectors {names}"
                f"{' (single scale)' if single_scale else ' (time, value per vector)'}"
            )
        try:
            rows.append([float(x) for x in parts])
        except ValueError:
            bad = next(x for x in parts if not _is_float(x))
            raise WrdataError(f"{p}:{lineno}: not a number: {bad!r}") from None
    if not rows:
        raise WrdataError(f"{p}: empty wrdata file (no data row)")
    return np.asarray(rows, dtype=float)


def _is_float(x: str) -> bool:
    try:
        float(x)
    except ValueError:
        return False
    return True


# --------------------------------------------------------------------------------------------------
# input checks


def _wave(t, v, what: str = "v") -> tuple[np.ndarray, np.ndarray]:
    """Check a sampled waveform: 1-D, equal lengths, at least two points, finite, time not decreasing."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise ValueError(f"time and {what} must be 1-D arrays")
    if t.size != v.size:
        raise ValueError(f"time has {t.size} points, {what} has {v.size}")
    if t.size < 2:
        raise ValueError(f"a waveform needs at least two points, got {t.size}")
    if not (np.isfinite(t).all() and np.isfinite(v).all()):
        raise ValueError(f"time or {what} holds NaN or infinity")
    if (np.diff(t) < 0).any():
        raise ValueError("time decreases")
    return t, v


def _times(x, what: str) -> np.ndarray:
    """Check a list of event times: 1-D, finite, not decreasing."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise ValueError(f"{what} must be a 1-D list of times")
    if not np.isfinite(x).all():
        raise ValueError(f"{what} holds NaN or infinity")
    if (np.diff(x) < 0).any():
        raise ValueError(f"{what} are not in time order")
    return x


def _window(t_from, t_to) -> tuple[float, float]:
    lo = -np.inf if t_from is None else float(t_from)
    hi = np.inf if t_to is None else float(t_to)
    if not lo < hi:
        raise ValueError(f"empty window: t_from {t_from} is not before t_to {t_to}")
    return lo, hi


# --------------------------------------------------------------------------------------------------
# edges, duty, period


def edges(t, v, level: float, direction: str = "rise", hyst: float = 0.0) -> np.ndarray:
    """Times at which ``v`` crosses ``level``, by linear interpolation.

    Definition.  With ``hyst`` = 0 a rising edge lies between samples i and i+1 where
    ``v[i] < level <= v[i+1]``, a falling edge where ``v[i] >= level > v[i+1]``; its time is
    ``t[i] + (level - v[i]) * (t[i+1] - t[i]) / (v[i+1] - v[i])``.

    With ``hyst`` > 0 the signal is low once it has been below ``level - hyst`` and high once it has
    reached ``level + hyst``; only a change of that state is an edge, so ringing that stays inside
    ``level ± hyst`` makes none.  The edge's time is the last crossing of ``level`` (same interpolation)
    before the signal reaches the far side of the band.  A signal that starts inside the band gets its
    state from where it first leaves it, without an edge.

    ``direction`` is ``'rise'``, ``'fall'`` or ``'both'``.  Returns the edge times in time order; rising
    and falling edges alternate.
    """
    t, v = _wave(t, v)
    if direction not in ("rise", "fall", "both"):
        raise ValueError(f"direction must be 'rise', 'fall' or 'both', not {direction!r}")
    if not (np.isfinite(hyst) and hyst >= 0):
        raise ValueError(f"hysteresis must be >= 0, got {hyst}")
    level = float(level)
    lo, hi = level - hyst, level + hyst

    zone = np.zeros(v.size, dtype=np.int8)
    zone[v < lo] = -1
    zone[v >= hi] = 1
    # state = zone of the last sample outside the band (0 before the signal first leaves it)
    last = np.where(zone != 0, np.arange(v.size), -1)
    last = np.maximum.accumulate(last)
    state = np.where(last >= 0, zone[np.maximum(last, 0)], 0)

    prev, cur = state[:-1], state[1:]
    j_rise = np.flatnonzero((prev == -1) & (cur == 1)) + 1
    j_fall = np.flatnonzero((prev == 1) & (cur == -1)) + 1

    def at(i: np.ndarray) -> np.ndarray:
        return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])

    out = []
    if direction in ("rise", "both"):
        cross = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
        i = cross[np.searchsorted(cross, j_rise - 1, side="right") - 1]
        out.append(at(i))
    if direction in ("fall", "both"):
        cross = np.flatnonzero((v[:-1] >= level) & (v[1:] < level))
        i = cross[np.searchsorted(cross, j_fall - 1, side="right") - 1]
        out.append(at(i))
    return np.sort(np.concatenate(out)) if out else np.empty(0)


class Duty(NamedTuple):
    per_cycle: np.ndarray  # high time / period of each complete cycle in the window
    mean: float  # mean of per_cycle
    t_start: np.ndarray  # rising edge that opens each cycle


def duty(t, v, level: float, t_from=None, t_to=None, hyst: float = 0.0) -> Duty:
    """Per-cycle duty cycle and its mean.

    Definition.  With rising edges r_k and falling edges f_k (``edges``), cycle k runs from r_k to
    r_{k+1} and holds the one falling edge f with r_k < f < r_{k+1}; its duty is
    ``(f - r_k) / (r_{k+1} - r_k)``.  Only the cycles with ``t_from <= r_k`` and ``r_{k+1} <= t_to``
    count (None: no bound).  ``mean`` is the plain mean of the per-cycle duties.

    Raises ``ValueError`` if no complete cycle lies in the window.
    """
    rises = edges(t, v, level, "rise", hyst)
    falls = edges(t, v, level, "fall", hyst)
    lo, hi = _window(t_from, t_to)
    r0, r1 = rises[:-1], rises[1:]
    keep = (r0 >= lo) & (r1 <= hi)
    r0, r1 = r0[keep], r1[keep]
    if r0.size == 0:
        raise ValueError(
            f"duty: no complete cycle (rise to rise) in [{lo:.6g}, {hi:.6g}]: "
            f"{rises.size} rising edges in the record"
        )
    a = np.searchsorted(falls, r0, side="right")
    b = np.searchsorted(falls, r1, side="left")
    if not (b - a == 1).all():  # edges() alternates, so this only trips on coincident times
        raise ValueError("duty: a cycle without exactly one falling edge")
    per = (falls[a] - r0) / (r1 - r0)
    return Duty(per, float(per.mean()), r0)


class Period(NamedTuple):
    periods: np.ndarray  # r_{k+1} - r_k for each complete cycle in the window
    mean: float
    t_start: np.ndarray  # rising edge that opens each cycle


def period(t, v, level: float, t_from=None, t_to=None, hyst: float = 0.0) -> Period:
    """Periods from rising edges.

    Definition.  With rising edges r_k (``edges``), period k is ``r_{k+1} - r_k``, counted when
    ``t_from <= r_k`` and ``r_{k+1} <= t_to`` (None: no bound); ``mean`` is their plain mean, which
    equals (last rise - first rise) / count.

    Raises ``ValueError`` if no complete cycle lies in the window.
    """
    rises = edges(t, v, level, "rise", hyst)
    lo, hi = _window(t_from, t_to)
    r0, r1 = rises[:-1], rises[1:]
    keep = (r0 >= lo) & (r1 <= hi)
    if not keep.any():
        raise ValueError(
            f"period: no complete cycle in [{lo:.6g}, {hi:.6g}]: {rises.size} rising edges in the record"
        )
    p = (r1 - r0)[keep]
    return Period(p, float(p.mean()), r0[keep])


# --------------------------------------------------------------------------------------------------
# phase error and lock


class EdgePairs(NamedTuple):
    t_fb: np.ndarray  # fb edges that found a ref edge
    t_ref: np.ndarray  # the nearest ref edge of each
    err: np.ndarray  # t_fb - t_ref: positive = fb late


def pair_edges(t_ref_edges, t_fb_edges) -> EdgePairs:
    """Pair each fb edge with its nearest ref edge (the detail behind ``phase_error``).

    Definition.  For fb edge f, the ref edge r minimising |f - r|; on an exact tie the earlier ref edge.
    An fb edge whose nearest ref edge may lie outside the record is left out: with ref edges
    r_0 < ... < r_m, f is paired only if ``r_0 - (r_1 - r_0)/2 <= f <= r_m + (r_m - r_{m-1})/2``.

    Needs at least two ref edges; raises ``ValueError`` otherwise, or if none of the fb edges pairs.
    """
    ref = _times(t_ref_edges, "ref edges")
    fb = _times(t_fb_edges, "fb edges")
    if ref.size < 2:
        raise ValueError(f"phase error needs at least two ref edges, got {ref.size}")
    if fb.size == 0:
        raise ValueError("phase error: no fb edges")
    inside = (fb >= ref[0] - (ref[1] - ref[0]) / 2) & (fb <= ref[-1] + (ref[-1] - ref[-2]) / 2)
    fb = fb[inside]
    if fb.size == 0:
        raise ValueError("phase error: no fb edge lies within half a period of the ref edges")
    k = np.clip(np.searchsorted(ref, fb, side="left"), 1, ref.size - 1)
    before, after = ref[k - 1], ref[k]
    nearest = np.where(fb - before <= after - fb, before, after)
    return EdgePairs(fb, nearest, fb - nearest)


def phase_error(t_ref_edges, t_fb_edges) -> np.ndarray:
    """Phase error of the line: for each fb (d4) edge, fb time minus the nearest ref (d0) edge time.

    Positive means fb late (line too long).  The line locks to one period, so at lock d4 coincides with
    the NEXT d0 edge and the nearest ref edge is the right partner for any error within ±T/2.  Ties and
    the ends of the record as in ``pair_edges`` (fb edges with no ref edge on record are left out).
    Returns the errors in fb-edge order.
    """
    return pair_edges(t_ref_edges, t_fb_edges).err


class _LockVerdictTuple(NamedTuple):
    locked: bool
    static_error: float  # mean of the last n errors
    drift: float  # |mean of the last n/2 - mean of the first n/2| of those n
    max_abs: float  # largest |error| among those n


class LockVerdict(_LockVerdictTuple):
    """(locked, static_error, drift, max_abs); ``reason`` says why in words."""

    def __new__(cls, locked, static_error, drift, max_abs, reason: str = ""):
        self = super().__new__(cls, bool(locked), float(static_error), float(drift), float(max_abs))
        self.reason = reason
        return self

    def __repr__(self) -> str:
        return f"{super().__repr__()[:-1]}, reason={self.reason!r})"


def lock_verdict(errors, delta: float = 15e-12, n: int = 32, drift_max: float = 1e-12) -> LockVerdict:
    """Lock verdict over the last ``n`` phase errors.

    Definition.  Take the last n errors e.  Locked if every |e| <= ``delta`` and
    drift = |mean(last n/2 of e) - mean(first n/2 of e)| <= ``drift_max``.  Returns
    ``(locked, static_error = mean(e), drift, max_abs = max |e|)`` with a ``reason`` attribute.

    Fewer than n errors is not locked; the figures are then taken over the errors there are (halves of
    floor(count/2) for the drift; NaN where there are too few) and the reason says how many were missing.
    ``n`` must be even and at least 2.
    """
    e = np.asarray(errors, dtype=float)
    if e.ndim != 1:
        raise ValueError("lock_verdict takes a 1-D list of phase errors")
    if not np.isfinite(e).all():
        raise ValueError("phase errors hold NaN or infinity")
    if n < 2 or n % 2:
        raise ValueError(f"n must be even and >= 2, got {n}")
    if not (delta > 0 and drift_max >= 0):
        raise ValueError("delta must be > 0 and drift_max >= 0")

    w = e[-n:]
    h = w.size // 2
    static = float(w.mean()) if w.size else float("nan")
    drift = float(abs(w[-h:].mean() - w[:h].mean())) if h else float("nan")
    max_abs = float(np.abs(w).max()) if w.size else float("nan")
    if e.size < n:
        return LockVerdict(
            False, static, drift, max_abs, f"not locked: {e.size} phase errors, the verdict needs {n}"
        )
    why = []
    out = int((np.abs(w) > delta).sum())
    if out:
        why.append(f"{out} of the last {n} errors outside ±{delta * 1e12:.3g} ps (worst {max_abs * 1e12:.3g} ps)")
    if drift > drift_max:
        why.append(f"drift {drift * 1e12:.3g} ps > {drift_max * 1e12:.3g} ps")
    if why:
        return LockVerdict(False, static, drift, max_abs, "not locked: " + "; ".join(why))
    return LockVerdict(
        True,
        static,
        drift,
        max_abs,
        f"locked: last {n} errors within ±{delta * 1e12:.3g} ps, drift {drift * 1e12:.3g} ps",
    )


# --------------------------------------------------------------------------------------------------
# four-phase spacing

PAIRS = ("0-90", "90-180", "180-270", "270-0")


class Spacing(NamedTuple):
    errors: dict  # pair name -> array of (spacing - T/4), one per measured pair of edges
    mean: dict  # pair name -> mean of those errors
    worst_pct: float  # largest |spacing - T/4| over every measured spacing, % of T
    worst_pair: str  # the pair it belongs to
    worst_err: float  # that error, signed, in time units


def spacing(phase_edges: Sequence, period: float, t_from=None, t_to=None) -> Spacing:
    """Quadrature spacing errors of a four-phase set.

    ``phase_edges`` are the rising-edge times of the 0, 90, 180 and 270 degree phases, in that order;
    ``period`` is T.  Definition.  For each adjacent pair p -> q (0->90, 90->180, 180->270, and 270->0
    of the next cycle) and each edge a of p with ``t_from <= a <= t_to``, b is the edge of q nearest to
    a + T/4 and the error is ``(b - a) - T/4`` (positive = q late).  A pair whose error would reach
    ±T/2 has no partner on record (a or b at the end of the record) and is left out.

    ``worst_pct`` is max |error| over every measured spacing as % of T, ``worst_pair`` its pair (the first
    in the order above on a tie), ``worst_err`` the signed error.  Raises ``ValueError`` if a pair has no
    measured spacing.
    """
    if len(phase_edges) != 4:
        raise ValueError(f"spacing takes four edge lists (0, 90, 180, 270), got {len(phase_edges)}")
    T = float(period)
    if not (np.isfinite(T) and T > 0):
        raise ValueError(f"period must be > 0, got {period}")
    lo, hi = _window(t_from, t_to)
    ph = [_times(x, f"{deg} degree edges") for x, deg in zip(phase_edges, (0, 90, 180, 270))]

    errors, mean = {}, {}
    worst_pair, worst_err = None, 0.0
    for k, name in enumerate(PAIRS):
        a, b = ph[k], ph[(k + 1) % 4]
        a = a[(a >= lo) & (a <= hi)]
        if a.size == 0 or b.size == 0:
            raise ValueError(f"spacing {name}: no edges to pair")
        target = a + T / 4
        j = np.clip(np.searchsorted(b, target), 1, max(b.size - 1, 1))
        if b.size == 1:
            partner = np.full(a.size, b[0])
        else:
            partner = np.where(target - b[j - 1] <= b[j] - target, b[j - 1], b[j])
        err = partner - target
        err = err[np.abs(err) < T / 2]
        if err.size == 0:
            raise ValueError(f"spacing {name}: no edge pair within half a period")
        errors[name] = err
        mean[name] = float(err.mean())
        i = int(np.argmax(np.abs(err)))
        if worst_pair is None or abs(err[i]) > abs(worst_err):
            worst_pair, worst_err = name, float(err[i])
    return Spacing(errors, mean, 100.0 * abs(worst_err) / T, worst_pair, worst_err)


# --------------------------------------------------------------------------------------------------
# pulses


class Pulses(NamedTuple):
    widths: np.ndarray  # fall - rise of each complete high pulse in the window
    starts: np.ndarray  # its rising edge
    runts: np.ndarray  # indices into widths of pulses shorter than min_share * T
    count: int  # complete pulses in the window
    extra: int  # count - expected, if positive
    missing: int  # expected - count, if positive
    ok: bool  # no runt and, if expected was given, the expected count


def pulse_widths(
    t,
    v,
    level: float,
    period: float | None = None,
    min_share: float = 0.4,
    expected: int | None = None,
    t_from=None,
    t_to=None,
    hyst: float = 0.0,
) -> Pulses:
    """High pulses of ``v`` and the runt test.

    Definition.  A high pulse runs from a rising edge r to the next falling edge f (``edges``, with
    ``hyst``); its width is f - r.  A pulse counts when ``t_from <= r`` and ``f <= t_to`` (None: no
    bound).  It is a runt when its width is below ``min_share * period`` (no runt test when ``period``
    is None).  ``extra`` / ``missing`` compare the count with ``expected`` (no count test when None).
    ``ok`` = no runt and the expected count.  With ``hyst`` = 0 every crossing of ``level`` counts, the
    strictest reading.
    """
    rises = edges(t, v, level, "rise", hyst)
    falls = edges(t, v, level, "fall", hyst)
    lo, hi = _window(t_from, t_to)
    k = np.searchsorted(falls, rises, side="right")
    has_fall = k < falls.size
    r = rises[has_fall]
    f = falls[k[has_fall]]
    keep = (r >= lo) & (f <= hi)
    r, f = r[keep], f[keep]
    w = f - r
    if period is not None:
        if not (np.isfinite(period) and period > 0):
            raise ValueError(f"period must be > 0, got {period}")
        if not 0 < min_share < 1:
            raise ValueError(f"min_share must lie in (0, 1), got {min_share}")
        runts = np.flatnonzero(w < min_share * period)
    else:
        runts = np.empty(0, dtype=int)
    count = int(w.size)
    extra = missing = 0
    if expected is not None:
        extra = max(0, count - int(expected))
        missing = max(0, int(expected) - count)
    ok = runts.size == 0 and extra == 0 and missing == 0
    return Pulses(w, r, runts, count, extra, missing, bool(ok))


# --------------------------------------------------------------------------------------------------
# power


def power(t, i_supply, vdd, t_from=None, t_to=None) -> float:
    """Mean power delivered by a supply source over [t_from, t_to].

    Definition.  ``P = -(1 / (t_to - t_from)) * integral of vdd * i_supply dt``, by the trapezoid rule
    on the samples, with the ends linearly interpolated at t_from and t_to.  ``i_supply`` is ngspice's
    current through the source (``i(vdd)``), which is negative while the source delivers power, so a
    supply feeding a circuit gives P > 0.  ``vdd`` is a number or a waveform on the same time points.
    None for t_from / t_to means the start / end of the record; the window must lie inside the record.
    """
    t, i = _wave(t, i_supply, "i_supply")
    if np.ndim(vdd) == 0:
        u = np.full_like(i, float(vdd))
    else:
        _, u = _wave(t, vdd, "vdd")
    a = t[0] if t_from is None else float(t_from)
    b = t[-1] if t_to is None else float(t_to)
    if not (t[0] <= a < b <= t[-1]):
        raise ValueError(f"power window [{a:.6g}, {b:.6g}] not inside the record [{t[0]:.6g}, {t[-1]:.6g}]")
    p = u * i
    inner = (t > a) & (t < b)
    tt = np.concatenate(([a], t[inner], [b]))
    pp = np.concatenate(([np.interp(a, t, p)], p[inner], [np.interp(b, t, p)]))
    energy = float(np.sum(0.5 * (pp[1:] + pp[:-1]) * np.diff(tt)))
    return -energy / (b - a)
