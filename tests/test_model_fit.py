"""Known-answer tests of the model's fitting code."""
import numpy as np
import pytest

from gastrel import benchdeck
from gastrel import model as gm


# delay curve fitted back
def test_delay_curve_fitted_back():
    vc = gm.line_points(0.7)
    coef = (1.2e-9, -0.3e-9, 250e-12)          # s/V^2, s/V, s
    delay = np.polyval(coef, vc)
    fit = gm.fit_poly(vc, delay, gm.LINE_DEGREE)
    assert np.allclose(fit, coef, rtol=1e-9, atol=1e-18)
    k_dl = np.polyval(np.polyder(fit), 0.35)
    assert k_dl == pytest.approx(2 * 1.2e-9 * 0.35 - 0.3e-9, rel=1e-9)


def test_delay_fit_needs_enough_points():
    with pytest.raises(gm.FitError):
        gm.fit_poly([0.2, 0.5], [200e-12, 300e-12], 2)


def test_line_points_span_the_window():
    vc = gm.line_points(0.665)
    assert vc[0] == pytest.approx(0.19, abs=1e-12)
    assert vc[-1] == pytest.approx(0.475, abs=1e-12)


# pump current from a known charge
def test_pump_current_and_offset_from_charge():
    i_cp, t0 = 96e-6, 0.5e-12
    toff = np.array(gm.PUMP_TOFF)
    q = -i_cp * (toff - t0)
    i_fit, t_fit = gm.pump_fit(toff, q)
    assert i_fit == pytest.approx(i_cp, rel=1e-9)
    assert t_fit == pytest.approx(t0, abs=1e-18)


def test_pump_offset_sign_both_ways():
    toff = np.array([-10e-12, 0.0, 10e-12])
    _, early = gm.pump_fit(toff, -96e-6 * (toff + 2e-12))
    _, late = gm.pump_fit(toff, -96e-6 * (toff - 2e-12))
    assert early == pytest.approx(-2e-12, abs=1e-18)
    assert late == pytest.approx(2e-12, abs=1e-18)


def test_pump_reversed_sense_fails():
    toff = np.array([-10e-12, 0.0, 10e-12])
    with pytest.raises(gm.FitError):
        gm.pump_fit(toff, 96e-6 * toff)


def test_pump_nan_charge_fails():
    with pytest.raises(gm.FitError):
        gm.pump_fit([-10e-12, 10e-12], [1e-15, float("nan")])


# pump's static sweeps: v(vcs) then iup idn ipre ileak, scale first
def _write_dc(path, rows):
    path.write_text("".join(" ".join(f"{x:.6e}" for x in r) + "\n" for r in rows))


def test_pump_dc_joins_both_sweeps(tmp_path):
    _write_dc(tmp_path / "pump_dc_hi.txt", [(0.0, 0.35, 1, 2, 3, 4), (0.01, 0.36, 5, 6, 7, 8)])
    _write_dc(tmp_path / "pump_dc_lo.txt", [(0.0, 0.35, 1, 2, 3, 4), (0.01, 0.34, 9, 10, 11, 12),
                                            (0.02, 0.33, 13, 14, 15, 16)])
    d = gm.pump_dc(tmp_path)
    assert np.allclose(d["time"], [0.33, 0.34, 0.35, 0.36])
    assert np.allclose(d["iup"], [13, 9, 1, 5])
    assert np.allclose(d["ileak"], [16, 12, 4, 8])


def test_pump_dc_out_of_order_fails(tmp_path):
    _write_dc(tmp_path / "pump_dc_hi.txt", [(0.0, 0.35, 1, 2, 3, 4), (0.01, 0.34, 5, 6, 7, 8)])
    _write_dc(tmp_path / "pump_dc_lo.txt", [(0.0, 0.35, 1, 2, 3, 4), (0.01, 0.34, 9, 10, 11, 12)])
    with pytest.raises(gm.FitError):
        gm.pump_dc(tmp_path)


def test_pump_dc_missing_sweep_fails(tmp_path):
    _write_dc(tmp_path / "pump_dc_hi.txt", [(0.0, 0.35, 1, 2, 3, 4), (0.01, 0.36, 5, 6, 7, 8)])
    with pytest.raises(Exception):
        gm.pump_dc(tmp_path)


# deck output
LOG = """
Circuit: * gastrel model
line_point 0 0.20000 2.1e-10 1.5e-10 1.48e-10
line_point 0 0.35000 2.5e-10 1.5e-10 1.47e-10
other text 1 2 3
"""


def test_parse_points_reads_rows():
    rows = gm.parse_points(LOG, "line_point", 5, 2)
    assert rows.shape == (2, 5)
    assert rows[1, 2] == pytest.approx(2.5e-10)


def test_parse_points_missing_row_fails():
    with pytest.raises(gm.FitError):
        gm.parse_points(LOG, "line_point", 5, 3)


def test_parse_points_empty_log_fails():
    with pytest.raises(gm.FitError):
        gm.parse_points("", "rx_point", 2, 11)


@pytest.mark.parametrize("bad", [
    "line_point 0 0.2 2.1e-10 1.5e-10",             # a value missing
    "line_point 0 0.2 $&dl0_0 1.5e-10 1.48e-10",     # a failed measure left its name
    "line_point 0 0.2 nan 1.5e-10 1.48e-10",         # not a number
])
def test_parse_points_garbled_fails(bad):
    with pytest.raises(gm.FitError):
        gm.parse_points(bad, "line_point", 5, 1)


# receiver and outputs
def test_rx_shift_from_duty():
    period = 312.5e-12
    shift = gm.rx_shift([0.60, 0.65, 0.55], period, 0.40)
    assert shift == pytest.approx([0.0, 0.05 * period, -0.05 * period], abs=1e-18)


def _fits(shift_a_stage=-1e-12, regen=0.0):
    vc = gm.line_points(0.7)
    delay = np.array([(230e-12 + 110e-12 * b) * (1 + 1.3 * (vc - 0.35)) for b in range(8)])
    shift = np.full((8, vc.size), shift_a_stage)
    rg = np.full((8, vc.size), regen)
    pv = np.linspace(0.05, 0.65, 61)
    codes = np.array([-63.0, 0.0, 63.0])
    # the receiver fit at 3.2 GHz (band 0) and 1.6 GHz (band 4), both at 0.35 V: at 3.2 GHz the trim is the
    # same at every input duty, at 1.6 GHz it shrinks by 10 ps a 10 % of input duty
    at_32 = [[-45e-12, 0.0, 45e-12]] * 3
    at_16 = [[-a, 0.0, a] for a in (100e-12, 90e-12, 80e-12)]
    rx = np.array([at_32, at_16])
    return gm.Fits(corner="tt", vdd=0.7, vc_points=vc, delay=delay, pw_shift=shift,
                   delay_coef=np.array([gm.fit_poly(vc, d, gm.LINE_DEGREE) for d in delay]),
                   shift_coef=np.array([gm.fit_poly(vc, s, 1) for s in shift]),
                   pump_v=pv, i_up=np.full(pv.size, 96e-6), i_dn=np.full(pv.size, 96e-6),
                   i_pre=np.full(pv.size, 8e-6), i_leak=np.zeros(pv.size), i_cp=96e-6, pump_offset=0.0,
                   t_reset=20e-12, c_loop=500e-15, rx_codes=codes, rx_bands=(0, 4), rx_vc=np.array([0.35, 0.35]),
                   rx_shift=rx, dd_threshold=(0.5, 0.5), regen_shift=rg,
                   regen_coef=np.array([gm.fit_poly(vc, r, 1) for r in rg]),
                   leak_v=pv, i_leak_free=np.full(pv.size, -100e-12))


def test_output_duty_follows_stage_shift():
    f = _fits(-1e-12)
    duty = f.output_duty(0, 0, 0.35, 3.2e9, 0.40)
    # the receiver's fit is read at d0 (it holds S0's shift): d1 carries one more stage's shift (S1), d4 four
    assert duty[0] == pytest.approx(0.60 - 1e-12 * 3.2e9, abs=1e-12)
    assert duty[3] == pytest.approx(0.60 - 4e-12 * 3.2e9, abs=1e-12)


def test_output_duty_carries_the_regenerator():
    narrow = _fits(0.0, regen=-3e-12).output_duty(0, 0, 0.35, 3.2e9, 0.40)
    wide = _fits(0.0, regen=2e-12).output_duty(0, 0, 0.35, 3.2e9, 0.40)
    assert narrow[2] == pytest.approx(0.60 - 3e-12 * 3.2e9, abs=1e-12)
    assert wide[2] == pytest.approx(0.60 + 2e-12 * 3.2e9, abs=1e-12)


def test_rx_trim_scales_with_line_delay():
    f = _fits(0.0)
    assert f.rx_high_shift(63, 0, 0.35, 3.2e9, 0.40) == pytest.approx(45e-12, rel=1e-9)
    assert f.rx_high_shift(-63, 0, 0.35, 3.2e9, 0.40) == pytest.approx(-45e-12, rel=1e-9)
    # another band or vctrl: scaled by the line's delay against that at the fit's band and vctrl
    assert f.rx_high_shift(63, 4, 0.35, 3.2e9, 0.40) == pytest.approx(45e-12 * (230 + 440) / 230, rel=1e-9)
    assert f.rx_high_shift(63, 0, 0.45, 3.2e9, 0.40) == pytest.approx(45e-12 * 1.13, rel=1e-9)
    # the 1.6 GHz fit is made at band 4: scaled from there
    assert f.rx_high_shift(63, 4, 0.35, 1.6e9, 0.40) == pytest.approx(100e-12, rel=1e-9)
    assert f.rx_high_shift(63, 6, 0.35, 1.6e9, 0.40) == pytest.approx(100e-12 * (230 + 660) / (230 + 440),
                                                                       rel=1e-9)


def test_rx_trim_straight_in_input_duty():
    f = _fits(0.0)
    assert f.rx_high_shift(63, 4, 0.35, 1.6e9, 0.40) == pytest.approx(100e-12, rel=1e-9)
    assert f.rx_high_shift(63, 4, 0.35, 1.6e9, 0.60) == pytest.approx(80e-12, rel=1e-9)
    assert f.rx_high_shift(63, 4, 0.35, 1.6e9, 0.55) == pytest.approx(85e-12, rel=1e-9)
    assert f.rx_high_shift(-63, 4, 0.35, 1.6e9, 0.45) == pytest.approx(-95e-12, rel=1e-9)
    # held at the nearer end outside the deck's duties
    assert f.rx_high_shift(63, 4, 0.35, 1.6e9, 0.65) == pytest.approx(80e-12, rel=1e-9)
    # between codes, straight
    assert f.rx_high_shift(21, 4, 0.35, 1.6e9, 0.50) == pytest.approx(30e-12, rel=1e-9)


def test_rx_fit_at_the_nearer_frequency():
    f = _fits(0.0)
    assert [f.rx_fit_at(x) for x in (3.2e9, 2.3e9, 2.2e9, 1.6e9, 4e9, 1.2e9)] == [0, 0, 1, 1, 0, 1]
    band, vc, table = f.rx_table(1.6e9, 0.50)
    assert (band, vc) == (4, 0.35)
    assert table == pytest.approx([-90e-12, 0.0, 90e-12], rel=1e-9)


def test_output_duty_at_the_inputs_own_duty():
    f = _fits(0.0)
    duty = f.output_duty(63, 4, 0.35, 1.6e9, 0.60)
    assert duty[0] == pytest.approx(0.40 + 80e-12 * 1.6e9, abs=1e-12)
    duty = f.output_duty(-63, 0, 0.35, 3.2e9, 0.40)
    assert duty[3] == pytest.approx(0.60 - 45e-12 * 3.2e9, abs=1e-12)


# the band and vctrl of the receiver's fit: where the line locks, as the band search keeps it
def _delay(b, v):
    return (230e-12 + 110e-12 * b) * (1 + 1.3 * (v - 0.35))


def test_lock_band_between_the_search_thresholds():
    band, v = gm.lock_band(_delay, 3.2e9, 0.7)          # band 0 would need 0.626 V
    assert band == 1 and v == pytest.approx(0.35 + (312.5 / 340 - 1) / 1.3, abs=1e-4)
    band, v = gm.lock_band(_delay, 1.6e9, 0.7)
    assert band == 3 and v == pytest.approx(0.35 + (625 / 560 - 1) / 1.3, abs=1e-4)


def test_lock_band_falls_back_to_the_window_ends():
    # at 390 ps band 1 locks at 0.463 V and band 2 at 0.247 V: neither between 0.25 and 0.45 V
    band, v = gm.lock_band(_delay, 1 / 390e-12, 0.7)
    assert band == 1 and v == pytest.approx(0.35 + (390 / 340 - 1) / 1.3, abs=1e-4)


def test_lock_band_needs_a_lock_in_the_window():
    with pytest.raises(gm.FitError):
        gm.lock_band(_delay, 1 / 2e-9, 0.7)


def test_line_delay_guess_follows_earlier_points():
    assert gm._line_delay_guess(0, 0) == "$dprobe"
    assert gm._line_delay_guess(0, 2) == "$d0_1*1.2"
    assert gm._line_delay_guess(3, 0) == "$d2_0*1.12"
    assert gm._line_delay_guess(3, 2) == "$d2_2*$d3_1/$d2_1"


def test_loop_gain():
    f = _fits()
    k = f.k_dl(1, 0.35)
    assert k == pytest.approx(340e-12 * 1.3, rel=1e-6)
    assert f.loop_gain(1, 0.35) == pytest.approx(k * 96e-6 / 500e-15, rel=1e-9)


# duty detector deck: decisions and pauses checked before its threshold is read
def _dd_log(outs, conds=None):
    lines, zeros = [], [k for k, o in enumerate(outs[:-1]) if o == 0]
    conds = [1] * len(zeros) if conds is None else conds
    mid, met = 0.5, 0
    for k, o in enumerate(outs):
        if k and outs[k - 1] == 0:
            lines += [f"{met + 1} : condition met: stop  when time = 1e-9", f"dd_cond 0 {k} {conds.pop(0)}"]
            met += 1
        lines += [f"{met + 1} : condition met: stop  when time = 1e-9", f"dd_trial 0 {k} {mid} {o}"]
        met += 1
    lines.append("dd_point 0 0.486875 0.494572")
    return "\n".join(lines)


def test_dd_parse_reads_the_threshold():
    th = gm.dd_parse(_dd_log([1, 1, 0, 1, 0]), 0)
    assert th[1] == pytest.approx(0.486875)
    assert th[2] == pytest.approx(0.494572)


def test_dd_parse_needs_a_one_after_each_zero():
    with pytest.raises(gm.FitError):
        gm.dd_parse(_dd_log([1, 1, 0, 1, 0], conds=[0]), 0)


def test_dd_parse_needs_every_pause():
    log = "\n".join(_dd_log([1, 0, 0, 1, 0]).splitlines()[1:])          # the first pause not in the log
    with pytest.raises(gm.FitError):
        gm.dd_parse(log, 0)


def test_dd_parse_missing_trial_fails():
    log = "\n".join(ln for ln in _dd_log([1, 1, 1, 1, 1]).splitlines() if not ln.startswith("dd_trial 0 4"))
    with pytest.raises(gm.FitError):
        gm.dd_parse(log, 0)


def test_dd_pauses_cover_every_count():
    assert gm.dd_stops(5) == (5, 6, 7, 8, 9)


# receiver deck: codes and input duties stepped inside one transient
@pytest.mark.parametrize("f_in", gm.RX_FREQS)
def test_rx_schedule_covers_every_duty_and_code(f_in):
    cycles, windows, tstop = gm.rx_schedule(f_in)
    seen = {(w.duty_in, w.code) for w in windows}
    assert seen == {(d, c) for d in gm.RX_DUTIES for c in gm.RX_CODES}
    assert len(windows) == len(seen)
    # the last read pulse rises a tenth of a period after its t_read and falls as the next cycle starts: the
    # run goes on for that whole cycle, in which d0 falls
    w = windows[-1]
    assert tstop == pytest.approx(w.t_read + (2.1 - w.duty_in) / f_in)


@pytest.mark.parametrize("f_in", gm.RX_FREQS)
def test_rx_schedule_codes_step_before_the_input_falls(f_in):
    cycles, windows, _ = gm.rx_schedule(f_in)
    per = 1 / f_in
    starts = np.array([c[0] for c in cycles])
    assert np.diff(starts) == pytest.approx(np.full(len(cycles) - 1, per))
    for w in windows:
        # the cycle the code steps in runs at the window's duty, and the source rises (the input falls) a
        # tenth of a period after the step
        k = int(np.flatnonzero(starts <= w.t_code)[-1])
        assert cycles[k][2] == w.duty_in
        assert w.t_code - starts[k] == pytest.approx((w.duty_in - 0.1) * per)
        # the read pulse rises in the window's last cycle, RX_HOLD - 1 periods on
        assert w.t_read - w.t_code == pytest.approx((gm.RX_HOLD - 1) * per)
        kr = int(np.flatnonzero(starts <= w.t_read)[-1])
        assert cycles[kr][2] == w.duty_in and kr == k + gm.RX_HOLD - 1


def test_rx_schedule_keeps_the_code_at_a_duty_change():
    _, windows, _ = gm.rx_schedule(1.6e9)
    changes = [(a, b) for a, b in zip(windows, windows[1:]) if a.duty_in != b.duty_in]
    assert len(changes) == len(gm.RX_DUTIES) - 1
    assert all(a.code == b.code for a, b in changes)


def test_rx_source_low_for_the_inputs_high_time():
    cycles = [(20e-12, 312.5e-12, 0.4), (332.5e-12, 312.5e-12, 0.6)]
    line = gm.rx_source(cycles, 0.7)
    pts = np.array(line[line.index("pwl(") + 4:-1].split(), dtype=float).reshape(-1, 2)
    t, v = pts[:, 0], pts[:, 1]
    assert np.all(np.diff(t) >= 0)
    # mid-swing crossings: falls at start + 10 ps, rises at start + duty x period + 10 ps
    falls = [t[i] + (t[i + 1] - t[i]) * (v[i] - 0.35) / (v[i] - v[i + 1]) for i in range(len(t) - 1)
             if v[i] > 0.35 >= v[i + 1]]
    rises = [t[i] + (t[i + 1] - t[i]) * (0.35 - v[i]) / (v[i + 1] - v[i]) for i in range(len(t) - 1)
             if v[i] < 0.35 <= v[i + 1]]
    assert falls == pytest.approx([30e-12, 342.5e-12])
    assert np.array(rises) - np.array(falls) == pytest.approx([0.4 * 312.5e-12, 0.6 * 312.5e-12])


def test_rx_trim_sources_spell_each_code():
    vdd = 0.7
    levels = {}
    _, windows, _ = gm.rx_schedule(3.2e9)
    for ln in benchdeck.trim_pwl([(w.t_code, w.code) for w in windows], vdd, ("tu", "td")):
        name, body = ln.split()[0], ln[ln.index("pwl(") + 4:-1].split()
        pts = np.array(body, dtype=float).reshape(-1, 2)
        levels[name] = pts
    for w in windows:
        t = w.t_read
        up = sum(int(np.interp(t, *levels[f"vtu{i}"].T) > vdd / 2) << i for i in range(6))
        dn = sum(int(np.interp(t, *levels[f"vtd{i}"].T) > vdd / 2) << i for i in range(6))
        assert up - dn == w.code and min(up, dn) == 0


def _rx_rows(windows, late=-1e-10):
    return np.array([[w.duty_in, w.code, 0.5 + w.code / 1000 + w.duty_in / 10,
                      0.49 + w.code / 1000 + w.duty_in / 10, late] for w in windows])


def test_rx_grid_places_each_row():
    _, windows, _ = gm.rx_schedule(1.6e9)
    grid = gm.rx_grid(_rx_rows(windows), windows)
    assert grid.shape == (2, len(gm.RX_DUTIES), len(gm.RX_CODES))
    i60, i48 = gm.RX_DUTIES.index(0.60), gm.RX_CODES.index(48)
    assert grid[0, i60, i48] == pytest.approx(0.5 + 0.048 + 0.06)
    assert grid[1, i60, i48] == pytest.approx(0.49 + 0.048 + 0.06)
    assert grid[0, 0, 0] == pytest.approx(0.5 - 0.063 + 0.04)


def test_rx_grid_refuses_a_row_out_of_place():
    _, windows, _ = gm.rx_schedule(1.6e9)
    rows = _rx_rows(windows)
    rows[[3, 4]] = rows[[4, 3]]
    with pytest.raises(gm.FitError):
        gm.rx_grid(rows, windows)
    with pytest.raises(gm.FitError):
        gm.rx_grid(_rx_rows(windows)[:-1], windows[:-1] + windows[:1])
    with pytest.raises(gm.FitError):
        gm.rx_grid(_rx_rows(windows)[:-1], windows)


def test_rx_grid_refuses_a_late_pulse():
    _, windows, _ = gm.rx_schedule(1.6e9)
    with pytest.raises(gm.FitError):
        gm.rx_grid(_rx_rows(windows, late=1e-12), windows)


def test_rx_deck_reads_every_window(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    deck = gm.rx_deck(0.7, 1.6e9, 5, 0.4123)
    _, windows, tstop = gm.rx_schedule(1.6e9)
    assert deck.count("echo rx_point ") == len(windows)
    assert f"tran 3e-12 {tstop:.6g} 0 3e-12" in deck
    assert "vctl vctrl 0 0.41230" in deck
    bands = {ln.split()[0]: float(ln.split()[3]) for ln in deck.splitlines() if ln.startswith("vbd")}
    assert bands == {"vbd2": 0.7, "vbd1": 0.0, "vbd0": 0.7}


def test_summary_names_the_receiver_fit():
    lines = dict(ln.split(" = ") for ln in gm.summary(_fits(0.0)).splitlines())
    assert lines["fit_rx_1g6_band"] == "4" and lines["fit_rx_3g2_vctrl_v"] == "0.3500"
    # 1.6 GHz, 60 % input: code 0 leaves ckr at 40 %, code 63 adds 80 ps of 625 ps
    assert float(lines["fit_rx_1g6_d60_duty0_pct"]) == pytest.approx(40.0)
    assert float(lines["fit_rx_1g6_d60_range_pos_pct"]) == pytest.approx(12.8)
    assert float(lines["fit_rx_3g2_d40_range_neg_pct"]) == pytest.approx(-14.4)
    assert float(lines["fit_ileak_free_mid_pa"]) == pytest.approx(-100.0)


# calibration: the searches' result at cal_done, not a tracking trial after it
def test_band_and_code_at_cal_done():
    ev = {f"band{k}": [(0.0, "0s")] for k in range(3)}
    ev["band2"] = [(0.0, "0s"), (1e-7, "1s")]                       # band 4 from 100 ns
    ev.update({f"tu{k}": [(0.0, "0s")] for k in range(6)})
    ev.update({f"td{k}": [(0.0, "0s")] for k in range(6)})
    # code +46 (101110) set at 2 us; a trial of +47 from 2.6 us to 2.7 us, after cal_done at 2.5 us
    for k in (1, 2, 3, 5):
        ev[f"tu{k}"] = [(0.0, "0s"), (2e-6, "1s")]
    ev["tu0"] = [(0.0, "0s"), (2.6e-6, "1s"), (2.7e-6, "0s")]
    assert gm.band_and_code(ev, 2.5e-6) == (4, 46)
    assert gm.band_and_code(ev, 2.65e-6) == (4, 47)
    ev["td3"] = [(0.0, "0s"), (1e-6, "1s"), (2e-6, "0s")]
    assert gm.band_and_code(ev, 1.5e-6) == (4, -8)
