"""Waveform measurement tests"""

from pathlib import Path

import numpy as np
import pytest

from gastrel import measure as m

CASES = Path(__file__).parent / "cases" / "wrdata"  # small wrdata files, listed in its README.md
PS = 1e-12
VDD = 0.7
LEVEL = VDD / 2


def clock(rises, falls, t_end, tr=20 * PS, dt=0.7 * PS):
    """Trapezoid wave sampled every dt: 0 -> VDD ramps of width tr centred on each rise and fall time.

    A linear ramp crosses VDD/2 at its centre, and the samples straddling the centre lie on the same
    ramp (dt < tr/2), so interpolation gives the centre times exactly.
    """
    pts = [(0.0, 0.0)]
    for r, f in zip(rises, falls):
        pts += [(r - tr / 2, 0.0), (r + tr / 2, VDD), (f - tr / 2, VDD), (f + tr / 2, 0.0)]
    pts.append((t_end, 0.0))
    bt, bv = zip(*pts)
    t = np.arange(0.0, t_end, dt)
    return t, np.interp(t, bt, bv)


def square(T, D, delay, n, **kw):
    """n cycles of period T and duty D, first rise at delay."""
    rises = delay + T * np.arange(n)
    falls = rises + D * T
    return clock(rises, falls, delay + n * T, **kw), rises, falls


# ----------------------------------------------------------------------------------------------
# wrdata reader


def test_read_ngspice_wrdata():
    w = m.read_wrdata(CASES / "ngspice.txt", ["a", "b", "i_v1"])
    assert list(w) == ["time", "a", "b", "i_v1"]
    assert w["time"] == pytest.approx([0, 1e-14, 2e-14, 4e-14], abs=0)
    assert w["a"][1] == 3.5e-4  # 0.7 V / 20 ps * 10 fs
    assert w["b"][3] == 1.57360109e-06
    assert w["i_v1"][3] == -1.39842640e-06  # source delivering: negative


def test_read_single_scale():
    w = m.read_wrdata(CASES / "single.txt", ["a", "b"], single_scale=True)
    assert w["time"][3] == 4e-14 and w["a"][3] == 1.4e-3 and w["b"][2] == 5.24650219e-07
    with pytest.raises(m.WrdataError, match="columns"):  # the pair format read as single scale
        m.read_wrdata(CASES / "ngspice.txt", ["a", "b", "i_v1"], single_scale=True)


def test_read_repeated_time_is_kept():
    w = m.read_wrdata(CASES / "repeat.txt", ["x", "y"])
    assert w["time"].size == 4 and w["x"][2] == 0.36


@pytest.mark.parametrize(
    "name, names, match",
    [
        ("empty.txt", ["x", "y"], "empty"),
        ("blank.txt", ["x", "y"], "empty"),
        ("garbled.txt", ["x", "y"], r":3: not a number: '7\.0000O000e-01'"),
        ("truncated.txt", ["x", "y"], r":3: 3 columns, expected 4"),
        ("backwards.txt", ["x", "y"], "not monotonic: row 3"),
        ("nan.txt", ["x", "y"], "row 2 column 2 .*NaN"),
        ("scales.txt", ["x", "y"], "time column of vector 'y' differs .* row 2"),
        ("ngspice.txt", ["a", "b"], "6 columns, expected 4"),  # names don't match the file
        ("ngspice.txt", ["a", "b", "c", "d"], "6 columns, expected 8"),
    ],
)
def test_read_bad_file_raises(name, names, match):
    with pytest.raises(m.WrdataError, match=match):
        m.read_wrdata(CASES / name, names)


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(m.WrdataError, match="no such wrdata file"):
        m.read_wrdata(tmp_path / "absent.txt", ["x"])


def test_read_bad_names_raise():
    for names in ([], ["a", "a", "b"], ["time", "a", "b"]):
        with pytest.raises(m.WrdataError):
            m.read_wrdata(CASES / "ngspice.txt", names)


def test_wrdata_error_is_a_value_error():
    assert issubclass(m.WrdataError, ValueError)


# ----------------------------------------------------------------------------------------------
# edges


def test_edges_square_wave():
    (t, v), rises, falls = square(312.5 * PS, 0.4, 37 * PS, 4)
    assert m.edges(t, v, LEVEL, "rise") == pytest.approx(rises, abs=1e-18)
    assert m.edges(t, v, LEVEL, "fall") == pytest.approx(falls, abs=1e-18)
    both = np.sort(np.concatenate([rises, falls]))
    assert m.edges(t, v, LEVEL, "both") == pytest.approx(both, abs=1e-18)
    # rise at 37 ps, fall at 37 + 0.4 * 312.5 = 162 ps: a swapped sense would give 162 first
    assert m.edges(t, v, LEVEL, "rise")[0] == pytest.approx(37 * PS, abs=1e-18)
    assert m.edges(t, v, LEVEL, "fall")[0] == pytest.approx(162 * PS, abs=1e-18)


def test_edges_interpolate_between_samples():
    # 0 V at 0, 1 V at 10 ps: 0.35 V is crossed at 3.5 ps; falling back to 0 V at 30 ps: 0.35 V at 23 ps
    t = np.array([0, 10, 30]) * PS
    v = np.array([0.0, 1.0, 0.0])
    assert m.edges(t, v, 0.35, "rise") == pytest.approx([3.5 * PS], abs=1e-21)
    assert m.edges(t, v, 0.35, "fall") == pytest.approx([10 * PS + 20 * PS * 0.65], abs=1e-21)


def ringing():
    """Rise from 0 V with a dip back through 0.35 V, then a fall with a bump back through it (ps, V)."""
    bt = np.array([0, 100, 110, 115, 125, 200, 210, 214, 224, 300]) * PS
    bv = np.array([0, 0, 0.38, 0.32, 0.70, 0.70, 0.33, 0.37, 0.0, 0.0])
    t = np.arange(0, 300.5, 0.5) * PS  # every breakpoint is a sample
    return t, np.interp(t, bt, bv)


def test_edges_without_hysteresis_see_the_ringing():
    t, v = ringing()
    # rises: 100 + 10*0.35/0.38, 115 + 10*0.03/0.38, 210 + 4*0.02/0.04
    r = np.array([100 + 3.5 / 0.38, 115 + 0.3 / 0.38, 212]) * PS
    # falls: 110 + 5*0.03/0.06, 200 + 10*0.35/0.37, 214 + 10*0.02/0.37
    f = np.array([112.5, 200 + 3.5 / 0.37, 214 + 0.2 / 0.37]) * PS
    assert m.edges(t, v, LEVEL, "rise") == pytest.approx(r, abs=1e-18)
    assert m.edges(t, v, LEVEL, "fall") == pytest.approx(f, abs=1e-18)


def test_edges_hysteresis_removes_ringing():
    t, v = ringing()
    # band 0.30 ... 0.40 V: one rise (last crossing of 0.35 V before 0.40 V), one fall (last before 0.30 V)
    assert m.edges(t, v, LEVEL, "rise", hyst=0.05) == pytest.approx([(115 + 0.3 / 0.38) * PS], abs=1e-18)
    assert m.edges(t, v, LEVEL, "fall", hyst=0.05) == pytest.approx([(214 + 0.2 / 0.37) * PS], abs=1e-18)
    assert m.edges(t, v, LEVEL, "both", hyst=0.05).size == 2


def test_edges_start_inside_band_is_no_edge():
    t = np.array([0, 10, 20, 30]) * PS
    v = np.array([0.35, 0.7, 0.7, 0.0])  # starts at the level, goes high: no rise; then one fall at 25 ps
    assert m.edges(t, v, LEVEL, "rise", hyst=0.05).size == 0
    assert m.edges(t, v, LEVEL, "rise").size == 0  # a sample at the level counts as high
    assert m.edges(t, v, LEVEL, "fall", hyst=0.05) == pytest.approx([25 * PS], abs=1e-21)


def test_edges_bad_input_raises():
    t = np.array([0, 1, 2, 3]) * PS
    with pytest.raises(ValueError):
        m.edges(t, [0, np.nan, 1, 0], LEVEL)
    with pytest.raises(ValueError):
        m.edges(t[::-1], [0, 1, 1, 0], LEVEL)
    with pytest.raises(ValueError):
        m.edges(t, [0, 1, 0], LEVEL)
    with pytest.raises(ValueError):
        m.edges(t, [0, 1, 1, 0], LEVEL, "up")
    with pytest.raises(ValueError):
        m.edges(t, [0, 1, 1, 0], LEVEL, hyst=-0.1)


# ----------------------------------------------------------------------------------------------
# duty, period


def test_duty_40_and_60_percent():
    (t, v), _, _ = square(312.5 * PS, 0.4, 37 * PS, 5)
    d = m.duty(t, v, LEVEL)
    assert d.per_cycle == pytest.approx([0.4] * 4, abs=1e-9)  # 5 rises: 4 complete cycles
    assert d.mean == pytest.approx(0.4, abs=1e-9)
    (t, v), _, _ = square(625 * PS, 0.6, 80 * PS, 3)
    assert m.duty(t, v, LEVEL).mean == pytest.approx(0.6, abs=1e-9)


def test_duty_per_cycle_and_window():
    T = 400 * PS
    rises = 50 * PS + T * np.arange(4)
    falls = rises + np.array([0.3, 0.5, 0.45, 0.5]) * T
    t, v = clock(rises, falls, rises[-1] + T)
    d = m.duty(t, v, LEVEL)
    assert d.per_cycle == pytest.approx([0.3, 0.5, 0.45], abs=1e-9)
    assert d.mean == pytest.approx((0.3 + 0.5 + 0.45) / 3, abs=1e-9)
    assert d.t_start == pytest.approx(rises[:3], abs=1e-18)
    d = m.duty(t, v, LEVEL, t_from=rises[1])  # drops the 0.3 cycle
    assert d.per_cycle == pytest.approx([0.5, 0.45], abs=1e-9)
    d = m.duty(t, v, LEVEL, t_to=rises[2])  # only the cycles that end by rises[2]
    assert d.per_cycle == pytest.approx([0.3, 0.5], abs=1e-9)


def test_duty_without_a_cycle_raises():
    t, v = clock([100 * PS], [200 * PS], 400 * PS)
    with pytest.raises(ValueError, match="no complete cycle"):
        m.duty(t, v, LEVEL)
    (t, v), _, _ = square(312.5 * PS, 0.5, 37 * PS, 5)
    with pytest.raises(ValueError, match="no complete cycle"):
        m.duty(t, v, LEVEL, t_from=1000 * PS, t_to=1200 * PS)


def test_period():
    (t, v), _, _ = square(312.5 * PS, 0.4, 37 * PS, 6)
    p = m.period(t, v, LEVEL)
    assert p.periods == pytest.approx([312.5 * PS] * 5, abs=1e-18)
    assert p.mean == pytest.approx(312.5 * PS, abs=1e-18)
    rises = np.array([20, 320, 640, 1000]) * PS  # periods 300, 320, 360 ps
    t, v = clock(rises, rises + 100 * PS, 1300 * PS)
    p = m.period(t, v, LEVEL)
    assert p.periods == pytest.approx([300 * PS, 320 * PS, 360 * PS], abs=1e-18)
    assert p.mean == pytest.approx(980 / 3 * PS, abs=1e-18)
    assert m.period(t, v, LEVEL, t_from=300 * PS).periods == pytest.approx([320 * PS, 360 * PS], abs=1e-18)
    with pytest.raises(ValueError, match="no complete cycle"):
        m.period(t, v, LEVEL, t_from=700 * PS)


# ----------------------------------------------------------------------------------------------
# phase error and lock verdict


def test_phase_error_late_and_early():
    T = 312.5 * PS
    ref = 10 * PS + T * np.arange(8)
    # d4 one period after d0, 3 ps late: nearest ref is the NEXT d0 edge, error +3 ps
    assert m.phase_error(ref, ref[:-1] + T + 3 * PS) == pytest.approx([3 * PS] * 7, abs=1e-18)
    # 5 ps early: -5 ps
    assert m.phase_error(ref, ref[:-1] + T - 5 * PS) == pytest.approx([-5 * PS] * 7, abs=1e-18)


def test_phase_error_pairs_nearest_and_ends():
    T = 100 * PS
    ref = np.array([0, 100, 200, 300]) * PS
    fb = np.array([-60, -40, 140, 160, 245, 340, 360]) * PS
    p = m.pair_edges(ref, fb)
    # -60 ps is more than T/2 before the first ref edge: its partner is not on record, left out;
    # 360 ps is over T/2 past the last ref edge: out
    assert p.t_fb == pytest.approx(np.array([-40, 140, 160, 245, 340]) * PS, abs=1e-18)
    assert p.t_ref == pytest.approx(np.array([0, 100, 200, 200, 300]) * PS, abs=1e-18)
    assert p.err == pytest.approx(np.array([-40, 40, -40, 45, 40]) * PS, abs=1e-18)
    # an exact tie (integers are exact in floating point) goes to the earlier ref edge
    assert m.phase_error([0.0, 4.0, 8.0], [6.0]) == pytest.approx([2.0], abs=0)


def test_phase_error_bad_input_raises():
    with pytest.raises(ValueError, match="two ref edges"):
        m.phase_error([0.0], [1e-12])
    with pytest.raises(ValueError, match="no fb edges"):
        m.phase_error([0.0, 1e-10], [])
    with pytest.raises(ValueError, match="not in time order"):
        m.phase_error([1e-10, 0.0], [1e-12])
    with pytest.raises(ValueError, match="NaN"):
        m.phase_error([0.0, 1e-10], [np.nan])


def settle(tail):
    """Eight errors of a loop still pulling in (50 ps), then the tail."""
    return np.concatenate([np.full(8, 50 * PS), np.asarray(tail) * PS])


def test_lock_verdict_locked():
    # last 32: sixteen at -2.0 ps then sixteen at -2.5 ps
    v = m.lock_verdict(settle([-2.0] * 16 + [-2.5] * 16))
    locked, static, drift, max_abs = v  # unpacks as the four figures
    assert locked is True
    assert static == pytest.approx(-2.25 * PS, abs=1e-18)  # (16*-2.0 + 16*-2.5)/32
    assert drift == pytest.approx(0.5 * PS, abs=1e-18)  # |-2.5 - -2.0|
    assert max_abs == pytest.approx(2.5 * PS, abs=1e-18)
    assert v.reason.startswith("locked")


def test_lock_verdict_one_cycle_out_of_window():
    tail = [0.0] * 32
    tail[12] = 15.5  # inside the last 32, in their first half
    v = m.lock_verdict(settle(tail))
    assert v.locked is False
    assert v.static_error == pytest.approx(15.5 / 32 * PS, abs=1e-18)
    assert v.drift == pytest.approx(15.5 / 16 * PS, abs=1e-18)  # under 1 ps: only the window fails
    assert v.max_abs == pytest.approx(15.5 * PS, abs=1e-18)
    assert "1 of the last 32" in v.reason and "drift" not in v.reason
    # an early error (negative) out of the window fails the same way
    tail[12] = -15.5
    v = m.lock_verdict(settle(tail))
    assert v.locked is False and v.max_abs == pytest.approx(15.5 * PS, abs=1e-18)
    assert v.static_error == pytest.approx(-15.5 / 32 * PS, abs=1e-18)
    # the same error one place earlier, just before the last 32, does not count
    v = m.lock_verdict(settle([15.5] + [0.0] * 32))
    assert v.locked is True and v.max_abs == 0.0
    # on the window's edge (exactly delta) counts as inside
    assert m.lock_verdict(np.full(32, 15 * PS)).locked is True
    assert m.lock_verdict(np.full(32, -15 * PS)).locked is True


def test_lock_verdict_drifting():
    tail = 0.1 * np.arange(32)  # 0 ... 3.1 ps: first half mean 0.75, last half 2.35
    v = m.lock_verdict(settle(tail))
    assert v.locked is False
    assert v.drift == pytest.approx(1.6 * PS, abs=1e-18)
    assert v.static_error == pytest.approx(1.55 * PS, abs=1e-18)
    assert v.max_abs == pytest.approx(3.1 * PS, abs=1e-18)
    assert "drift" in v.reason and "outside" not in v.reason
    # falling the other way: the same drift (absolute), static of the other sign
    v = m.lock_verdict(settle(-tail))
    assert v.locked is False and v.drift == pytest.approx(1.6 * PS, abs=1e-18)
    assert v.static_error == pytest.approx(-1.55 * PS, abs=1e-18)


def test_lock_verdict_too_few_cycles():
    v = m.lock_verdict(np.zeros(31))
    assert v.locked is False
    assert "31" in v.reason and "32" in v.reason
    assert m.lock_verdict(np.zeros(8), n=8).locked is True
    v = m.lock_verdict([])
    assert v.locked is False and np.isnan(v.static_error)


def test_lock_verdict_bad_input_raises():
    with pytest.raises(ValueError):
        m.lock_verdict(np.zeros(40), n=31)
    with pytest.raises(ValueError):
        m.lock_verdict(np.r_[np.zeros(39), np.nan])
    with pytest.raises(ValueError):
        m.lock_verdict(np.zeros((2, 32)))


# ----------------------------------------------------------------------------------------------
# four-phase spacing


def four_phase(T, late_ps, n=5, t0=10 * PS):
    """Rising edges of four phases, phase k at t0 + k*T/4 + late_ps[k] ps in each of n cycles."""
    base = t0 + T * np.arange(n)
    return [base + k * T / 4 + late_ps[k] * PS for k in range(4)]


def test_spacing_worst_first_pair():
    T = 400 * PS
    s = m.spacing(four_phase(T, [0, 6, 2, 0]), T)
    # spacings - T/4: 0-90 +6, 90-180 -4, 180-270 -2, 270-0 0
    assert s.mean["0-90"] == pytest.approx(6 * PS, abs=1e-18)
    assert s.mean["90-180"] == pytest.approx(-4 * PS, abs=1e-18)
    assert s.mean["180-270"] == pytest.approx(-2 * PS, abs=1e-18)
    assert s.mean["270-0"] == pytest.approx(0, abs=1e-18)
    assert (s.worst_pair, s.worst_pct) == ("0-90", pytest.approx(1.5, abs=1e-9))  # 6/400
    assert s.worst_err == pytest.approx(6 * PS, abs=1e-18)


def test_spacing_worst_later_pair():
    T = 400 * PS
    s = m.spacing(four_phase(T, [0, 3, 8, 0]), T)
    # 0-90 +3, 90-180 +5, 180-270 -8, 270-0 0
    assert s.worst_pair == "180-270"
    assert s.worst_pct == pytest.approx(2.0, abs=1e-9)
    assert s.worst_err == pytest.approx(-8 * PS, abs=1e-18)


def test_spacing_wraps_to_next_cycle():
    T = 400 * PS
    s = m.spacing(four_phase(T, [0, 0, -2, -7]), T)
    # 90-180 -2, 180-270 -5, 270-0 (next cycle's 0) +7
    assert s.worst_pair == "270-0"
    assert s.worst_err == pytest.approx(7 * PS, abs=1e-18)
    assert s.worst_pct == pytest.approx(1.75, abs=1e-9)
    # the last 270 edge has no next 0 edge on record: four 270-0 spacings from five cycles
    assert [s.errors[p].size for p in m.PAIRS] == [5, 5, 5, 4]


def test_spacing_worst_single_cycle_and_window():
    T = 400 * PS
    ph = four_phase(T, [0, 0, 0, 0])
    ph[2] = ph[2].copy()
    ph[3] = ph[3].copy()
    ph[2][3] += 9 * PS  # in cycle 3 only: the 180 edge 9 ps late, the 270 edge 3 ps late
    ph[3][3] += 3 * PS
    s = m.spacing(ph, T)
    # cycle 3: 90-180 +9, 180-270 -6, 270-0 -3; every other spacing exact
    assert s.worst_pair == "90-180" and s.worst_err == pytest.approx(9 * PS, abs=1e-18)
    assert s.mean["90-180"] == pytest.approx(9 / 5 * PS, abs=1e-18)
    assert s.errors["180-270"][3] == pytest.approx(-6 * PS, abs=1e-18)
    assert s.errors["270-0"][3] == pytest.approx(-3 * PS, abs=1e-18)
    s = m.spacing(ph, T, t_to=ph[0][2] + 1 * PS)  # cycles 0..2 only: no error left
    assert s.worst_pct == pytest.approx(0, abs=1e-9)


def test_spacing_exact_tie_goes_to_first_pair():
    # integer units are exact: T = 400, 90 edges 6 late, 180 edges on time -> 0-90 +6, 90-180 -6
    T = 400.0
    base = 10.0 + T * np.arange(3)
    ph = [base, base + 106.0, base + 200.0, base + 300.0]
    s = m.spacing(ph, T)
    assert (s.worst_pair, s.worst_err, s.worst_pct) == ("0-90", 6.0, 1.5)
    # mirror image, 0-90 -6 and 90-180 +6: still the first pair, with its own sign
    ph = [base, base + 94.0, base + 200.0, base + 300.0]
    s = m.spacing(ph, T)
    assert (s.worst_pair, s.worst_err) == ("0-90", -6.0)


def test_spacing_bad_input_raises():
    T = 400 * PS
    with pytest.raises(ValueError):
        m.spacing(four_phase(T, [0, 0, 0, 0])[:3], T)
    with pytest.raises(ValueError):
        m.spacing(four_phase(T, [0, 0, 0, 0]), -T)
    ph = four_phase(T, [0, 0, 0, 0])
    ph[1] = np.array([])
    with pytest.raises(ValueError, match="0-90"):
        m.spacing(ph, T)


# ----------------------------------------------------------------------------------------------
# pulses and runts


def test_pulse_widths_clean_clock():
    T = 312.5 * PS
    (t, v), rises, _ = square(T, 0.5, 40 * PS, 6)
    p = m.pulse_widths(t, v, LEVEL, period=T, expected=6)
    assert p.widths == pytest.approx([T / 2] * 6, abs=1e-18)
    assert p.starts == pytest.approx(rises, abs=1e-18)
    assert (p.count, p.extra, p.missing, p.runts.size, p.ok) == (6, 0, 0, 0, True)


def test_pulse_widths_runt_and_extra():
    T = 312.5 * PS
    rises = 40 * PS + T * np.arange(5)
    falls = rises + T / 2
    # a 60 ps glitch in the low time after the second pulse: one extra pulse, a runt (60 < 0.4*312.5)
    rises = np.sort(np.r_[rises, rises[1] + 200 * PS])
    falls = np.sort(np.r_[falls, rises[1] + 200 * PS + 60 * PS])
    t, v = clock(rises, falls, rises[-1] + T)
    p = m.pulse_widths(t, v, LEVEL, period=T, expected=5)
    assert p.count == 6 and p.extra == 1 and p.missing == 0 and not p.ok
    assert list(p.runts) == [2]
    assert p.widths[2] == pytest.approx(60 * PS, abs=1e-18)


def test_pulse_widths_missing_and_short():
    T = 312.5 * PS
    rises = 40 * PS + T * np.array([0, 1, 3, 4])  # cycle 2 missing
    widths = np.array([0.5, 0.39, 0.5, 0.41]) * T  # one pulse just under 40 % of T, one just over
    t, v = clock(rises, rises + widths, rises[-1] + T)
    p = m.pulse_widths(t, v, LEVEL, period=T, expected=5)
    assert p.count == 4 and p.missing == 1 and p.extra == 0 and not p.ok
    assert list(p.runts) == [1]
    # without a period or count there is no test to fail
    assert m.pulse_widths(t, v, LEVEL).ok is True
    # window: only the pulses of cycles 3 and 4 lie wholly inside
    p = m.pulse_widths(t, v, LEVEL, period=T, expected=2, t_from=rises[2] - 1 * PS)
    assert p.count == 2 and p.ok


# ----------------------------------------------------------------------------------------------
# power


def test_power_constant_and_sign():
    t = np.linspace(0, 1e-9, 11)
    assert m.power(t, np.full(11, -1e-3), 0.7) == pytest.approx(0.7e-3, rel=1e-12)  # 0.7 V * 1 mA
    assert m.power(t, np.full(11, 1e-3), 0.7) == pytest.approx(-0.7e-3, rel=1e-12)  # source absorbing


def test_power_trapezoid_and_interpolated_window():
    t = np.array([0, 0.5, 1.0]) * 1e-9
    i = np.array([0, -1e-3, -2e-3])  # ramp: mean -1 mA over the record
    assert m.power(t, i, 0.7) == pytest.approx(0.7e-3, rel=1e-12)
    # over [0.25, 0.75] ns the linear current's mean is its value at 0.5 ns: -1 mA
    assert m.power(t, i, 0.7, 0.25e-9, 0.75e-9) == pytest.approx(0.7e-3, rel=1e-12)
    # over [0, 0.25] ns: mean -0.25 mA -> 0.175 mW
    assert m.power(t, i, 0.7, 0.0, 0.25e-9) == pytest.approx(0.175e-3, rel=1e-12)


def test_power_pulsed_current_and_supply_waveform():
    # 2 mA drawn for 100 ps of every 400 ps (1 ps edges, sampled every 1 ps): mean 0.5 mA
    T = 400 * PS
    k = np.arange(0, 1601)  # ps
    t = k * PS
    ph = k % 400
    i = np.where((ph >= 100) & (ph <= 200), -2e-3, 0.0)
    # trapezoid on 1 ps steps: each pulse holds 101 samples at -2 mA, so 100 ps full + 2 half-steps
    expect = 0.7 * 2e-3 * (100 + 1) * PS * 4 / (4 * T)
    assert m.power(t, i, 0.7) == pytest.approx(expect, rel=1e-9)
    assert m.power(t, i, np.full(t.size, 0.7)) == pytest.approx(expect, rel=1e-9)


def test_power_bad_window_raises():
    t = np.linspace(0, 1e-9, 11)
    with pytest.raises(ValueError, match="not inside"):
        m.power(t, np.zeros(11), 0.7, 0.5e-9, 2e-9)
    with pytest.raises(ValueError, match="not inside"):
        m.power(t, np.zeros(11), 0.7, 0.6e-9, 0.5e-9)
    with pytest.raises(ValueError):
        m.power(t, np.r_[np.zeros(10), np.nan], 0.7)
