"""Paused ngspice session tests"""
import math

import pytest

from benches import quad
from gastrel import measure, ngspice

RC = """* rc step
v1 in 0 0.3
r1 in x 1k
c1 x 0 1p
.control
set noaskquit
.endc
.end
"""


def test_step_at_a_pause(tmp_path):
    run = quad.Session(RC, tmp_path, "rc", timeout_s=60)
    run.send("stop when time >= 1n", "tran 0.5p 4n", stops=1)
    run.send("wrdata first.dat v(x)")
    run.send("alter v1 dc = 0.6", "delete all", "stop when time >= 3n", "resume", stops=1)
    run.send("wrdata second.dat v(x)")
    run.close()
    first = measure.read_wrdata(tmp_path / "first.dat", ["x"])
    second = measure.read_wrdata(tmp_path / "second.dat", ["x"])
    assert 1e-9 <= first["time"][-1] < 1e-9 + 0.5e-12
    assert 3e-9 <= second["time"][-1] < 3e-9 + 0.5e-12
    # a 1 ns time constant from 0.3 V towards 0.6 V for 2 ns
    assert second["x"][-1] == pytest.approx(0.6 - 0.3 * math.exp(-2), abs=1e-3)
    assert (tmp_path / "rc.log").read_text().count("condition met: stop") == 2


def test_a_missed_pause_fails(tmp_path):
    run = quad.Session(RC, tmp_path, "rc", timeout_s=60)
    with pytest.raises(ngspice.SimulationError, match="stop conditions met"):
        run.send("tran 1p 2n", stops=1)


def test_an_error_fails(tmp_path):
    run = quad.Session(RC, tmp_path, "rc", timeout_s=60)
    with pytest.raises(ngspice.SimulationError):
        run.send("tran 1p 2n", "wrdata x.dat v(nowhere)")
