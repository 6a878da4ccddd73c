"""Known-answer tests for gastrel.trim (the receiver bench's code windows)."""

import numpy as np
import pytest

from gastrel import trim

PS = 1e-12
VDD = 0.7
T = 312.5 * PS


def wave(rises, falls, t_end, low=0.0, high=VDD, tr=20 * PS, dt=0.5 * PS):
    """Trapezoid wave between low and high, ramps of width tr centred on each rise and fall."""
    pts = [(0.0, low)]
    for r, f in zip(rises, falls):
        pts += [(r - tr / 2, low), (r + tr / 2, high), (f - tr / 2, high), (f + tr / 2, low)]
    pts.append((t_end, low))
    bt, bv = zip(*pts)
    t = np.arange(0.0, t_end, dt)
    return t, np.interp(t, bt, bv)


def test_window_duty_last_period():
    # rises every T from 50 ps; duty 40 % in the first period of the window, 60 % in its last
    rises = 50 * PS + T * np.arange(4)
    falls = rises + np.array([0.3, 0.4, 0.6, 0.5]) * T
    t, v = wave(rises, falls, 5 * T)
    window = (T, 3 * T)  # its last period [2T, 3T) holds the rise at 2T + 50 ps
    assert trim.window_duty(t, v, window, T, VDD) == pytest.approx(60.0, abs=0.01)
    assert trim.window_duty(t, v, (0.0, 2 * T), T, VDD) == pytest.approx(40.0, abs=0.01)


def test_window_duty_dead_clock_is_none():
    t = np.arange(0.0, 4 * T, 0.5 * PS)
    assert trim.window_duty(t, np.zeros_like(t), (T, 3 * T), T, VDD) is None
    # a pulse that never ends in the window either
    t, v = wave([2.2 * T], [3.9 * T], 4 * T)
    assert trim.window_duty(t, v, (T, 3 * T), T, VDD) is None
    with pytest.raises(ValueError):
        trim.window_duty(t, v, (T, 1.5 * T), T, VDD)


def test_window_alive_and_swing():
    starts = T * np.arange(6)
    rises = starts + 0.5 * T
    falls = starts + 0.2 * T
    full = wave(rises[:-1], falls[1:], 6 * T)
    # a node that only reaches 30 % of vdd from the top: no full fall
    part = wave(rises[:-1], falls[1:], 6 * T, low=0.7 * VDD)
    t = full[0]
    ok, swing = trim.window_alive(t, {"a": (full[1], starts)}, (T, 5 * T), T, VDD)
    assert ok and swing == pytest.approx(100.0, abs=0.5)
    ok, swing = trim.window_alive(t, {"a": (full[1], starts), "b": (part[1], starts)}, (T, 5 * T), T, VDD)
    assert not ok and swing == pytest.approx(30.0, abs=0.5)
    with pytest.raises(ValueError):
        trim.window_alive(t, {"a": (full[1], starts)}, (5.5 * T, 6 * T), T, VDD)
    # a one-period window judged whole, and a node that misses the edge after the start at 3T
    ok, _ = trim.window_alive(t, {"a": (full[1], starts)}, (2 * T, 3 * T), T, VDD, skip=0)
    assert ok
    held = full[1].copy()
    held[(t > 3.1 * T) & (t < 4.1 * T)] = VDD
    ok, _ = trim.window_alive(t, {"a": (held, starts)}, (3 * T, 4 * T), T, VDD, skip=0)
    assert not ok


def test_sweep_figures_known_line():
    codes = list(range(-63, 64))
    duty = [50 + 0.2 * c for c in codes]
    f = trim.sweep_figures(codes, duty)
    assert f["range_pos"] == pytest.approx(12.6) and f["range_neg"] == pytest.approx(12.6)
    assert f["step_max"] == pytest.approx(0.2) and f["monotonic"] == 1
    # codes 32 and up raised by 0.5 (a 0.7 step at 31 -> 32), code -9 lowered by 0.3 (-0.1 at -10 -> -9)
    duty = [d + 0.5 * (c >= 32) - 0.3 * (c == -9) for c, d in zip(codes, duty)]
    f = trim.sweep_figures(codes, duty)
    assert f["step_max"] == pytest.approx(0.7) and f["step_min"] == pytest.approx(-0.1)
    assert f["monotonic"] == 0


def test_sweep_figures_needs_every_code():
    with pytest.raises(ValueError):
        trim.sweep_figures(list(range(-63, 63)), [50.0] * 126)
    with pytest.raises(ValueError):
        trim.sweep_figures(list(range(-63, 64)), [50.0] * 126 + [float("nan")])


def test_code_nearest():
    codes = [-2, -1, 0, 1, 2]
    assert trim.code_nearest(codes, [46, 48, 51, 53, 55]) == 0
    assert trim.code_nearest(codes, [55, 53, 51, 48, 46]) == 0
    assert trim.code_nearest(codes, [40, 45, 49, 49, 52], target=52) == 2
    with pytest.raises(ValueError):
        trim.code_nearest(codes, [1, 2])
