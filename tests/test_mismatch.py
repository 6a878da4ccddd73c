"""Threshold mismatch and spacing tests"""

from pathlib import Path

import numpy as np
import pytest

from gastrel import flatten, measure, mismatch

PS = 1e-12
VDD = 0.7
CASES = Path(__file__).parent / "cases" / "wrdata"
NAMES = list(mismatch.PHASES)

LEAF = """
.subckt inv a y vdd vss
Np y a vdd vdd pmos_lvt l=20n nfin=4
Nn y a vss vss nmos_lvt l=20n nfin=1
Cw y vss {cwire*wscale}
.ends inv
.subckt pair a y vdd vss
xi1 a m vdd vss inv
xi2 m y vdd vss inv
Cm m vss 1f
.ends pair
"""


# ---- sigma ---------------------------------------------------------------------------------------------


def test_sigma_four_fins_half_of_one():
    one = mismatch.sigma("l=20n nfin=1", 0.025)
    four = mismatch.sigma("l=20n nfin=4", 0.025)
    assert one == pytest.approx(0.025, abs=1e-15)
    assert four == pytest.approx(0.0125, abs=1e-15)  # 25 mV / sqrt(4)


def test_sigma_counts_the_multiplier():
    assert mismatch.fins("l=20n nfin=2 m=2") == 4
    assert mismatch.sigma("nfin=2 m=2 l=20n", 0.03) == pytest.approx(0.015, abs=1e-15)
    assert mismatch.sigma("l=20n nfin=9", 0.03) == pytest.approx(0.01, abs=1e-15)


def test_sigma_without_fins_raises():
    with pytest.raises(ValueError, match="nfin"):
        mismatch.sigma("l=20n w=100n", 0.025)
    with pytest.raises(ValueError):
        mismatch.sigma("l=20n nfin=0", 0.025)
    with pytest.raises(ValueError):
        mismatch.sigma("l=20n nfin=four", 0.025)


# ---- the draw -------------------------------------------------------------------------------------------


def devs(nfin, count):
    return [flatten.Device(f"x.N{k}", ("d", "g", "s", "b"), "nmos_lvt", f"l=20n nfin={nfin}") for k in range(count)]


def test_same_seed_same_draw():
    d = devs(2, 50)
    a = mismatch.draw(d, 0.025, 7)
    b = mismatch.draw(d, 0.025, 7)
    assert a == b
    c = mismatch.draw(d, 0.025, 8)
    assert all(a[k] != c[k] for k in a)


def test_draw_scales_with_fins():
    # the same seed draws the same normals: a 4-fin device's offset is exactly half a 1-fin device's
    a = mismatch.draw(devs(1, 20), 0.025, 3)
    b = mismatch.draw(devs(4, 20), 0.025, 3)
    for k in a:
        assert b[k] == pytest.approx(a[k] / 2, rel=1e-12)


def test_draw_spread():
    # 20000 one-fin devices: the sample sigma lies within 3 % of 25 mV (its own spread is 0.5 %)
    x = np.array(list(mismatch.draw(devs(1, 20000), 0.025, 1).values()))
    assert x.std() == pytest.approx(0.025, rel=0.03)
    assert abs(x.mean()) < 0.001


def test_nominal_draw_is_zero_and_bad_seed_raises():
    assert set(mismatch.draw(devs(1, 5), 0.0, 4).values()) == {0.0}
    with pytest.raises(ValueError):
        mismatch.draw(devs(1, 5), 0.025, -1)
    with pytest.raises(ValueError):
        mismatch.draw(devs(1, 5), 0.025, 1.5)


# ---- the netlist ------------------------------------------------------------------------------------------


def test_netlist_gives_each_instance_its_own_offsets():
    sub = flatten.read_subckts(LEAF)
    inst = [("xa", "pair"), ("xb", "inv")]
    d = mismatch.devices(sub, inst)
    assert [x.name for x in d] == ["xa.xi1.Np", "xa.xi1.Nn", "xa.xi2.Np", "xa.xi2.Nn", "xb.Np", "xb.Nn"]
    offsets = {x.name: 0.001 * (k + 1) for k, x in enumerate(d)}
    text, names = mismatch.netlist(sub, inst, offsets)
    assert names == {"xa": "pair__xa", "xb": "inv__xb"}
    copies = flatten.read_subckts(text)
    assert set(copies) == {"inv__xa_xi1", "inv__xa_xi2", "pair__xa", "inv__xb"}
    assert copies["pair__xa"][1][:2] == ["xi1 a m vdd vss inv__xa_xi1", "xi2 m y vdd vss inv__xa_xi2"]
    assert copies["inv__xa_xi2"][1][0] == "Np y a vdd vdd pmos_lvt l=20n nfin=4 delvtrand=3.000000e-03"
    assert copies["inv__xb"][1][1] == "Nn y a vss vss nmos_lvt l=20n nfin=1 delvtrand=6.000000e-03"
    assert copies["inv__xb"][1][2] == "Cw y vss {cwire*wscale}"  # passives kept as written


def test_netlist_offsets_must_match_devices():
    sub = flatten.read_subckts(LEAF)
    d = mismatch.devices(sub, [("xb", "inv")])
    offsets = {x.name: 0.0 for x in d}
    with pytest.raises(KeyError, match="xb.Nn"):
        mismatch.netlist(sub, [("xb", "inv")], {"xb.Np": 0.0})
    with pytest.raises(KeyError, match="not in the netlist"):
        mismatch.netlist(sub, [("xb", "inv")], {**offsets, "xc.Np": 0.0})
    twice = flatten.read_subckts(LEAF.replace("nfin=1\n", "nfin=1 delvtrand=0.01\n"))
    with pytest.raises(ValueError, match="already"):
        mismatch.netlist(twice, [("xb", "inv")], offsets)


# ---- spacing at the outputs -----------------------------------------------------------------------------


def write_outputs(path, T, late_ps, n=6, t0=30 * PS, tr=20 * PS, dt=0.7 * PS):
    """A wrdata file (time, value per vector) of rclk0..rclk270: phase k rises at t0 + k*T/4 + late_ps[k] ps
    in each of n cycles, 50 % duty, linear edges of width tr centred on each edge time."""
    t = np.arange(0.0, t0 + (n + 1) * T, dt)
    cols = []
    for k in range(4):
        rises = t0 + k * T / 4 + late_ps[k] * PS + T * np.arange(n)
        pts = [(0.0, 0.0)]
        for r in rises:
            pts += [(r - tr / 2, 0.0), (r + tr / 2, VDD), (r + T / 2 - tr / 2, VDD), (r + T / 2 + tr / 2, 0.0)]
        pts.append((t[-1] + T, 0.0))
        bt, bv = zip(*pts)
        cols += [t, np.interp(t, bt, bv)]
    np.savetxt(path, np.column_stack(cols), fmt="%.9e")
    return path


def test_spacing_one_tap_moved_both_orders(tmp_path):
    T = 400 * PS
    # rclk90 6 ps late, rclk180 2 ps late: 0-90 +6, 90-180 -4, 180-270 -2, 270-0 0
    f = write_outputs(tmp_path / "a.txt", T, [0, 6, 2, 0])
    e = mismatch.spacing_errors(measure.read_wrdata(f, NAMES), T, VDD / 2, t_from=0)
    assert e["0-90"] == pytest.approx(6 * PS, abs=1e-15)
    assert e["90-180"] == pytest.approx(-4 * PS, abs=1e-15)
    assert e["180-270"] == pytest.approx(-2 * PS, abs=1e-15)
    assert e["270-0"] == pytest.approx(0, abs=1e-15)
    assert mismatch.worst(e) == ("0-90", pytest.approx(6 * PS, abs=1e-15))
    # the other order: rclk90 2 ps late, rclk180 8 ps late: 0-90 +2, 90-180 +6, 180-270 -8
    f = write_outputs(tmp_path / "b.txt", T, [0, 2, 8, 0])
    e = mismatch.spacing_errors(measure.read_wrdata(f, NAMES), T, VDD / 2, t_from=0)
    assert mismatch.worst(e) == ("180-270", pytest.approx(-8 * PS, abs=1e-15))


def test_spacing_wraps_around(tmp_path):
    T = 625 * PS
    # rclk270 7 ps early: 180-270 -7 and 270 -> the next cycle's rclk0 +7; the first wins the tie
    f = write_outputs(tmp_path / "w.txt", T, [0, 0, 0, -7])
    e = mismatch.spacing_errors(measure.read_wrdata(f, NAMES), T, VDD / 2, t_from=0)
    assert e["270-0"] == pytest.approx(7 * PS, abs=1e-15)
    assert mismatch.worst(e) == ("180-270", pytest.approx(-7 * PS, abs=1e-15))
    # rclk0 3 ps late, rclk270 4 ps early: 0-90 -3, 180-270 -4, and 270-0 +7 is the worst, through the wrap
    f = write_outputs(tmp_path / "w2.txt", T, [3, 0, 0, -4])
    e = mismatch.spacing_errors(measure.read_wrdata(f, NAMES), T, VDD / 2, t_from=0)
    assert e["0-90"] == pytest.approx(-3 * PS, abs=1e-15)
    assert mismatch.worst(e) == ("270-0", pytest.approx(7 * PS, abs=1e-15))


def test_spacing_window_and_too_few_periods(tmp_path):
    T = 400 * PS
    f = write_outputs(tmp_path / "a.txt", T, [0, 6, 2, 0], n=4)
    with pytest.raises(ValueError, match="needed"):
        mismatch.spacing_errors(measure.read_wrdata(f, NAMES), T, VDD / 2, t_from=2.5 * T,
                                periods_min=3)


def test_spacing_missing_output_fails(tmp_path):
    w = measure.read_wrdata(write_outputs(tmp_path / "a.txt", 400 * PS, [0, 6, 2, 0]), NAMES)
    del w["rclk180"]
    with pytest.raises(ValueError, match="rclk180"):
        mismatch.spacing_errors(w, 400 * PS, VDD / 2, t_from=0)


def test_spacing_missing_or_garbled_file_fails(tmp_path):
    # the bench reads each run's file once, with measure.read_wrdata, before the spacing
    with pytest.raises(measure.WrdataError):
        measure.read_wrdata(tmp_path / "none.txt", NAMES)
    bad = tmp_path / "bad.txt"
    text = write_outputs(tmp_path / "ok.txt", 400 * PS, [0, 0, 0, 0]).read_text().splitlines()
    text[40] = text[40].replace("e", "O", 1)
    bad.write_text("\n".join(text) + "\n")
    with pytest.raises(measure.WrdataError):
        measure.read_wrdata(bad, NAMES)
    with pytest.raises(measure.WrdataError):
        measure.read_wrdata(CASES / "garbled.txt", NAMES)


# ---- worst and the line's delay ---------------------------------------------------------------------------


def test_worst_picks_the_largest_in_either_order():
    assert mismatch.worst({"0-90": 3e-12, "90-180": -5e-12}) == ("90-180", -5e-12)
    assert mismatch.worst({"0-90": -5e-12, "90-180": 3e-12}) == ("0-90", -5e-12)
    with pytest.raises(ValueError):
        mismatch.worst({})


def test_at_delay_interpolates_and_extrapolates():
    a = {"0-90": -3e-12, "90-180": 1e-12}
    b = {"0-90": -6e-12, "90-180": 2e-12}
    # line 310 ps -> 314 ps: 0-90 falls 0.75 ps a ps of line delay, 90-180 rises 0.25
    mid = mismatch.at_delay(310e-12, a, 314e-12, b, 312e-12)
    assert mid["0-90"] == pytest.approx(-4.5e-12, abs=1e-18)
    assert mid["90-180"] == pytest.approx(1.5e-12, abs=1e-18)
    out = mismatch.at_delay(310e-12, a, 314e-12, b, 306e-12)
    assert out["0-90"] == pytest.approx(0.0, abs=1e-18)
    assert out["90-180"] == pytest.approx(0.0, abs=1e-18)
    with pytest.raises(ValueError):
        mismatch.at_delay(310e-12, a, 310e-12, b, 312e-12)
    with pytest.raises(ValueError):
        mismatch.at_delay(310e-12, a, 314e-12, {"0-90": 0.0}, 312e-12)

