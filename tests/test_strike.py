"""Strike scan tests"""
from pathlib import Path

import numpy as np
import pytest

from gastrel import flatten
from gastrel import strike as s
from test_measure import clock  # the trapezoid clock of the measurement tests

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "wrdata"
PS = 1e-12
FC = 1e-15
VDD = 0.7
T = 312.5 * PS

# a split-output inverter and a plain inverter, by hand: outp has PMOS diffusions only (Mp drain, Mpx
# source), outn NMOS only, xp both, y both
CELLS = """
.subckt soi a outp outn vdd vss
Mp   outp a    vdd vdd pmos_rvt  l=20n nfin=5
Mpx  xp   outn outp vdd pmos_slvt l=20n nfin=4
Mnh  xp   a    vss vss nmos_slvt l=20n nfin=3
Mn   outn a    vss vss nmos_slvt l=20n nfin=2
.ends
.subckt top in y vdd vss
xa in p n vdd vss soi
Mpy y p vdd vdd pmos_lvt l=20n nfin=2
Mny y n vss vss nmos_lvt l=20n nfin=1
.ends
"""


def hand_nodes():
    devs = flatten.devices(flatten.read_subckts(CELLS), "xt", "top", ["in", "y", "vdd", "0"])
    return s.struck_nodes(devs, exclude={"vdd", "0"})


# ----------------------------------------------------------------------------------------------
# nodes and polarities


def test_nodes_and_polarities_by_hand():
    nodes = {n.net: n for n in hand_nodes()}
    assert set(nodes) == {"xt.p", "xt.xa.xp", "xt.n", "y"}
    assert nodes["xt.p"] == s.Node("xt.p", 9, 0)          # Mp 5 + Mpx 4
    assert nodes["xt.p"].polarities == (s.UP,)
    assert nodes["xt.n"].polarities == (s.DOWN,)
    assert nodes["xt.xa.xp"] == s.Node("xt.xa.xp", 4, 3)
    assert nodes["y"].polarities == (s.UP, s.DOWN)
    assert len(s.cases(hand_nodes())) == 6


def test_regenerator_nodes():
    sub = flatten.read_files(*(ROOT / "blocks" / f"{b}.sp" for b in
                               ("regen", "sonand2", "soinv", "rcomb", "cgbuf")))
    devs = flatten.devices(sub, "xreg", "regen", ["ck", "cg", "rclk", "vdd", "0"])
    nodes = {n.net: n for n in s.struck_nodes(devs, exclude={"vdd", "0"})}
    assert len(nodes) == 25 and "ck" not in nodes and "cg" not in nodes
    assert nodes["xreg.p1"].polarities == (s.UP,)
    assert nodes["xreg.n1"].polarities == (s.DOWN,)
    assert nodes["xreg.op"].polarities == (s.UP,)
    assert nodes["xreg.xrc.m"].polarities == (s.DOWN,)
    assert nodes["xreg.xrc.n5"] == s.Node("xreg.xrc.n5", 20, 14)
    assert nodes["rclk"] == s.Node("rclk", 44, 38)
    assert len(s.cases(nodes.values())) == 37


def test_unknown_model_fails():
    devs = [flatten.Device("x.M1", ("a", "g", "b", "0"), "res_poly", "nfin=1")]
    with pytest.raises(s.StrikeError, match="neither"):
        s.struck_nodes(devs)


# ----------------------------------------------------------------------------------------------
# pulses and sources


def test_pulse_charge_and_peak():
    t, i = s.pulse(5 * FC, 20 * PS, 5 * PS)
    charge = np.sum(0.5 * (i[1:] + i[:-1]) * np.diff(t))
    assert charge == pytest.approx(5 * FC, rel=1e-9)
    tp, ip = s.peak_current(5 * FC, 20 * PS, 5 * PS)
    assert tp == pytest.approx(9.242 * PS, rel=1e-3)     # 20*5/15 ln 4 ps
    assert ip == pytest.approx(157.5e-6, rel=1e-3)       # 5 fC / 15 ps * (4^-1/3 - 4^-4/3)
    assert i.max() == pytest.approx(ip, rel=0.02)
    assert (i >= 0).all() and i[0] == 0 and i[-1] == 0


def test_source_up_and_down_read_back():
    up = s.source_line("is1", "xt.p", s.UP, [1e-9, 2e-9], 5 * FC, 20 * PS, 5 * PS)
    dn = s.source_line("is2", "xt.n", s.DOWN, [1.5e-9], 5 * FC, 20 * PS, 5 * PS)
    assert up.split()[1:3] == ["vdd", "xt.p"] and dn.split()[1:3] == ["xt.n", "0"]
    r = s.read_source(up)
    assert r.net == "xt.p" and r.polarity == s.UP
    assert r.starts == pytest.approx((1e-9, 2e-9)) and r.charges == pytest.approx((5 * FC, 5 * FC), rel=1e-6)
    found = s.check_sources(up + "\n" + dn, hand_nodes(), 5 * FC)
    assert [f.polarity for f in found] == [s.UP, s.DOWN]


def test_swapped_polarity_is_caught():
    nodes = hand_nodes()
    # up into an NMOS-only node
    bad = s.source_line("is1", "xt.n", s.UP, [1e-9], 5 * FC, 20 * PS, 5 * PS)
    with pytest.raises(s.StrikeError, match="allow only down"):
        s.check_sources(bad, nodes, 5 * FC)
    # the right terminals with the current's sign flipped: out of the net, down
    good = s.source_line("is2", "xt.p", s.UP, [1e-9], 5 * FC, 20 * PS, 5 * PS)
    head, body = good.split("pwl(")
    pts = body.rstrip(")").split()
    flipped = head + "pwl(" + " ".join(x if k % 2 == 0 else f"{-float(x):g}" for k, x in enumerate(pts)) + ")"
    assert s.read_source(flipped).polarity == s.DOWN
    with pytest.raises(s.StrikeError, match="allow only up"):
        s.check_sources(flipped, nodes, 5 * FC)
    # from vss into a PMOS-only node is up, and allowed
    assert s.read_source(good.replace("is2 vdd", "is2 0")).polarity == s.UP


def test_wrong_charge_and_garbled_source_fail():
    nodes = hand_nodes()
    double = s.source_line("is1", "xt.p", s.UP, [1e-9], 10 * FC, 20 * PS, 5 * PS)
    with pytest.raises(s.StrikeError, match="charges"):
        s.check_sources(double, nodes, 5 * FC)
    with pytest.raises(s.StrikeError, match="not numbers"):
        s.read_source("is1 vdd xt.p pwl(0 0 1e-9 1O0e-6 2e-9 0)")
    with pytest.raises(s.StrikeError, match="not a struck node"):
        s.check_sources(s.source_line("is1", "xt.q", s.UP, [1e-9], 5 * FC, 20 * PS, 5 * PS), nodes, 5 * FC)
    with pytest.raises(s.StrikeError, match="no strike source"):
        s.check_sources("vdd vdd 0 0.7", nodes, 5 * FC)


def test_junctions():
    text = s.junction_lines(hand_nodes())
    assert "dp1 xt.xa.xp vdd djunc area=4" in text and "dn1 0 xt.xa.xp djunc area=3" in text
    assert "dn0" not in text                     # xt.p has no NMOS diffusion
    assert s.IS_FIN == pytest.approx(1e-4 * 27e-9 * 34e-9)


# ----------------------------------------------------------------------------------------------
# schedule


def test_schedule_steps_phase_and_spacing():
    sch = s.schedule([("a", s.UP), ("b", s.DOWN)], 1e-9, T, 17)
    assert len(sch) == 16
    assert [x.phase for x in sch[:10]] == [0, 1, 2, 3, 4, 5, 6, 7, 0, 1]
    assert sch[8].net == "b" and sch[7].net == "a"
    gaps = np.diff([x.t for x in sch])
    assert gaps == pytest.approx(np.full(15, 2 * T + T / 8))
    assert (sch[3].t - 1e-9) % T == pytest.approx(3 * T / 8)
    # five eighths: every phase once in each case, in another order
    sch = s.schedule([("a", s.UP), ("b", s.DOWN)], 1e-9, T, 5)
    assert [x.phase for x in sch[:8]] == [0, 5, 2, 7, 4, 1, 6, 3]
    assert sorted(x.phase for x in sch[8:]) == list(range(8))
    for x in sch:
        assert (x.t - 1e-9 + 1e-18) % T == pytest.approx(x.phase * T / 8, abs=1e-15)
    with pytest.raises(ValueError, match="every phase"):
        s.schedule([("a", s.UP)], 1e-9, T, 4)


# ----------------------------------------------------------------------------------------------
# verdict


def wave(rises, falls, t_end):
    return clock(rises, falls, t_end, dt=1 * PS)


def ref_and_strikes(n=24):
    rises = 100 * PS + T * np.arange(n)
    falls = rises + T / 2
    t, v = wave(rises, falls, rises[-1] + T)
    ref = s.reference_cycle(t, v, VDD / 2, T, 0)
    strikes = s.schedule([("a", s.UP)], rises[2] - 10 * PS, T, 17)
    return rises, falls, ref, strikes


def test_reference_cycle_and_unsettled_reference():
    rises, falls, ref, _ = ref_and_strikes()
    assert (ref.rise - 100 * PS) % T == pytest.approx(0, abs=0.01 * PS)
    assert ref.fall - ref.rise == pytest.approx(T / 2, abs=0.01 * PS)
    f2 = falls.copy()
    f2[5] += 2 * PS
    t, v = wave(rises, f2, rises[-1] + T)
    with pytest.raises(ValueError, match="not settled"):
        s.reference_cycle(t, v, VDD / 2, T, 0)


@pytest.mark.parametrize("first, second", [(5 * PS, 9 * PS), (9 * PS, 5 * PS)])
def test_worst_shift_both_orders(first, second):
    rises, falls, ref, strikes = ref_and_strikes()
    f = falls.copy()
    f[2] += first                    # in the first strike's span
    f[5] += second                   # in the second's (2T + T/8 later)
    t, v = wave(rises, f, rises[-1] + T)
    ver = s.judge(t, v, VDD / 2, ref, strikes[:4], strikes[3].t + 2 * T)
    assert [x.bad for x in ver] == [0, 0, 0, 0]
    assert ver[0].shift == pytest.approx(first, abs=0.05 * PS)
    assert ver[1].shift == pytest.approx(second, abs=0.05 * PS)
    w = s.worst(ver)
    assert w.shift == pytest.approx(9 * PS, abs=0.05 * PS)
    assert w.strike.index == (1 if second > first else 0)


def test_extra_missing_and_runt_pulses():
    rises, falls, ref, strikes = ref_and_strikes()
    # extra: a 40 ps dip in the high time of the first span's pulse
    r = list(rises)
    f = list(falls)
    r.insert(3, falls[2] - 60 * PS + 40 * PS)     # rise again
    f.insert(2, falls[2] - 60 * PS)               # early fall
    # missing: the pulse of rise 5 (second span) gone
    del r[6], f[6]
    t, v = wave(np.array(r), np.array(f), rises[-1] + T)
    ver = s.judge(t, v, VDD / 2, ref, strikes[:3], strikes[2].t + 2 * T)
    assert ver[0].extra == 1 and ver[0].missing == 0 and ver[0].runts >= 1
    assert ver[1].missing == 1 and ver[1].extra == 0
    assert ver[2].bad == 0
    assert ver[0].min_low == pytest.approx(40 * PS, abs=0.1 * PS)


def test_short_high_time_is_a_runt():
    rises, falls, ref, strikes = ref_and_strikes()
    f = falls.copy()
    f[2] = rises[2] + 0.35 * T                    # 35 % of T
    t, v = wave(rises, f, rises[-1] + T)
    ver = s.judge(t, v, VDD / 2, ref, strikes[:2], strikes[1].t + 2 * T)
    assert ver[0].runts == 1 and ver[0].extra == ver[0].missing == 0
    assert ver[0].min_high == pytest.approx(0.35 * T, abs=0.05 * PS)
    assert ver[1].bad == 0


def test_pre_strike_agreement_and_fold():
    rises, falls, ref, strikes = ref_and_strikes()
    t, v = wave(rises, falls, rises[-1] + T)
    assert s.pre_strike_shift(t, v, VDD / 2, ref, 0, strikes[0].t) < 0.05 * PS
    r = rises + 3 * PS
    t2, v2 = wave(r, falls, rises[-1] + T)
    assert s.pre_strike_shift(t2, v2, VDD / 2, ref, 0, strikes[0].t) == pytest.approx(3 * PS, abs=0.05 * PS)
    # the reference folded into its third cycle: a time 10 periods on reads as the same point
    x = s.fold([rises[12] + 5 * PS], t, v, T, rises[2] - 20 * PS)
    assert x[0] == pytest.approx(np.interp(rises[2] + 5 * PS, t, v))


def test_missing_or_garbled_run_fails(tmp_path):
    with pytest.raises(ValueError, match="no such wrdata file"):
        s.read_run(tmp_path / "none.dat", ["x", "y"], 1e-12)
    with pytest.raises(ValueError, match="not a number"):
        s.read_run(CASES / "garbled.txt", ["x", "y"], 1e-12)
    with pytest.raises(s.StrikeError, match="stops at"):
        s.read_run(CASES / "ngspice.txt", ["a", "b", "i_v1"], 1e-9)
