"""Threshold mismatch and four-phase spacing"""
import math
import re

import numpy as np

from gastrel import flatten, measure

_PARAM = re.compile(r"^(\w+)=(\S+)$")


def _number(text):
    """A SPICE number with an optional scale suffix (20n, 1.5f, 4)."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not m:
        raise ValueError(f"not a number: {text!r}")
    scale = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15}
    suffix = m.group(2).lower()
    for key in ("meg", "t", "g", "k", "m", "u", "n", "p", "f"):
        if suffix.startswith(key):
            return float(m.group(1)) * scale[key]
    if suffix:
        raise ValueError(f"not a number: {text!r}")
    return float(m.group(1))


def fins(params):
    """nfin * m of a device from its instance parameters (l=20n nfin=4 m=2 -> 8). A device without nfin
    raises: the kit sizes every device by its fins."""
    values = {}
    for word in params.split():
        m = _PARAM.match(word)
        if m:
            values[m.group(1).lower()] = m.group(2)
    if "nfin" not in values:
        raise ValueError(f"no nfin in {params!r}")
    count = _number(values["nfin"]) * _number(values.get("m", "1"))
    if not count > 0:
        raise ValueError(f"nfin*m must be > 0 in {params!r}")
    return count


def sigma(params, sigvt):
    """Threshold-offset sigma of a device, V: sigvt/sqrt(nfin*m)."""
    return sigvt / math.sqrt(fins(params))


def devices(subckts, instances):
    """Every transistor under the (path, cell) instances, in order: flatten.Device records."""
    out = []
    for path, cell in instances:
        ports = subckts[cell][0] if cell in subckts else []
        out += flatten.devices(subckts, path, cell, list(ports))
    return out


def draw(devs, sigvt, seed):
    """{device name: delvtrand, V} for the devices: numpy's default_rng(seed), one standard normal a device in
    the order given, times the device's sigma, so a seed gives the same offsets on every machine. sigvt = 0
    gives every device 0 (the nominal run)."""
    if seed < 0 or int(seed) != seed:
        raise ValueError(f"a seed is a whole number >= 0, got {seed}")
    z = np.random.default_rng(int(seed)).standard_normal(len(devs))
    return {d.name: float(x) * sigma(d.params, sigvt) for d, x in zip(devs, z)}


def _unique(cell, path):
    return f"{cell}__{path.replace('.', '_')}"


def netlist(subckts, instances, offsets):
    """ASAP7 has no mismatch model: each device gets BSIM-CMG's instance parameter delvtrand instead.
    Subcircuit text giving each (path, cell) instance its own copy, named cell__path (dots as _), with
    each device line ending in delvtrand from `offsets` ({device name: V}, names as `devices()` gives them).
    Returns (text, {path: copy name}). Every device must have an offset, and every offset a device."""
    used = set()
    blocks = []
    names = {}

    def copy(path, cell):
        if cell not in subckts:
            raise KeyError(f"no subcircuit {cell}")
        ports, body = subckts[cell]
        lines = []
        for line in body:
            word = line.split()
            kind = word[0][0].lower()
            if kind in "mn":
                name = f"{path}.{word[0]}"
                if name not in offsets:
                    raise KeyError(f"no offset for {name}")
                if any(w.lower().startswith("delvtrand=") for w in word):
                    raise ValueError(f"{name} already has a delvtrand")
                used.add(name)
                lines.append(f"{line} delvtrand={offsets[name]:.6e}")
            elif kind == "x":
                args = [w for w in word[1:] if "=" not in w]
                params = [w for w in word[1:] if "=" in w]
                sub = args[-1]
                child = copy(f"{path}.{word[0]}", sub)
                lines.append(" ".join([word[0], *args[:-1], child, *params]))
            else:
                lines.append(line)
        unique = _unique(cell, path)
        blocks.append("\n".join([f".subckt {unique} {' '.join(ports)}", *lines, f".ends {unique}"]))
        return unique

    for path, cell in instances:
        names[path] = copy(path, cell)
    extra = set(offsets) - used
    if extra:
        raise KeyError(f"offsets for devices not in the netlist: {sorted(extra)[:3]}")
    return "\n".join(blocks), names


# ---- four-phase spacing at the outputs ------------------------------------------------------------------

PHASES = ("rclk0", "rclk90", "rclk180", "rclk270")


def spacing_errors(waves, period, level, t_from, t_to=None, periods_min=3):
    """Mean spacing error of each adjacent output pair, s, from waveforms already read.

    `waves` is measure.read_wrdata's {name: values} holding "time" and the four outputs. Rising edges cross
    `level`; the pairs are rclk0 -> rclk90 -> rclk180 -> rclk270 -> rclk0 of the next cycle, and each pair's
    error, spacing - T/4, is averaged over its edges from t_from to t_to (measure.spacing). Fewer than
    `periods_min` spacings of a pair raise, as does a missing output. Returns {pair: error}."""
    missing = [n for n in ("time",) + PHASES if n not in waves]
    if missing:
        raise ValueError(f"no waveform of {', '.join(missing)}")
    rises = [measure.edges(waves["time"], waves[p], level, "rise") for p in PHASES]
    s = measure.spacing(rises, period, t_from=t_from, t_to=t_to)
    for pair, err in s.errors.items():
        if err.size < periods_min:
            raise ValueError(f"{err.size} spacings of {pair} after {t_from:.4g} s, {periods_min} needed")
    return dict(s.mean)


def worst(errors):
    """(pair, signed error) of the largest |error| in {pair: error}; the first pair on a tie."""
    if not errors:
        raise ValueError("no spacing errors")
    pair = max(errors, key=lambda k: abs(errors[k]))
    return pair, errors[pair]


def at_delay(d_a, errors_a, d_b, errors_b, d_target):
    """Each pair's spacing error at line delay d_target, by the straight line through two runs at line
    delays d_a and d_b (interpolation between them, extrapolation beyond)."""
    if d_a == d_b:
        raise ValueError("two runs at the same line delay give no slope")
    if set(errors_a) != set(errors_b):
        raise ValueError("the two runs measured different pairs")
    x = (d_target - d_a) / (d_b - d_a)
    return {k: errors_a[k] + x * (errors_b[k] - errors_a[k]) for k in errors_a}
