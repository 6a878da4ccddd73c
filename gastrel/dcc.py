"""DCC search arithmetic and the rxdd bench's duty figures"""
from __future__ import annotations

import math
from typing import NamedTuple, Sequence

BITS = 7
OFFSET = 1 << (BITS - 1)   # the SAR word u in [0, 127] stands for the code u - 64
CODE_MIN, CODE_MAX = -63, 63

__all__ = ["clamp", "trim_words", "SarResult", "sar", "sar_trials", "mean_code", "worst_duty_error",
           "crossing"]


def clamp(code: int) -> int:
    """The code limited to the trim range [-63, 63]."""
    return max(CODE_MIN, min(CODE_MAX, int(code)))


def trim_words(code: int) -> tuple[int, int]:
    """(trim_up, trim_dn) for a code in [-63, 63]: c > 0 drives trim_up = c, c < 0 drives trim_dn = -c."""
    if not CODE_MIN <= code <= CODE_MAX or int(code) != code:
        raise ValueError(f"trim code {code} is not an integer in [{CODE_MIN}, {CODE_MAX}]")
    return (code, 0) if code >= 0 else (0, -code)


class SarResult(NamedTuple):
    trials: list  # code applied for each decision, in order
    code: int     # code found, u - 64 in [-64, 63] (-64 is clamped only where a code is applied)


def sar(decisions: Sequence[int]) -> SarResult:
    """Successive approximation from dd_out decisions, most significant first.

    Decision k tests the word u + 2^(6-k) (code u + 2^(6-k) - 64, never below -63); dd_out = 0 (duty below
    50 %) keeps the bit, dd_out = 1 clears it. After seven decisions the code found is u - 64.
    """
    if len(decisions) != BITS:
        raise ValueError(f"a search takes {BITS} decisions, got {len(decisions)}")
    u, trials = 0, []
    for k, d in enumerate(decisions):
        if d not in (0, 1):
            raise ValueError(f"decision {k} is {d!r}, not 0 or 1")
        bit = 1 << (BITS - 1 - k)
        trials.append(u + bit - OFFSET)
        if d == 0:
            u += bit
    return SarResult(trials, u - OFFSET)


def sar_trials(decisions: Sequence[int]) -> list:
    """The codes that a search applies for the decisions made so far, and the next trial."""
    done = list(decisions)
    if len(done) > BITS:
        raise ValueError(f"more than {BITS} decisions")
    padded = done + [0] * (BITS - len(done))
    trials = sar(padded).trials
    return trials[:len(done) + 1] if len(done) < BITS else trials


def mean_code(plain: int, chopped: int) -> int:
    """Mean of the plain and chopped codes, halves rounded up, clamped to [-63, 63].

    Each search ends up to one code below its crossing, so the mean rounds half up.

    The search runs once with chop = 0 and once with chop = 1, and the code is the mean of the two.
    """
    return clamp(math.floor((int(plain) + int(chopped) + 1) / 2))


def worst_duty_error(duties: dict) -> tuple[str, float]:
    """(name, |duty - 0.5|) of the output whose duty lies farthest from 50 %; duties as fractions."""
    if not duties:
        raise ValueError("no duty to judge")
    for name, d in duties.items():
        if not (isinstance(d, (int, float)) and math.isfinite(d) and 0.0 < d < 1.0):
            raise ValueError(f"duty of {name} is {d!r}, not a fraction in (0, 1)")
    name = max(duties, key=lambda n: abs(duties[n] - 0.5))
    return name, abs(duties[name] - 0.5)


def crossing(x0: float, y0: float, x1: float, y1: float, target: float) -> float:
    """x where the straight line through (x0, y0) and (x1, y1) reaches target."""
    if y1 == y0:
        raise ValueError(f"no crossing: equal values {y0} at x = {x0} and {x1}")
    return x0 + (target - y0) * (x1 - x0) / (y1 - y0)
