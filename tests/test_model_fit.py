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
    # the trim at vs_lo (0.25 V) is 0.8 of that at vs_hi (0.45 V)
    rx = np.array([[-40e-12, 0.0, 40e-12], [-50e-12, 0.0, 50e-12]])
    return gm.Fits(corner="tt", vdd=0.7, vc_points=vc, delay=delay, pw_shift=shift,
                   delay_coef=np.array([gm.fit_poly(vc, d, gm.LINE_DEGREE) for d in delay]),
                   shift_coef=np.array([gm.fit_poly(vc, s, 1) for s in shift]),
                   pump_v=pv, i_up=np.full(pv.size, 96e-6), i_dn=np.full(pv.size, 96e-6),
                   i_pre=np.full(pv.size, 8e-6), i_leak=np.zeros(pv.size), i_cp=96e-6, pump_offset=0.0,
                   t_reset=20e-12, c_loop=500e-15, rx_codes=codes, rx_vc=np.array(gm.RX_VC) * 0.7,
                   rx_shift=rx, dd_threshold=(0.5, 0.5), regen_shift=rg,
                   regen_coef=np.array([gm.fit_poly(vc, r, 1) for r in rg]))


def test_output_duty_follows_stage_shift():
    f = _fits(-1e-12)
    duty = f.output_duty(0, 0, 0.35, 3.2e9, 0.40)
    # d1 carries two stages' shift (S0, S1), d4 five
    assert duty[0] == pytest.approx(0.60 - 2e-12 * 3.2e9, abs=1e-12)
    assert duty[3] == pytest.approx(0.60 - 5e-12 * 3.2e9, abs=1e-12)


def test_output_duty_carries_the_regenerator():
    narrow = _fits(0.0, regen=-3e-12).output_duty(0, 0, 0.35, 3.2e9, 0.40)
    wide = _fits(0.0, regen=2e-12).output_duty(0, 0, 0.35, 3.2e9, 0.40)
    assert narrow[2] == pytest.approx(0.60 - 3e-12 * 3.2e9, abs=1e-12)
    assert wide[2] == pytest.approx(0.60 + 2e-12 * 3.2e9, abs=1e-12)


def test_rx_trim_scales_with_line_delay():
    f = _fits(0.0)
    short = f.rx_high_shift(63, 0, 0.35)
    long = f.rx_high_shift(63, 4, 0.35)
    assert short == pytest.approx(45e-12, rel=1e-9)
    assert long == pytest.approx(45e-12 * (230 + 440) / 230, rel=1e-9)
    assert f.rx_high_shift(-63, 0, 0.35) == pytest.approx(-45e-12, rel=1e-9)


def test_rx_trim_straight_in_vctrl():
    f = _fits(0.0)
    assert f.rx_high_shift(63, 0, 0.25) == pytest.approx(40e-12, rel=1e-9)
    assert f.rx_high_shift(63, 0, 0.45) == pytest.approx(50e-12, rel=1e-9)
    # beyond the deck's two biases the line goes on
    assert f.rx_high_shift(-63, 0, 0.20) == pytest.approx(-37.5e-12, rel=1e-9)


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


# receiver deck: codes stepped inside one transient
def test_rx_codes_step_before_the_input_falls():
    per = 1 / gm.RX_F
    t_fall = 20e-12 + gm.RX_DUTY_IN * per          # the source's rising edge: the input falls
    for k in range(len(gm.RX_CODES)):
        phase = (gm.rx_code_time(k) - t_fall) / per
        assert phase == pytest.approx(gm.RX_SETTLE + k * gm.RX_HOLD - 0.1)


def test_rx_trim_sources_spell_each_code():
    vdd = 0.7
    levels = {}
    changes = [(gm.rx_code_time(k), c) for k, c in enumerate(gm.RX_CODES)]
    for ln in benchdeck.trim_pwl(changes, vdd, ("tu", "td")):
        name, body = ln.split()[0], ln[ln.index("pwl(") + 4:-1].split()
        pts = np.array(body, dtype=float).reshape(-1, 2)
        levels[name] = pts
    for k, code in enumerate(gm.RX_CODES):
        t = gm.rx_code_time(k) + 0.5 / gm.RX_F
        up = sum(int(np.interp(t, *levels[f"vtu{i}"].T) > vdd / 2) << i for i in range(6))
        dn = sum(int(np.interp(t, *levels[f"vtd{i}"].T) > vdd / 2) << i for i in range(6))
        assert up - dn == code and min(up, dn) == 0

