"""Random-jitter estimate tests"""
import numpy as np
import pytest

from gastrel import flatten, jitter
from gastrel import noise_budget

PS = 1e-12
T = 625 * PS            # 1.6 GHz
GAMMA = 1e5             # 1 ps of shift for 10 aC
WIDTH = 50 * PS
S_WHITE = 1e-23         # A^2/Hz
STEP = 2.5 * PS
GRID = np.arange(0.0, T, STEP)


def window_isf(start=100 * PS):
    """GAMMA over WIDTH (20 phase steps) from start, zero elsewhere."""
    isf = np.zeros(GRID.size)
    first = int(round(start / STEP))
    isf[first:first + int(round(WIDTH / STEP))] = GAMMA
    return isf


def test_white_noise_known_rms():
    # S_u = T * gamma^2 * S * width = 625e-12 * 1e10 * 1e-23 * 50e-12 = 3.125e-33 s^2/Hz
    th, fl = jitter.cycle_psd(window_isf(), np.full(GRID.size, S_WHITE), np.zeros((GRID.size, 3)), STEP, T)
    assert th == pytest.approx(3.125e-33, rel=1e-9)
    assert np.all(fl == 0)
    f = np.array([1e4, 1e6, 1e8])
    # rms = sqrt(3.125e-33 * (1e8 - 1e4)) = 5.5899e-13 s
    assert jitter.rms(f, np.full(3, th), 1e4, 1e8) == pytest.approx(5.58989e-13, rel=1e-4)


def test_flicker_adds_coherently_over_the_window():
    # S_fl = K / f at every phase: S_u = (gamma * sqrt(K/f) * width)^2; rms = gamma * width * sqrt(K ln(f2/f1))
    k = 1e-15
    f = np.geomspace(1e4, 1e8, 41)
    _, fl = jitter.cycle_psd(window_isf(), np.zeros(GRID.size), np.tile(k / f, (GRID.size, 1)), STEP, T)
    assert fl == pytest.approx((GAMMA * WIDTH) ** 2 * k / f, rel=1e-9)
    expect = GAMMA * WIDTH * np.sqrt(k * np.log(1e4))      # 1.5174e-13 s
    assert jitter.rms(f, fl, 1e4, 1e8) == pytest.approx(expect, rel=2e-3)


def test_isf_of_opposite_signs_cancels_for_flicker_not_for_thermal():
    isf = window_isf(100 * PS) - window_isf(300 * PS)
    th, fl = jitter.cycle_psd(isf, np.full(GRID.size, S_WHITE), np.full((GRID.size, 1), S_WHITE), STEP, T)
    assert th == pytest.approx(2 * 3.125e-33, rel=1e-9)
    assert fl[0] == pytest.approx(0.0, abs=1e-40)


def test_edge_shifts_remove_drift_and_keep_kicks():
    k = np.arange(20)
    kicks = np.zeros(20)
    kicks[[3, 7, 12]] = [0.4 * PS, -0.25 * PS, 1.0 * PS]
    clean = [0, 1, 5, 10, 15, 19]
    times = 1e-9 + k * T + 0.01 * PS * k + kicks          # 0.01 ps a cycle of drift
    got = jitter.edge_shifts(times, clean, T)
    assert got == pytest.approx(kicks, abs=1e-18)
    with pytest.raises(ValueError):
        jitter.edge_shifts(times, [4], T)


def test_cycle_edges_pick_one_edge_a_cycle_and_fail_on_a_missing_one():
    edges = 0.2e-9 + np.arange(6) * T + 3 * PS
    assert jitter.cycle_edges(edges, 0.2e-9, T, 6) == pytest.approx(edges)
    with pytest.raises(ValueError):
        jitter.cycle_edges(np.delete(edges, 3), 0.2e-9, T, 6)


def test_periodic_wraps_around_the_cycle():
    # samples at 600 ps (value 2) and 25 ps (value 4): at 0 ps, a third of the way, 2 + (4 - 2) * 25/50
    v = jitter.periodic([600 * PS, 25 * PS + T], [2.0, 4.0], np.array([0.0, 612.5 * PS]), T)
    assert v == pytest.approx([3.0, 2.5])


def test_loop_transfer_high_passes_the_line_and_low_passes_vctrl():
    g, k_dl = 0.2, 1000 * PS
    low, half = np.array([1.0]), np.array([0.5 / T])
    # line noise at its own output tap: (z - 1)/(z - 1 + g): 0 at DC, 2/(2 - g) = 1.1111 at f_ref/2
    assert abs(jitter.transfer(low, T, g, k_dl, line=1.0, line_tap=1.0))[0] < 1e-6
    assert jitter.transfer(half, T, g, k_dl, line=1.0, line_tap=1.0)[0].real == pytest.approx(1.1111111, rel=1e-6)
    # a stage after the tap: only the loop's correction, -g/(z - 1 + g) -> -1 at DC
    assert jitter.transfer(low, T, g, k_dl, line=1.0)[0].real == pytest.approx(-1.0, rel=1e-6)
    # receiver (common to ref and fb): 1 at DC
    assert jitter.transfer(low, T, g, k_dl, a=1.0)[0].real == pytest.approx(1.0, rel=1e-6)
    # vctrl: K_DL / (z - 1 + g) -> K_DL / g = 5 ns/V at DC
    assert jitter.transfer(low, T, g, k_dl, w=1.0)[0].real == pytest.approx(5e-9, rel=1e-6)
    with pytest.raises(ValueError):
        jitter.transfer(low, T, 2.5, k_dl, line=1.0)


def test_rms_rejects_bad_input():
    f = np.array([1e4, 1e6, 1e8])
    with pytest.raises(ValueError):
        jitter.rms(f, np.array([1.0, np.nan, 1.0]), 1e4, 1e8)
    with pytest.raises(ValueError):
        jitter.rms(f, np.ones(3), 1e3, 1e8)
    with pytest.raises(ValueError):
        jitter.rms(np.array([]), np.array([]), 1e4, 1e8)
    with pytest.raises(ValueError):
        jitter.cycle_psd(window_isf(), np.full(GRID.size - 1, S_WHITE), np.zeros((GRID.size, 1)), STEP, T)


def budget_inputs(devices):
    f = np.geomspace(1e4, 1e10, 31)
    return noise_budget.Inputs(
        period=T, phase_step=STEP, freq=f, devices=devices, g=0.2, k_dl=1000 * PS, k_s0=50 * PS,
        k_rx=100 * PS, tap_k={m: m * 250 * PS for m in range(1, 5)}, c_loop=550e-15, t_on=20 * PS,
        cp_freq=f, cp_psd=np.zeros(f.size), bias_freq=f, bias_psd=np.zeros(f.size))


def device(block, s, weight=1.0):
    return {"name": block, "block": block, "weight": weight, "isf": window_isf(),
            "s_th": np.full(GRID.size, s), "s_fl": np.zeros((GRID.size, 31))}


def test_budget_regenerator_alone_counts_its_twin():
    # regenerator noise reaches every output unchanged: rj = sqrt(2 * 3.125e-33 * (1e8 - 1e4)) = 7.9053e-13 s
    devs = [device("regen", S_WHITE, weight=2.0), device("rx", 0.0), device("stage", 0.0)]
    out = noise_budget.budget(budget_inputs(devs), 1e4, 1e8)
    assert out["rj"] == pytest.approx(7.9053e-13, rel=1e-3)
    assert out["share"]["regen"] == pytest.approx(out["rj"], rel=1e-9)
    assert out["share"]["line"] == 0 and out["share"]["rx"] == 0 and out["share"]["bias_cp"] == 0


def test_budget_picks_the_worst_tap():
    # stage noise: the output after more stages and less correction is worse at high frequency; each
    # tap's figure is listed and the reported one is their largest
    devs = [device("regen", 0.0), device("rx", 0.0), device("stage", S_WHITE)]
    out = noise_budget.budget(budget_inputs(devs), 1e4, 1e8)
    assert out["rj"] == pytest.approx(max(out["all_taps"].values()))
    assert out["all_taps"][4] > out["all_taps"][1]


def test_budget_parts_split_bias_from_pump():
    # bias noise alone, white 1e-14 V^2/Hz on vctrl at the top tap: bias part = bias_cp share, pump part 0;
    # above the loop's bandwidth the common path alone gives (K_rx + K_S0 + K_DL) * 1e-7 V/rtHz, so the
    # figure lies between the common path's (150 ps/V * 1e-7 * 1e4 = 0.15 ps) and the whole line's (1.15 ps)
    devs = [device("regen", 0.0), device("rx", 0.0), device("stage", 0.0)]
    x = budget_inputs(devs)
    x.bias_psd = np.full(x.bias_freq.size, 1e-14)
    out = noise_budget.budget(x, 1e4, 1e8)
    assert out["parts"]["bias"] == pytest.approx(out["share"]["bias_cp"], rel=1e-9)
    assert out["parts"]["cp"] == 0
    assert 0.15 * PS < out["parts"]["bias"] < 1.15 * PS
    # pump noise alone: the other way round
    x.bias_psd = np.zeros(x.bias_freq.size)
    x.cp_psd = np.full(x.cp_freq.size, 1e-22)
    out = noise_budget.budget(x, 1e4, 1e8)
    assert out["parts"]["bias"] == 0
    assert out["parts"]["cp"] == pytest.approx(out["share"]["bias_cp"], rel=1e-9) and out["parts"]["cp"] > 0


def test_budget_fails_on_missing_input():
    with pytest.raises(ValueError):
        noise_budget.budget(budget_inputs([]), 1e4, 1e8)
    with pytest.raises(ValueError):
        noise_budget.budget(budget_inputs([device("regen", S_WHITE)]), 1e4, 1e8)


NETLIST = """
.subckt inv a y vdd vss
Mp y a vdd vdd pmos_lvt l=20n nfin=2
Mn y a vss vss nmos_lvt l=20n nfin=1 w=1u
.ends inv
.subckt buf in out vdd vss
xa in mid vdd vss inv
xb mid out vdd vss inv
Cm mid vss 1f
.ends buf
"""


def test_flatten_names_nets_as_ngspice_does():
    subckts = flatten.read_subckts(NETLIST)
    devs = flatten.devices(subckts, "xbuf", "buf", ["din", "dout", "vdd", "vss"])
    assert [d.name for d in devs] == ["xbuf.xa.Mp", "xbuf.xa.Mn", "xbuf.xb.Mp", "xbuf.xb.Mn"]
    assert devs[1].nodes == ("xbuf.mid", "din", "vss", "vss")
    assert devs[2].nodes == ("dout", "xbuf.mid", "vdd", "vdd")
    assert devs[1].params == "l=20n nfin=1"
    assert flatten.nets_of(devs, {"vdd", "vss"}) == ["xbuf.mid", "dout"]
    with pytest.raises(ValueError):
        flatten.devices(subckts, "xbuf", "buf", ["din", "dout", "vdd"])
    with pytest.raises(ValueError):
        flatten.read_subckts(".subckt x a\nR1 a 0 1\n")
