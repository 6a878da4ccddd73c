"""Strike scan of one regenerator"""

from __future__ import annotations

import re
from typing import NamedTuple, Sequence

import numpy as np

from gastrel import measure, mismatch

UP = "up"
DOWN = "down"

# Junction clamp of a struck diffusion. The kit's BSIM-CMG cards give no junction area, so the model's
# junction diodes carry no current; the bench adds one diode per diffusion type on each struck node.
# Saturation current density: JSS = 1e-4 A/m^2 and emission coefficient NJS = 1, the defaults of the kit's
# BSIM-CMG source (bsimcmg_parameters.include), which its cards leave unset. Area per fin: the fin pitch
# (fpitch = 27 nm in the cards) times the diffusion between two gates, the cell site's gate pitch (54 nm,
# the library LEF's site width) less the drawn gate length (20 nm).
JSS = 1e-4
FIN_PITCH = 27e-9
DIFF_LENGTH = 54e-9 - 20e-9
IS_FIN = JSS * FIN_PITCH * DIFF_LENGTH

# PWL grid of one pulse, s after its start: fine over the 5 ps rise, coarser along the 20 ps tail, out to
# ten tau_alpha (the charge left beyond it, exp(-10), is put back by the normalisation).
_GRID = np.concatenate([np.arange(0, 10, 1.0), np.arange(10, 40, 2.0), np.arange(40, 100, 5.0),
                        np.arange(100, 201, 10.0)]) * 1e-12


class StrikeError(ValueError):
    """A strike deck or a struck run that can't be judged as written."""


# --------------------------------------------------------------------------------------------------
# nodes and polarities


class Node(NamedTuple):
    net: str
    p_fins: int  # fins of PMOS drains and sources on the net
    n_fins: int  # fins of NMOS drains and sources on the net

    @property
    def polarities(self) -> tuple:
        return tuple(p for p, fins in ((UP, self.p_fins), (DOWN, self.n_fins)) if fins)


def _fins(params: str, name: str) -> int:
    """nfin * m of a device (gastrel.mismatch.fins), as a whole number."""
    try:
        n = mismatch.fins(params)
    except ValueError as exc:
        raise StrikeError(f"{name}: {exc}") from exc
    if n != int(n):
        raise StrikeError(f"{name}: {n} fins is not a whole number")
    return int(n)


def device_type(model: str) -> str:
    """'p' or 'n' from a kit model name (pmos_lvt, nmos_slvt ...)."""
    low = model.lower()
    if low.startswith("pmos"):
        return "p"
    if low.startswith("nmos"):
        return "n"
    raise StrikeError(f"model {model!r} is neither a PMOS nor an NMOS of the kit")


def struck_nodes(devices: Sequence, exclude=()) -> list[Node]:
    """Every drain or source net of the devices (gastrel.flatten.Device), supplies and other excluded nets
    left out, in first-seen order, with the fins of each diffusion type on it.

    A strike drives current from the n side to the p side of a junction, so a PMOS diffusion (p+ in the
    n-well at vdd) can only be pulled up and an NMOS one only down. A node takes every polarity that its
    diffusions allow.
    """
    order, fins = [], {}
    for d in devices:
        kind = device_type(d.model)
        n = _fins(d.params, d.name)
        for net in (d.nodes[0], d.nodes[2]):
            if net in exclude:
                continue
            if net not in fins:
                order.append(net)
                fins[net] = {"p": 0, "n": 0}
            fins[net][kind] += n
    return [Node(net, fins[net]["p"], fins[net]["n"]) for net in order]


def cases(nodes: Sequence[Node]) -> list[tuple]:
    """(net, polarity) of every strike case: each node with each polarity its diffusions allow."""
    return [(n.net, p) for n in nodes for p in n.polarities]


# --------------------------------------------------------------------------------------------------
# pulses, sources and junctions


def pulse(q: float, tau_a: float, tau_b: float) -> tuple[np.ndarray, np.ndarray]:
    """PWL points (time after the strike, current) of one strike, current >= 0, trapezoid charge = q.

    i(t) = Q / (tau_a - tau_b) * (exp(-t / tau_a) - exp(-t / tau_b)), written as a PWL whose trapezoid
    charge is exactly Q.
    """
    if not (q > 0 and tau_a > tau_b > 0):
        raise ValueError(f"a strike needs q > 0 and tau_a > tau_b > 0, got {q}, {tau_a}, {tau_b}")
    t = _GRID * (tau_a / 20e-12)
    i = q / (tau_a - tau_b) * (np.exp(-t / tau_a) - np.exp(-t / tau_b))
    i[-1] = 0.0
    charge = float(np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t)))
    return t, i * (q / charge)


def peak_current(q: float, tau_a: float, tau_b: float) -> tuple[float, float]:
    """(time, value) of the double exponential's peak, from its formula."""
    tp = tau_a * tau_b / (tau_a - tau_b) * np.log(tau_a / tau_b)
    return tp, q / (tau_a - tau_b) * (np.exp(-tp / tau_a) - np.exp(-tp / tau_b))


def source_line(name: str, net: str, polarity: str, times: Sequence[float], q: float, tau_a: float,
                tau_b: float, vdd_net: str = "vdd", vss_net: str = "0") -> str:
    """One current source holding a strike at each of `times` on `net`: from vdd into the net (up, a
    PMOS diffusion) or from the net to vss (down, an NMOS diffusion)."""
    if polarity not in (UP, DOWN):
        raise ValueError(f"polarity must be {UP!r} or {DOWN!r}, not {polarity!r}")
    times = sorted(times)
    tp, ip = pulse(q, tau_a, tau_b)
    if any(b - a <= tp[-1] for a, b in zip(times, times[1:])):
        raise StrikeError(f"{name}: strikes on {net} closer than one pulse ({tp[-1]:.3g} s)")
    pts = ["0 0"]
    for t0 in times:
        if t0 <= 0:
            raise StrikeError(f"{name}: a strike at {t0} s, before the run starts")
        pts += [f"{t0 + a:.12g} {b:.6g}" for a, b in zip(tp, ip)]
    plus, minus = (vdd_net, net) if polarity == UP else (net, vss_net)
    return f"{name} {plus} {minus} pwl({' '.join(pts)})"


def junction_lines(nodes: Sequence[Node], vdd_net: str = "vdd", vss_net: str = "0",
                   model: str = "djunc") -> str:
    """The junction model and one diode per diffusion type on each node: p+ node to the n-well (vdd),
    substrate (vss) to the n+ node; area in fins. No capacitance: the cards carry the node's own."""
    lines = [f"* is: JSS {JSS:g} A/m2 and NJS 1 (BSIM-CMG defaults) on {FIN_PITCH * 1e9:g} nm x "
             f"{DIFF_LENGTH * 1e9:g} nm a fin (fin pitch, gate pitch less gate length); area in fins",
             f".model {model} d(is={IS_FIN:.4g} n=1 cjo=0)"]
    for k, n in enumerate(nodes):
        if n.p_fins:
            lines.append(f"dp{k} {n.net} {vdd_net} {model} area={n.p_fins}")
        if n.n_fins:
            lines.append(f"dn{k} {vss_net} {n.net} {model} area={n.n_fins}")
    return "\n".join(lines)


class Source(NamedTuple):
    name: str
    net: str
    polarity: str
    starts: tuple  # start time of each pulse
    charges: tuple  # charge of each pulse, positive


_PWL = re.compile(r"^\s*(i\S*)\s+(\S+)\s+(\S+)\s+pwl\s*\((.*)\)\s*$", re.IGNORECASE)


def read_source(line: str, vdd_net: str = "vdd", vss_net: str = "0") -> Source:
    """The struck net, polarity and pulses of a strike's PWL current source line.

    The current of `I a b pwl(...)` flows from a through the source into b. Into the node from vdd is up,
    out of the node to vss is down; a negative current reverses it. Pulses are runs of non-zero points."""
    m = _PWL.match(line)
    if not m:
        raise StrikeError(f"not a PWL current source: {line[:80]!r}")
    name, a, b, body = m.groups()
    try:
        vals = [float(x) for x in body.replace(",", " ").split()]
    except ValueError:
        raise StrikeError(f"{name}: PWL points are not numbers") from None
    if len(vals) < 4 or len(vals) % 2:
        raise StrikeError(f"{name}: {len(vals)} PWL numbers, not time-value pairs")
    t, i = np.array(vals[0::2]), np.array(vals[1::2])
    if (np.diff(t) <= 0).any():
        raise StrikeError(f"{name}: PWL times not increasing")
    if (i > 0).any() and (i < 0).any():
        raise StrikeError(f"{name}: PWL current changes sign")
    sign = -1.0 if (i < 0).any() else 1.0
    if a == vdd_net and b not in (vdd_net, vss_net):
        net, pol = b, UP
    elif b == vss_net and a not in (vdd_net, vss_net):
        net, pol = a, DOWN
    elif a == vss_net and b not in (vdd_net, vss_net):
        net, pol = b, UP          # from vss into the node: raises it too
    elif b == vdd_net and a not in (vdd_net, vss_net):
        net, pol = a, DOWN
    else:
        raise StrikeError(f"{name}: a strike source runs between a supply and one node, not {a} and {b}")
    if sign < 0:
        pol = DOWN if pol == UP else UP
    i = i * sign
    starts, charges = [], []
    k = 0
    while k < len(i):
        if i[k] > 0:
            j0 = max(k - 1, 0)
            j1 = k
            while j1 < len(i) and i[j1] > 0:
                j1 += 1
            j1 = min(j1, len(i) - 1)
            seg = slice(j0, j1 + 1)
            charges.append(float(np.sum(0.5 * (i[seg][1:] + i[seg][:-1]) * np.diff(t[seg]))))
            starts.append(float(t[j0]))
            k = j1 + 1
        else:
            k += 1
    return Source(name, net, pol, tuple(starts), tuple(charges))


def check_sources(deck_text: str, nodes: Sequence[Node], q: float, prefix: str = "is",
                  vdd_net: str = "vdd", vss_net: str = "0", rel_tol: float = 0.01) -> list[Source]:
    """Every strike source (name starting with `prefix`) of a deck against the struck nodes: its net is a
    node, its polarity one that the node's diffusions allow, each pulse carries q. Raises StrikeError."""
    allowed = {n.net: n.polarities for n in nodes}
    found = []
    for line in deck_text.splitlines():
        if not line.lower().startswith(prefix.lower()):
            continue
        s = read_source(line, vdd_net, vss_net)
        if s.net not in allowed:
            raise StrikeError(f"{s.name}: {s.net} is not a struck node of the regenerator")
        if s.polarity not in allowed[s.net]:
            raise StrikeError(f"{s.name}: {s.polarity} strike on {s.net}, whose diffusions allow only "
                              f"{' and '.join(allowed[s.net])}")
        bad = [c for c in s.charges if abs(c - q) > rel_tol * q]
        if not s.charges or bad:
            raise StrikeError(f"{s.name}: pulse charges {[f'{c:.3g}' for c in s.charges]} against {q:.3g} C")
        found.append(s)
    if not found:
        raise StrikeError("the deck holds no strike source")
    return found


# --------------------------------------------------------------------------------------------------
# schedule


class Strike(NamedTuple):
    index: int  # position in the run
    net: str
    polarity: str
    phase: int  # strike time after the tap's rising edge, in eighths of the period
    t: float


def schedule(strike_cases: Sequence[tuple], t_edge: float, period: float, gap: int,
             phases: int = 8) -> list[Strike]:
    """Every case struck at each of `phases` times a cycle, one case after another.

    Strike j comes at ``t_edge + j * gap * T / phases``: consecutive strikes lie gap / phases periods
    apart, and strike j falls k = (j * gap) mod phases eighths (for phases = 8) of T after a rising edge
    of the tap (at t_edge + n * T). With gap and phases coprime, each case's `phases` consecutive strikes
    take every k once."""
    if gap < 1 or phases < 1 or period <= 0:
        raise ValueError("schedule needs gap >= 1, phases >= 1, period > 0")
    if np.gcd(gap, phases) != 1:
        raise ValueError(f"a gap of {gap}/{phases} T does not reach every phase")
    out = []
    j = 0
    for net, pol in strike_cases:
        for _ in range(phases):
            out.append(Strike(j, net, pol, (j * gap) % phases, t_edge + j * gap * period / phases))
            j += 1
    return out


# --------------------------------------------------------------------------------------------------
# the reference cycle and the verdict


def read_run(path, names: Sequence[str], t_end: float) -> dict:
    """A run's wrdata file (gastrel.measure.read_wrdata) that must reach t_end; raises otherwise."""
    w = measure.read_wrdata(path, names)
    if w["time"][-1] < t_end * (1 - 1e-6):
        raise StrikeError(f"{path}: the run stops at {w['time'][-1]:.6g} s, before {t_end:.6g} s")
    return w



class Reference(NamedTuple):
    period: float
    rise: float  # a rising edge of rclk in the settled reference run
    fall: float  # the falling edge after it
    spread: float  # largest departure of a settled edge from its periodic place


def reference_cycle(t, v, level: float, period: float, t_from: float, tol: float = 0.3e-12) -> Reference:
    """The settled rclk cycle of the unstruck run: its edges after t_from must repeat every period within
    tol (else the reference has not settled, ValueError)."""
    rises = measure.edges(t, v, level, "rise")
    falls = measure.edges(t, v, level, "fall")
    rises, falls = rises[rises >= t_from], falls[falls >= t_from]
    if rises.size < 3 or falls.size < 3:
        raise ValueError(f"reference: {rises.size} rises and {falls.size} falls after {t_from:.4g} s, "
                         f"the reference cycle needs three of each")
    r0 = rises[0]
    f0 = falls[falls > r0][0]
    dev_r = rises - (r0 + period * np.round((rises - r0) / period))
    dev_f = falls - (f0 + period * np.round((falls - f0) / period))
    spread = float(max(np.abs(dev_r).max(), np.abs(dev_f).max()))
    if spread > tol:
        raise ValueError(f"reference: edges move by {spread * 1e12:.3g} ps from cycle to cycle "
                         f"(tolerance {tol * 1e12:.3g} ps): not settled")
    return Reference(period, float(r0 + dev_r.mean()), float(f0 + dev_f.mean()), spread)


def expected_edges(ref: Reference, t_from: float, t_to: float, direction: str) -> np.ndarray:
    """The reference's rising or falling edges in [t_from, t_to)."""
    base = {"rise": ref.rise, "fall": ref.fall}[direction]
    n0 = int(np.ceil((t_from - base) / ref.period)) - 1
    n1 = int(np.floor((t_to - base) / ref.period)) + 1
    e = base + ref.period * np.arange(n0, n1 + 1)
    return e[(e >= t_from) & (e < t_to)]


class Verdict(NamedTuple):
    strike: Strike
    extra: int  # output pulses more than the reference's in the strike's span
    missing: int  # fewer
    runts: int  # high or low times under min_share * T that start in the span
    min_high: float  # shortest high time that starts in the span
    min_low: float  # shortest low time that starts in the span
    shift: float  # largest |edge - reference edge| in the span

    @property
    def bad(self) -> int:
        return self.extra + self.missing + self.runts


def _shift(actual: np.ndarray, expected: np.ndarray) -> float:
    if actual.size == expected.size:
        return float(np.abs(actual - expected).max()) if actual.size else 0.0
    if actual.size == 0 or expected.size == 0:
        return float("inf")
    k = np.clip(np.searchsorted(actual, expected), 1, actual.size - 1) if actual.size > 1 else \
        np.zeros(expected.size, dtype=int)
    if actual.size > 1:
        near = np.minimum(np.abs(actual[k] - expected), np.abs(actual[k - 1] - expected))
    else:
        near = np.abs(actual[0] - expected)
    return float(near.max())


def judge(t, v, level: float, ref: Reference, strikes: Sequence[Strike], t_end: float,
          min_share: float = 0.4) -> list[Verdict]:
    """Each strike's verdict on the struck run's rclk (t, v): strike j owns [t_j, t_{j+1}), the last one
    [t_j, t_end). In its span the rising and the falling edges are counted against the reference's
    (more is an extra pulse, fewer a missing one), paired in order when the counts agree, and the high and
    low times that start there (up to the next edge anywhere in the record) must reach min_share * T."""
    if not strikes:
        raise ValueError("judge: no strikes")
    t = np.asarray(t, dtype=float)
    if t_end > t[-1] * (1 + 1e-6):
        raise StrikeError(f"judge: the record ends at {t[-1]:.6g} s, before {t_end:.6g} s")
    rises = measure.edges(t, v, level, "rise")
    falls = measure.edges(t, v, level, "fall")
    starts = [s.t for s in strikes] + [t_end]
    if any(b <= a for a, b in zip(starts, starts[1:])):
        raise ValueError("judge: strikes out of time order or past t_end")
    out = []
    for s, lo, hi in zip(strikes, starts, starts[1:]):
        ar = rises[(rises >= lo) & (rises < hi)]
        af = falls[(falls >= lo) & (falls < hi)]
        er = expected_edges(ref, lo, hi, "rise")
        ef = expected_edges(ref, lo, hi, "fall")
        d = max(ar.size - er.size, af.size - ef.size, 0)
        m = max(er.size - ar.size, ef.size - af.size, 0)
        nxt_f = np.searchsorted(falls, ar, side="right")
        ok = nxt_f < falls.size
        highs = falls[nxt_f[ok]] - ar[ok]
        nxt_r = np.searchsorted(rises, af, side="right")
        ok = nxt_r < rises.size
        lows = rises[nxt_r[ok]] - af[ok]
        runts = int((highs < min_share * ref.period).sum() + (lows < min_share * ref.period).sum())
        shift = max(_shift(ar, er), _shift(af, ef))
        out.append(Verdict(s, d, m, runts, float(highs.min()) if highs.size else float("nan"),
                           float(lows.min()) if lows.size else float("nan"), shift))
    return out


def pre_strike_shift(t, v, level: float, ref: Reference, t_from: float, t_to: float) -> float:
    """Largest |edge - reference| of the struck run before its first strike: the two runs must agree there
    (same circuit, same bias), or the reference doesn't stand for this run."""
    t = np.asarray(t, dtype=float)
    worst = 0.0
    for direction in ("rise", "fall"):
        e = measure.edges(t, v, level, direction)
        e = e[(e >= t_from) & (e < t_to)]
        x = expected_edges(ref, t_from, t_to, direction)
        if e.size != x.size or e.size == 0:
            raise StrikeError(f"before the first strike the struck run has {e.size} {direction} edges, "
                              f"the reference {x.size}")
        worst = max(worst, float(np.abs(e - x).max()))
    return worst


def fold(t_query, ref_t, ref_v, period: float, t_from: float):
    """The reference run's waveform at the times t_query, each taken back by whole periods into
    [t_from, t_from + T), which must lie inside the reference record."""
    ref_t = np.asarray(ref_t, dtype=float)
    if not (ref_t[0] <= t_from and t_from + period <= ref_t[-1]):
        raise ValueError("fold: the reference record does not hold a whole period after t_from")
    tq = t_from + np.mod(np.asarray(t_query, dtype=float) - t_from, period)
    return np.interp(tq, ref_t, ref_v)


def peak(t, v, t_from: float, t_to: float, polarity: str) -> float:
    """Highest (up) or lowest (down) value of a node in [t_from, t_to]."""
    t = np.asarray(t, dtype=float)
    sel = (t >= t_from) & (t <= t_to)
    if not sel.any():
        raise ValueError(f"peak: no sample in [{t_from:.6g}, {t_to:.6g}]")
    x = np.asarray(v, dtype=float)[sel]
    return float(x.max() if polarity == UP else x.min())


def worst(verdicts: Sequence[Verdict]) -> Verdict:
    """The verdict with the largest edge shift (the first of equals)."""
    if not verdicts:
        raise ValueError("worst: no verdicts")
    best = verdicts[0]
    for x in verdicts[1:]:
        if x.shift > best.shift:
            best = x
    return best
