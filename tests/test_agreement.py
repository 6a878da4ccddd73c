"""Known-answer tests for gastrel.agreement."""
import numpy as np
import pytest

from gastrel import agreement as a

PS = 1e-12


def decay(e0, g, n):
    """First-order loop response: e_k = e0 (1 - g)^k."""
    return e0 * (1 - g) ** np.arange(n)


def test_same_response_agrees():
    e = decay(-34 * PS, 0.2, 40)
    assert a.response_difference(e, e, -34 * PS) == 0.0


def test_half_gain_is_a_quarter():
    # (1 - g)^k against (1 - 2g)^k: the largest gap is about a quarter of e0 (0.269 at k = 6)
    fast, slow = decay(30 * PS, 0.2, 40), decay(30 * PS, 0.1, 40)
    d = a.response_difference(fast, slow, 30 * PS)
    k = np.arange(40)
    assert d == pytest.approx(np.max(0.9 ** k - 0.8 ** k), rel=1e-12)
    assert d == pytest.approx(0.9 ** 6 - 0.8 ** 6, rel=1e-12)
    assert a.response_difference(slow, fast, 30 * PS) == pytest.approx(d)  # both orders


def test_share_of_initial_not_of_peak():
    tr = np.zeros(40)
    mo = np.zeros(40)
    mo[5] = 3 * PS
    assert a.response_difference(tr, mo, -10 * PS) == pytest.approx(0.3)
    assert a.response_difference(tr, mo, 20 * PS) == pytest.approx(0.15)


def test_only_n_cycles_count():
    tr = np.zeros(50)
    mo = np.zeros(50)
    mo[45] = 10 * PS
    assert a.response_difference(tr, mo, 10 * PS, n=40) == 0.0
    assert a.response_difference(tr, mo, 10 * PS, n=50) == pytest.approx(1.0)


def test_bad_inputs_fail():
    e = decay(10 * PS, 0.2, 40)
    with pytest.raises(ValueError, match="40 cycles"):
        a.response_difference(e[:39], e, 10 * PS)
    with pytest.raises(ValueError, match="non-zero"):
        a.response_difference(e, e, 0.0)
    with pytest.raises(ValueError, match="NaN"):
        a.response_difference(np.where(np.arange(40) == 3, np.nan, e), e, 10 * PS)


def test_step_found_and_referred_to_the_error_before():
    # settled at +1 ps, a -31 ps step at cycle 10, then a decay of +6 ps (g = 0.2)
    settled = np.full(10, 1 * PS)
    step = np.concatenate(([-31 * PS], 1 * PS + decay(6 * PS, 0.2, 45)))
    e = np.concatenate((settled, step))
    assert a.step_index(e, 31 * PS) == 10
    assert a.step_index(e, -31 * PS) == 10  # size by magnitude
    r = a.after_step(e, 31 * PS)
    assert r.size == 40
    assert r[0] == pytest.approx(-32 * PS)
    assert r[1] == pytest.approx(6 * PS)
    assert r[2] == pytest.approx(4.8 * PS)


def test_step_search_starts_at_first():
    e = np.concatenate((np.zeros(5), [20 * PS], np.zeros(10), [-20 * PS], np.zeros(45)))
    assert a.step_index(e, 20 * PS) == 5
    assert a.step_index(e, 20 * PS, first=8) == 16


def test_missing_step_or_short_record_fails():
    with pytest.raises(ValueError, match="no step"):
        a.step_index(np.zeros(50), 30 * PS)
    e = np.concatenate((np.zeros(10), [-30 * PS], np.zeros(20)))
    with pytest.raises(ValueError, match="40 needed"):
        a.after_step(e, 30 * PS)
    e = np.concatenate((np.zeros(2), [-30 * PS], np.zeros(50)))
    with pytest.raises(ValueError, match="settled cycles"):
        a.after_step(e, 30 * PS)


def test_step_from_another_runs_settled_error():
    # the record may open on the step's cycle or one before it; the settled +1 ps comes from the decay run
    tail = np.concatenate(([-31 * PS], 1 * PS + decay(6 * PS, 0.2, 45)))
    for head in (np.zeros(0), [1.1 * PS]):
        r = a.after_level(np.concatenate((head, tail)), 31 * PS, 1 * PS)
        assert r.size == 40
        assert r[0] == pytest.approx(-32 * PS)
        assert r[1] == pytest.approx(6 * PS)
    with pytest.raises(ValueError, match="no step"):
        a.after_level(np.full(50, 1 * PS), 31 * PS, 1 * PS)
    with pytest.raises(ValueError, match="40 needed"):
        a.after_level(tail[:30], 31 * PS, 1 * PS)
