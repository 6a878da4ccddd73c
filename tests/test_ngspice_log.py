"""ngspice log screening tests"""
import pytest
from gastrel import ngspice

SOURCE_STEPPED = """Warning: singular matrix:  check nodes xbias.su and xbias.n2

Note: Starting source stepping
Note: Source stepping completed
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
"""

GMIN_STEPPED = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node n.xcpl.nma1#t

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
"""

STEPPING_FAILED = """Warning: singular matrix:  check nodes xcpu.upb and vdd#branch

Warning: source stepping failed
Note: Transient op started
Error: Transient op failed, timestep too small
"""


def test_singular_matrix_then_source_stepping_completed_is_not_fatal():
    assert ngspice.fatal_lines(SOURCE_STEPPED) == []


def test_singular_matrix_then_gmin_stepping_completed_is_not_fatal():
    assert ngspice.fatal_lines(GMIN_STEPPED) == []


def test_singular_matrix_with_failed_stepping_is_fatal():
    bad = ngspice.fatal_lines(STEPPING_FAILED)
    assert any("singular matrix" in ln for ln in bad)
    assert any("timestep too small" in ln for ln in bad)


def test_singular_matrix_inside_a_transient_is_fatal():
    assert ngspice.fatal_lines("Initial Transient Solution\nWarning: singular matrix:  check node q\n")


def test_a_completed_stepping_far_below_does_not_forgive():
    text = "Warning: singular matrix:  check node q\n" + "time = 1e-9\n" * 3 + "Note: Source stepping completed\n"
    assert ngspice.fatal_lines(text)


def test_many_singular_steps_then_gmin_stepping_completed_is_not_fatal():
    steps = "".join(f"Warning: singular matrix:  check node n.x{k}#t\n\n" for k in range(8))
    text = "Warning: singular matrix:  check node q\n\nNote: Starting dynamic gmin stepping\n" + steps
    assert ngspice.fatal_lines(text + "Note: Dynamic gmin stepping completed\n") == []
    assert ngspice.fatal_lines(text + "Warning: Dynamic gmin stepping failed\n")


def test_a_transient_that_reached_its_stop_time_passes():
    ngspice.check_reached(9.995e-9, 10e-9, "deck")


def test_a_transient_stopped_short_is_refused():
    with pytest.raises(ngspice.SimulationError, match="stopped at"):
        ngspice.check_reached(9.9e-9, 10e-9, "deck")


def test_a_transient_with_no_end_time_is_refused():
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_reached(float("nan"), 10e-9, "deck")


def test_failed_source_stepping_is_no_operating_point():
    text = "Note: Starting source stepping\nWarning: source stepping failed\n"
    assert ngspice.no_operating_point(text)


def test_completed_stepping_is_an_operating_point():
    assert not ngspice.no_operating_point(SOURCE_STEPPED)
