"""Known-answer tests of the model's host clock, leakage sweep and relock reading."""
import numpy as np
import pytest

from gastrel import model as gm


# host clock as events
def test_host_edges_period_and_high_time():
    f_in, duty = 3.2e9, 0.40
    per = 1 / f_in
    ev = gm.host_edges(f_in, duty, 10e-9)
    assert ev[0] == (0.0, 0)
    rises = np.array([t for t, v in ev[1:] if v == 1])
    falls = np.array([t for t, v in ev[1:] if v == 0])
    assert rises[0] == pytest.approx(0.1e-9 + duty * per, abs=1e-18)
    assert np.allclose(np.diff(rises), per, rtol=0, atol=1e-18)
    # x is the inverted input: high for (1 - duty) of a period
    assert np.allclose(falls - rises, (1 - duty) * per, rtol=0, atol=1e-18)
    assert rises[-1] <= 10e-9 < rises[-1] + per


def test_host_edges_alternate():
    ev = gm.host_edges(1.6e9, 0.6, 20e-9)
    assert [v for _, v in ev] == [0] + [1, 0] * ((len(ev) - 1) // 2)
    assert all(b[0] > a[0] for a, b in zip(ev, ev[1:]))


def test_host_edges_phase_step_moves_later_edges_only():
    f_in, step, t_step = 3.2e9, 20e-12, 2.0e-9
    plain = gm.host_edges(f_in, 0.4, 5e-9)
    moved = gm.host_edges(f_in, 0.4, 5e-9, phase_step=step, t_step=t_step)
    for (ta, va), (tb, vb) in zip(plain, moved):
        assert va == vb
        assert tb - ta == pytest.approx(step if ta >= t_step else 0.0, abs=1e-18)


def test_host_file_reads_as_d_source(tmp_path):
    gm.host_file(tmp_path, 3.2e9, 0.4, 2e-9)
    rows = [ln.split() for ln in (tmp_path / gm.HOST_FILE).read_text().splitlines()]
    assert rows[0] == ["0.000000000000000e+00", "0s"]
    assert {r[1] for r in rows} == {"0s", "1s"}
    assert len(rows) == len(gm.host_edges(3.2e9, 0.4, 2e-9))


# the idle pump's leakage, swept from mid-window without shunts
@pytest.mark.parametrize("vdd, ends", [(0.7, (0.05, 0.65)), (0.735, (0.05, 0.68)), (0.665, (0.05, 0.61))])
def test_leak_stops_on_the_grid(vdd, ends):
    assert gm.leak_stops(vdd) == pytest.approx(ends, abs=1e-9)


def _leak_file(path, v, i):
    """A sweep as wrdata writes it: the swept source's value (rising from 0), v(vcs), the leakage."""
    path.write_text("".join(f" {abs(a - 0.35):.8e}  {a:.8e}  {b:.8e}\n" for a, b in zip(v, i)))


def test_leak_dc_joins_both_sweeps(tmp_path):
    lo, hi = gm.leak_stops(0.7)
    v_lo = np.round(np.arange(0.35, lo - 1e-9, -gm.LEAK_STEP), 6)
    v_hi = np.round(np.arange(0.35, hi + 1e-9, gm.LEAK_STEP), 6)
    _leak_file(tmp_path / "leak_lo.txt", v_lo, -1e-12 * v_lo)
    _leak_file(tmp_path / "leak_hi.txt", v_hi, -1e-12 * v_hi)
    v, i = gm.leak_dc(tmp_path, 0.7)
    assert v[0] == pytest.approx(lo) and v[-1] == pytest.approx(hi)
    assert np.all(np.diff(v) > 0) and v.size == v_lo.size + v_hi.size - 1
    assert np.allclose(i, -1e-12 * v)


def test_leak_dc_short_sweep_fails(tmp_path):
    lo, hi = gm.leak_stops(0.7)
    v_lo = np.round(np.arange(0.35, lo - 1e-9, -gm.LEAK_STEP), 6)
    v_hi = np.round(np.arange(0.35, 0.5, gm.LEAK_STEP), 6)     # stopped before its end
    _leak_file(tmp_path / "leak_lo.txt", v_lo, 0 * v_lo)
    _leak_file(tmp_path / "leak_hi.txt", v_hi, 0 * v_hi)
    with pytest.raises(gm.FitError):
        gm.leak_dc(tmp_path, 0.7)


def test_leak_dc_missing_sweep_fails(tmp_path):
    with pytest.raises(Exception):
        gm.leak_dc(tmp_path, 0.7)


# relock: the judged cycles after the wake
def test_relock_errors_first_cycles_after_the_start():
    per = 312.5e-12
    ref = np.concatenate([np.arange(0, 20) * per, 10e-6 + np.arange(0, 400) * per])
    fb = ref + 2e-12
    fb[(fb > 10e-6) & (fb < 10e-6 + 10 * per)] += 30e-12      # the first cycles after the gap are off
    err = gm.relock_errors(ref, fb, 10e-6 + 50 * per, 128)
    assert err.size == 128
    assert np.allclose(err, 2e-12)


def test_relock_errors_too_few_cycles_fail():
    per = 312.5e-12
    ref = np.arange(0, 100) * per
    with pytest.raises(Exception):
        gm.relock_errors(ref, ref + 1e-12, 50 * per, 128)
