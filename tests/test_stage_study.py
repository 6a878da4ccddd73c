"""Stage study tests"""

import numpy as np
import pytest

from benches import stage_study
from gastrel import flatten, measure, ngspice

PS = 1e-12
VDD = 0.7
STAGE = """
.subckt stage in out band3 band2 band1 band0 vtn vtp vdd vss
Mp1 m in vdd vdd pmos_slvt l=20n nfin=8
Mn1 m in vss vss nmos_slvt l=20n nfin=6
Xb m out vdd vss buf
Cm m vss {1f*cscale}
.ends stage
"""


def square(t, period, t_rise, t_fall, edge=5 * PS):
    """A clock whose rising edges cross vdd/2 at t_rise + k*period and falling ones at t_fall + k*period."""
    phase_r = (t - t_rise) % period
    phase_f = (t - t_fall) % period
    high = ((t - t_rise) % period) < ((t_fall - t_rise) % period)
    v = np.where(high, VDD, 0.0)
    v = np.where(phase_r < edge / 2, VDD / 2 + VDD * phase_r / edge, v)
    v = np.where(period - phase_r < edge / 2, VDD / 2 - VDD * (period - phase_r) / edge, v)
    v = np.where(phase_f < edge / 2, VDD / 2 - VDD * phase_f / edge, v)
    v = np.where(period - phase_f < edge / 2, VDD / 2 + VDD * (period - phase_f) / edge, v)
    return v


def record(path, period, rise, fall, i1=-50e-6, ib=-200e-6):
    """A wrdata file of d0, d1, d2 with stage delays rise (d0->d1, d1->d2) and fall, and two supply currents."""
    t = np.arange(0, 8 * period, 0.25 * PS)
    d0 = square(t, period, 20 * PS, 20 * PS + 0.5 * period)
    d1 = square(t, period, 20 * PS + rise, 20 * PS + 0.5 * period + fall)
    d2 = square(t, period, 20 * PS + 2 * rise, 20 * PS + 0.5 * period + 2 * fall)
    rows = np.column_stack([t, d0, d1, d2, np.full_like(t, i1), np.full_like(t, ib)])
    np.savetxt(path, rows, fmt="%.9e")


def test_rise_and_fall_delays(tmp_path):
    period = 320 * PS
    record(tmp_path / "r.txt", period, 80 * PS, 70 * PS)
    fig = stage_study.read_run(tmp_path / "r.txt", period, VDD)
    assert fig["s1_rise"] == pytest.approx(80 * PS, abs=0.05 * PS)
    assert fig["s1_fall"] == pytest.approx(70 * PS, abs=0.05 * PS)
    assert fig["s2_rise"] == pytest.approx(80 * PS, abs=0.05 * PS)
    assert fig["i1"] == pytest.approx(50e-6)
    assert fig["ib"] == pytest.approx(200e-6)


def test_delays_swapped(tmp_path):
    period = 320 * PS
    record(tmp_path / "r.txt", period, 70 * PS, 80 * PS)
    fig = stage_study.read_run(tmp_path / "r.txt", period, VDD)
    assert fig["s1_rise"] == pytest.approx(70 * PS, abs=0.05 * PS)
    assert fig["s1_fall"] == pytest.approx(80 * PS, abs=0.05 * PS)
    assert stage_study.delay(fig) == pytest.approx(75 * PS, abs=0.05 * PS)


def test_stopped_clock_fails(tmp_path):
    period = 320 * PS
    t = np.arange(0, 8 * period, PS)
    flat = np.zeros_like(t)
    np.savetxt(tmp_path / "r.txt", np.column_stack([t, flat, flat, flat, flat, flat]))
    with pytest.raises(ngspice.SimulationError):
        stage_study.read_run(tmp_path / "r.txt", period, VDD)


def test_garbled_record_fails(tmp_path):
    (tmp_path / "r.txt").write_text("0 0.1 0.2\n1e-12 x 0.3 0.1 0 0\n")
    with pytest.raises(measure.WrdataError):
        stage_study.read_run(tmp_path / "r.txt", 320 * PS, VDD)


def test_offsets_on_every_device():
    text, devs = stage_study.stage_copy(flatten.read_subckts(STAGE))
    assert [d[0] for d in devs] == ["Mp1", "Mn1"]
    assert [d[2] for d in devs] == [8, 6]
    assert "nfin=8 delvtrand={dv0}" in text and "nfin=6 delvtrand={dv1}" in text
    assert ".subckt stage_m in out" in text
