"""Sizing tables: derivations, sweep reading and table files."""
import math

import numpy as np
import pytest

from gastrel import sizing

VT_25C = 1.380649e-23 * 298.15 / 1.602176634e-19


# gm/ID
def test_log_slope_of_exponential_is_one_over_n_vt():
    n = 1.3
    v = np.linspace(0.0, 0.3, 13)
    i = 1e-9 * np.exp(v / (n * VT_25C))
    slope = sizing.log_slope(v, i)
    assert slope == pytest.approx(1 / (n * VT_25C), rel=1e-9)
    assert slope[0] == pytest.approx(29.94, abs=0.01)


def test_log_slope_of_square_law_is_two_over_overdrive():
    v = np.linspace(0.4, 0.7, 301)
    vt = 0.25
    slope = sizing.log_slope(v, 50e-6 * (v - vt) ** 2)
    inner = slice(1, -1)
    assert slope[inner] == pytest.approx(2 / (v[inner] - vt), rel=1e-3)
    # half the overdrive, twice the gm/ID
    assert slope[50] / slope[200] == pytest.approx((v[200] - vt) / (v[50] - vt), rel=1e-3)


def test_log_slope_takes_pmos_currents_by_magnitude():
    v = np.linspace(0.0, 0.2, 5)
    assert sizing.log_slope(v, -np.exp(v / 0.04)) == pytest.approx(25.0, rel=1e-9)


@pytest.mark.parametrize("v, i", [
    ([0.0, 0.1], [1e-9, 2e-9]),                       # too short
    ([0.0, 0.1, 0.2], [1e-9, 0.0, 2e-9]),             # zero current
    ([0.0, 0.1, 0.2], [1e-9, float("nan"), 2e-9]),    # garbled
    ([0.0, 0.2, 0.1], [1e-9, 2e-9, 3e-9]),            # sweep not rising
])
def test_log_slope_rejects_bad_sweeps(v, i):
    with pytest.raises(sizing.TableError):
        sizing.log_slope(v, i)


# fT
def test_transit_frequency_known_value():
    assert sizing.transit_frequency(100e-6, 50e-18) == pytest.approx(318.31e9, rel=1e-4)
    assert sizing.transit_frequency(100e-6, 100e-18) == pytest.approx(159.15e9, rel=1e-4)
    with pytest.raises(sizing.TableError):
        sizing.transit_frequency(100e-6, 0.0)


def test_y_parameters_give_gm_and_cgg():
    f, gm, cgg = 1e9, 80e-6, 40e-18
    i_gate = 1e-12 + 1j * 2 * math.pi * f * cgg
    i_drain = gm - 1j * 2 * math.pi * f * 10e-18
    got_gm, got_cgg = sizing.y_parameters(f, i_gate, i_drain)
    assert got_gm == pytest.approx(gm, rel=1e-12)
    assert got_cgg == pytest.approx(cgg, rel=1e-12)
    with pytest.raises(sizing.TableError):
        sizing.y_parameters(0.0, i_gate, i_drain)


# delays
def ramp(t, t0, slope_time, vdd, rising):
    x = np.clip((t - t0) / slope_time, 0.0, 1.0)
    return vdd * (x if rising else 1 - x)


def test_propagation_of_a_buffer_and_of_an_inverter():
    vdd = 0.7
    t = np.linspace(0, 2e-9, 20001)
    v_in = np.minimum(ramp(t, 0.1e-9, 20e-12, vdd, True), ramp(t, 1.0e-9, 20e-12, vdd, False))
    # buffer: output rise 30 ps late, fall 50 ps late (both measured mid-edge to mid-edge)
    v_buf = np.minimum(ramp(t, 0.13e-9, 20e-12, vdd, True), ramp(t, 1.05e-9, 20e-12, vdd, False))
    rise, fall = sizing.propagation(t, v_in, v_buf, vdd, inverting=False, count=1)
    assert rise == pytest.approx(30e-12, abs=0.05e-12)
    assert fall == pytest.approx(50e-12, abs=0.05e-12)
    # inverter: output falls 40 ps after the input rises, rises 20 ps after it falls
    v_inv = np.maximum(ramp(t, 0.14e-9, 20e-12, vdd, False), ramp(t, 1.02e-9, 20e-12, vdd, True))
    rise, fall = sizing.propagation(t, v_in, v_inv, vdd, inverting=True, count=1)
    assert rise == pytest.approx(20e-12, abs=0.05e-12)
    assert fall == pytest.approx(40e-12, abs=0.05e-12)


def test_propagation_fails_on_a_missing_edge():
    vdd = 0.7
    t = np.linspace(0, 2e-9, 2001)
    v_in = np.minimum(ramp(t, 0.1e-9, 20e-12, vdd, True), ramp(t, 1.0e-9, 20e-12, vdd, False))
    stuck_high = ramp(t, 0.15e-9, 20e-12, vdd, True)       # never falls again
    with pytest.raises(sizing.TableError):
        sizing.propagation(t, v_in, stuck_high, vdd, inverting=False, count=1)
    with pytest.raises(sizing.TableError):
        sizing.propagation(t, v_in, np.zeros_like(t), vdd, inverting=False)


def test_transition_is_20_to_80_percent():
    vdd = 0.7
    t = np.linspace(0, 1e-9, 10001)
    v = np.minimum(ramp(t, 0.1e-9, 100e-12, vdd, True), ramp(t, 0.5e-9, 50e-12, vdd, False))
    assert sizing.transition(t, v, vdd, "rise", count=1) == pytest.approx(60e-12, abs=0.05e-12)
    assert sizing.transition(t, v, vdd, "fall", count=1) == pytest.approx(30e-12, abs=0.05e-12)
    # an edge that stops at 70 % is not a transition
    with pytest.raises(sizing.TableError):
        sizing.transition(t, np.minimum(v, 0.7 * vdd), vdd, "rise", count=1)


# sweep outputs
def write_sweep(path, grid, columns):
    rows = [" ".join(f"{x:.8e}" for x in [g, *c]) for g, c in zip(grid, zip(*columns))]
    path.write_text("\n".join(rows) + "\n")


def test_read_sweep_reads_columns(tmp_path):
    grid = np.linspace(0, 0.7, 5)
    write_sweep(tmp_path / "s.txt", grid, [grid * 2, grid * 3])
    data = sizing.read_sweep(tmp_path / "s.txt", ["a", "b"], grid)
    assert data["b"] == pytest.approx(grid * 3)
    assert data["sweep"] == pytest.approx(grid)


def test_read_sweep_fails_on_missing_garbled_or_short_output(tmp_path):
    grid = np.linspace(0, 0.7, 5)
    with pytest.raises(sizing.TableError):
        sizing.read_sweep(tmp_path / "none.txt", ["a"], grid)
    write_sweep(tmp_path / "short.txt", grid[:3], [grid[:3]])
    with pytest.raises(sizing.TableError):
        sizing.read_sweep(tmp_path / "short.txt", ["a"], grid)
    write_sweep(tmp_path / "other.txt", grid * 0.95, [grid])
    with pytest.raises(sizing.TableError):
        sizing.read_sweep(tmp_path / "other.txt", ["a"], grid)
    (tmp_path / "bad.txt").write_text("0 1\n0.175 nan\n")
    with pytest.raises(sizing.TableError):
        sizing.read_sweep(tmp_path / "bad.txt", ["a"], [0, 0.175])
    (tmp_path / "cut.txt").write_text("0 1 2\n0.175 3\n")
    with pytest.raises(sizing.TableError):
        sizing.read_sweep(tmp_path / "cut.txt", ["a", "b"], [0, 0.175])


# table files
def test_table_round_trip_and_rejects(tmp_path):
    path = tmp_path / "t.csv"
    sizing.write_table(path, "generated by a test,\n at tt", ["corner", "vgs", "gm_id"],
                       [["tt", 0.35, 12.3456], ["ss", 0.665, 1e-4]])
    first = path.read_text().splitlines()[0]
    assert first == "# generated by a test, at tt"
    comment, rows = sizing.read_table(path)
    assert rows[0] == {"corner": "tt", "vgs": 0.35, "gm_id": 12.35}
    assert rows[1]["gm_id"] == pytest.approx(1e-4)
    with pytest.raises(sizing.TableError):
        sizing.write_table(path, "x", ["a", "b"], [[1.0]])
    with pytest.raises(sizing.TableError):
        sizing.write_table(path, "x", ["a"], [[float("nan")]])
    (tmp_path / "cut.csv").write_text("# x\na,b\n1,2\n3\n")
    with pytest.raises(sizing.TableError):
        sizing.read_table(tmp_path / "cut.csv")
    with pytest.raises(sizing.TableError):
        sizing.read_table(tmp_path / "missing.csv")


# decks
def test_osdi_cells_renames_devices_and_drops_width():
    text = "* t\n.subckt a d g s b\nM1 d g s b nmos_lvt l=20n\n+ w=81n nfin=3 ; c\nR1 d s 1k\n.ends a\n"
    out = sizing.osdi_cells(text)
    lines = [ln.split() for ln in out.splitlines()]
    assert ["NM1", "d", "g", "s", "b", "nmos_lvt", "l=20n", "nfin=3"] in lines
    assert "w=" not in out and ["R1", "d", "s", "1k"] in lines


def test_corners_come_from_the_limits_file():
    table = sizing.corners()
    assert table["tt"][:3] == ("tt", 0.70, 25.0)
    assert table["ss"][:3] == ("ss", 0.665, 125.0)
    assert table["ff"][:3] == ("ff", 0.735, -40.0)
    hdr = sizing.header(*table["ss"])
    assert "7nm_SS.pm" in hdr and ".temp 125" in hdr and ".param vdd=0.665" in hdr
