"""DCC search arithmetic tests"""

import pytest

from gastrel import dcc, ngspice


def search(threshold):
    """dd_out decisions of an ideal detector: duty rises with the code and passes 50 % above `threshold`."""
    decisions, u = [], 0
    for k in range(dcc.BITS):
        bit = 1 << (dcc.BITS - 1 - k)
        trial = u + bit - dcc.OFFSET
        above = trial > threshold
        decisions.append(1 if above else 0)
        if not above:
            u += bit
    return decisions


def test_sar_first_trials_and_sense():
    # duty above 50 % at code 0: lower the code, next trial 0 - 32
    res = dcc.sar([1, 0, 0, 0, 0, 0, 0])
    assert res.trials[:3] == [0, -32, -16]
    # duty below 50 % at code 0: raise the code, next trial 0 + 32
    res = dcc.sar([0, 1, 1, 1, 1, 1, 1])
    assert res.trials[:3] == [0, 32, 16]
    assert res.code == 0


@pytest.mark.parametrize("threshold", [-40.5, -17.5, -0.5, 0.5, 23.5, 62.5])
def test_sar_finds_the_threshold(threshold):
    # the last code whose duty is at or below 50 %: floor of the threshold
    assert dcc.sar(search(threshold)).code == int(threshold // 1)


def test_sar_ends():
    assert dcc.sar([1] * 7).code == -64     # word 0: clamped only where a code is applied
    assert dcc.sar([0] * 7).code == 63
    assert dcc.sar([1] * 7).trials[-1] == -63
    assert min(dcc.sar([1] * 7).trials) == -63


def test_sar_rejects_garbled_decisions():
    with pytest.raises(ValueError):
        dcc.sar([0, 1, 0])
    with pytest.raises(ValueError):
        dcc.sar([0, 1, 0, 1, 0, 1, 2])


def test_sar_trials_so_far():
    assert dcc.sar_trials([]) == [0]
    assert dcc.sar_trials([1]) == [0, -32]
    assert dcc.sar_trials([1, 0]) == [0, -32, -16]


def test_mean_code_rounds_halves_up_and_clamps():
    assert dcc.mean_code(-20, -17) == -18
    assert dcc.mean_code(-17, -20) == -18
    assert dcc.mean_code(4, 7) == 6
    assert dcc.mean_code(3, -3) == 0
    assert dcc.mean_code(10, 14) == 12
    assert dcc.mean_code(-64, -63) == -63
    assert dcc.mean_code(-64, -64) == -63


def test_trim_words():
    assert dcc.trim_words(17) == (17, 0)
    assert dcc.trim_words(-5) == (0, 5)
    assert dcc.trim_words(0) == (0, 0)
    with pytest.raises(ValueError):
        dcc.trim_words(64)
    with pytest.raises(ValueError):
        dcc.trim_words(2.5)


def test_worst_duty_error_either_order_and_sign():
    assert dcc.worst_duty_error({"a": 0.49, "b": 0.515}) == ("b", pytest.approx(0.015))
    assert dcc.worst_duty_error({"b": 0.515, "a": 0.49}) == ("b", pytest.approx(0.015))
    assert dcc.worst_duty_error({"a": 0.48, "b": 0.51}) == ("a", pytest.approx(0.02))
    with pytest.raises(ValueError):
        dcc.worst_duty_error({})
    with pytest.raises(ValueError):
        dcc.worst_duty_error({"a": 50.2})      # a percentage, not a fraction
    with pytest.raises(ValueError):
        dcc.worst_duty_error({"a": float("nan")})


def test_crossing():
    # 300 ps at 0.3 V, 340 ps at 0.4 V: 312.5 ps at 0.33125 V
    assert dcc.crossing(0.3, 300e-12, 0.4, 340e-12, 312.5e-12) == pytest.approx(0.33125)
    assert dcc.crossing(0.4, 340e-12, 0.3, 300e-12, 312.5e-12) == pytest.approx(0.33125)
    with pytest.raises(ValueError):
        dcc.crossing(0.3, 1.0, 0.4, 1.0, 2.0)


STOPPED = """1 : condition met: stop  when time = 2e-09
doAnalyses: pause requested
tran simulation interrupted
2 : condition met: stop  when time = 5.4e-09
doAnalyses: pause requested
simulation interrupted
"""


def test_fatal_lines_counts_the_stops():
    assert ngspice.fatal_lines(STOPPED, stops=2) == []
    assert ngspice.fatal_lines(STOPPED, stops=3)          # a pause missing
    assert ngspice.fatal_lines(STOPPED, stops=0)          # pauses in a run that expects none
    assert ngspice.fatal_lines(STOPPED + "Error: timestep too small\n", stops=2)
    assert ngspice.fatal_lines("simulation interrupted\n", stops=0)
