"""Sizing tables from ngspice sweeps."""
from __future__ import annotations

import csv
import math
import os
import re
import tomllib
from pathlib import Path

import numpy as np

from gastrel import measure

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "gastrel.limits.toml"


class TableError(ValueError):
    """A sweep output or a table that is missing, short or garbled."""


# corner conditions
def corners(limits=LIMITS):
    """{name: (process, vdd, temp, params)} of the limits file's corners, in its order."""
    with open(limits, "rb") as f:
        table = tomllib.load(f)
    return {c["name"]: (c["process"], float(c["vdd"]), float(c["temp"]), dict(c.get("params", {})))
            for c in table["corner"]}


def header(process, vdd, temp, params):
    """Deck lines that put a run at one corner: the kit's model card, temperature, supply, parameters.

    The same model file and OSDI library as the sign-off's own header; the OSDI load goes in the
    control block (pre_osdi), as gastrel/ngspice.py writes it."""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lines = [f".include {pdk}/asap7/models/ngspice/7nm_{process.upper()}.pm",
             f".temp {temp:g}",
             f".param vdd={vdd:g}"]
    lines += [f".param {k}={v:g}" for k, v in params.items()]
    return "\n".join(lines)


_DEVICE = re.compile(r"^(\s*)([mM]\S*)(\s.*)$")
_WIDTH = re.compile(r"\s[wW]\s*=\s*\S+")


def osdi_cells(text):
    """A block's netlist as ngspice runs it with OSDI models: every M device renamed N..., w dropped.

    Continuation lines are joined first, so that a w= on a '+' line is dropped too."""
    out = []
    for raw in text.splitlines():
        if raw.lstrip().startswith("+") and out:
            out[-1] += " " + raw.lstrip()[1:]
        else:
            out.append(raw)
    lines = []
    for line in out:
        m = _DEVICE.match(line.split(";")[0])
        if m:
            lines.append(m.group(1) + "N" + m.group(2) + _WIDTH.sub("", m.group(3)))
        else:
            lines.append(line)
    return "\n".join(lines)


# device figures
def log_slope(v, i):
    """gm/ID as d ln|I| / dV of a sampled I-V: central differences inside, one-sided at the ends.

    On an exponential I = I0 exp(V / (n Vt)) it is exactly 1/(n Vt), whatever the step."""
    v = np.asarray(v, dtype=float)
    i = np.abs(np.asarray(i, dtype=float))
    if v.ndim != 1 or v.size != i.size or v.size < 3:
        raise TableError("log_slope needs two 1-D arrays of equal length, three points or more")
    if not (np.isfinite(v).all() and np.isfinite(i).all()) or (i <= 0).any():
        raise TableError("log_slope needs finite, non-zero currents")
    if (np.diff(v) <= 0).any():
        raise TableError("log_slope needs a rising voltage sweep")
    return np.gradient(np.log(i), v)


def transit_frequency(gm, cgg):
    """fT = gm / (2 pi Cgg), in Hz for siemens and farads."""
    gm = np.asarray(gm, dtype=float)
    cgg = np.asarray(cgg, dtype=float)
    if (cgg <= 0).any():
        raise TableError("a gate capacitance must be positive")
    return gm / (2 * math.pi * cgg)


def y_parameters(f, i_gate, i_drain):
    """(gm, Cgg) from the small-signal currents that a 1 V AC gate drive draws at frequency f, with the
    drain held at AC ground: gm = Re(i_drain), Cgg = Im(i_gate) / (2 pi f).

    The currents are those into the device (ngspice's source currents come out negated, so pass
    -i(v) of a source whose + node is the terminal)."""
    if not f > 0:
        raise TableError("the AC frequency must be positive")
    return float(np.real(i_drain)), float(np.imag(i_gate)) / (2 * math.pi * f)


def read_sweep(path, names, grid, rtol=1e-6):
    """A DC sweep written by `wrdata` with `set wr_singlescale`: {"sweep": ..., name: ...}.

    Fails (TableError) on a missing, garbled or truncated file, and when the sweep column is not the
    grid asked for (a sweep that stopped early or ran over other values)."""
    try:
        data = measure.read_wrdata(path, names, single_scale=True)
    except measure.WrdataError as exc:
        raise TableError(str(exc)) from None
    grid = np.asarray(grid, dtype=float)
    sweep = data.pop("time")
    if sweep.size != grid.size:
        raise TableError(f"{path}: {sweep.size} sweep points, expected {grid.size}")
    if not np.allclose(sweep, grid, rtol=rtol, atol=1e-9):
        raise TableError(f"{path}: the sweep column is not the grid asked for")
    return {"sweep": sweep, **data}


# delays
def propagation(t, v_in, v_out, vdd, inverting, count=None):
    """Mean (output-rise, output-fall) delays, in s, from input to output crossings of vdd/2.

    Each output edge is paired with the latest input edge of the right direction before it (an
    inverter's output rise with an input fall). Fails when no output edge has a partner, or, with
    `count`, when the pairs of either direction are not exactly that many."""
    half = vdd / 2
    rise_in = measure.edges(t, v_in, half, "rise")
    fall_in = measure.edges(t, v_in, half, "fall")
    rise_out = measure.edges(t, v_out, half, "rise")
    fall_out = measure.edges(t, v_out, half, "fall")
    cause_of_rise, cause_of_fall = (fall_in, rise_in) if inverting else (rise_in, fall_in)

    def delays(out, cause, what):
        d = []
        for te in out:
            before = cause[cause < te]
            if before.size:
                d.append(te - before[-1])
        if not d or (count is not None and len(d) != count):
            raise TableError(f"{len(d)} {what} output edges follow an input edge"
                             + ("" if count is None else f", expected {count}"))
        return float(np.mean(d))

    return delays(rise_out, cause_of_rise, "rising"), delays(fall_out, cause_of_fall, "falling")


def transition(t, v, vdd, direction, count=None, low=0.2, high=0.8):
    """Mean 20-80 % transition time, in s, of the rising or falling edges of v.

    Fails when no edge goes all the way, or, with `count`, when not exactly that many do."""
    lo = measure.edges(t, v, low * vdd, direction)
    hi = measure.edges(t, v, high * vdd, direction)
    first, second = (lo, hi) if direction == "rise" else (hi, lo)
    times = []
    for ts in first:
        after = second[second > ts]
        if after.size:
            times.append(after[0] - ts)
    if not times or (count is not None and len(times) != count):
        raise TableError(f"{len(times)} complete {direction} edges between {low:.0%} and {high:.0%} of vdd"
                         + ("" if count is None else f", expected {count}"))
    return float(np.mean(times))


# tables
def write_table(path, comment, columns, rows):
    """A CSV file: one '#' comment line, the column names, then the rows (numbers to 4 significant
    digits). Fails on a row whose length differs from the columns or that holds NaN."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# " + " ".join(comment.split()), ",".join(columns)]
    for r in rows:
        if len(r) != len(columns):
            raise TableError(f"{path.name}: a row of {len(r)} values for {len(columns)} columns")
        cells = []
        for x in r:
            if isinstance(x, str):
                cells.append(x)
            elif not math.isfinite(x):
                raise TableError(f"{path.name}: NaN or infinity in a row")
            else:
                cells.append(f"{x:.4g}")
        lines.append(",".join(cells))
    path.write_text("\n".join(lines) + "\n")


def read_table(path):
    """(comment, rows as dicts) of a table that write_table wrote; numbers as floats."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as exc:
        raise TableError(f"{path}: cannot read: {exc}") from None
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("# "):
        raise TableError(f"{path}: no comment line, column names and rows")
    reader = csv.DictReader(lines[1:])
    rows = []
    for r in reader:
        if None in r or None in r.values():
            raise TableError(f"{path}: a row of the wrong length")
        rows.append({k: _number(v) for k, v in r.items()})
    return lines[0][2:], rows


def _number(x):
    try:
        return float(x)
    except ValueError:
        return x
