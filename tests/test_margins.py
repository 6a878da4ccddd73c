"""Margin run table tests"""
from pathlib import Path

from gastrel import margins

CASES = Path(__file__).parent / "cases" / "margins"
ROWS = {"div": [{"name": "div_duty", "figure": "div_duty_pct_3g2", "min": 45, "max": 55, "corners": None,
                 "unit": "%"}]}


def test_parse_keeps_repeats_and_skips_measure_lines():
    f = margins.parse_figures("a = 1\nmx = 2e-9 targ= 3e-9 trig= 1e-9\na = -2.5e-3\nb = x\nc = 4 %\n")
    assert f == {"a": [1.0, -0.0025]}


def test_worst_value_either_order():
    assert margins.judged([3.0, 7.0], None, 5.0) == (7.0, False)
    assert margins.judged([7.0, 3.0], None, 5.0) == (7.0, False)
    assert margins.judged([3.0, 7.0], 5.0, None) == (3.0, False)
    assert margins.judged([0.02, 0.049], 0.01, 0.05) == (0.049, True)
    assert margins.judged([0.049, 0.0105], 0.01, 0.05) == (0.0105, True)
    assert margins.judged([], 0, 1) == (None, False)


def test_move_sign_and_share():
    assert margins.move_text([50.0], [48.5]) == "-1.5 (-3.0 %)"
    assert margins.move_text([2.0], [4.0]) == "+2 (+100.0 %)"
    assert margins.move_text([], [1.0]) == "—"


def test_run_finds_log_and_status():
    r = margins.Run(CASES / "w2", "div", "tt", "case", CASES / "w2.log")
    assert r.ok and (r.rc, r.wall, r.commit) == (0, 41, "abc1234")
    assert r.figures["div_ratio_1g6"] == [4.0]
    assert not margins.Run(CASES / "nowhere", "div", "tt", "case").ok


def test_wrong_ratio_and_missing_figures_fail():
    base = margins.Run(CASES / "base", "div", "tt", "base")
    new = margins.Run(CASES / "w2", "div", "tt", "case", CASES / "w2.log")
    lines, fails = margins.judge("div", "tt", ROWS, base, new)
    verdict = {ln[0]: ln[5] for ln in lines}
    assert verdict["div_duty_pct_3g2"] == "pass"
    assert verdict["div_ratio_1g6"] == "**FAIL**"
    assert verdict["div_start_ck_3g2"] == "**FAIL (missing)**"
    assert "tp1" not in verdict
    assert fails == 2


def test_garbled_log_fails_every_figure():
    base = margins.Run(CASES / "base", "div", "tt", "base")
    new = margins.Run(CASES / "garbled", "div", "tt", "case", CASES / "garbled.log")
    assert not new.ok
    lines, fails = margins.judge("div", "tt", ROWS, base, new)
    assert fails == len(lines) and all("FAIL" in ln[5] for ln in lines)


def test_row_limit_fails_outside():
    base = margins.Run(CASES / "base", "div", "tt", "base")
    new = margins.Run(CASES / "w2", "div", "tt", "case", CASES / "w2.log")
    rows = {"div": [dict(ROWS["div"][0], min=49.0)]}
    lines, _ = margins.judge("div", "tt", rows, base, new)
    assert lines[0][5] == "**FAIL**" and lines[0][3] == "48.5"


def test_base_rows_of_its_corner_only():
    assert margins.Run(CASES / "base", "div", "ss", "base").rows == {"div_duty": [47.0]}
    assert margins.Run(CASES / "base", "div", "tt", "base").rows == {"div_duty": [49.5]}


def test_void_run_drops_every_figure(tmp_path):
    status = tmp_path / "void.log"
    status.write_text("row div_duty, not measured: 1 of 1 runs gave no value\nrc=1 wall=30 commit=abc1234\n")
    r = margins.Run(CASES / "w2", "div", "tt", "case", status)
    assert not r.ok and r.voided and r.figures == {} and r.rows == {}


def test_ratio_within_tolerance_passes_and_off_by_one_fails(tmp_path):
    root = tmp_path / "run" / "spec" / "div" / "tt_wscale_2.0"
    root.mkdir(parents=True)
    (root / "run.log").write_text("div_ratio_32 = 7.99999\ndiv_ratio_16 = 7.9\n")
    (tmp_path / "run.log").write_text("rc=0 wall=40 commit=abc1234\n")
    new = margins.Run(tmp_path / "run", "div", "tt", "case", tmp_path / "run.log")
    verdict = {ln[0]: ln[5] for ln in margins.judge("div", "tt", {}, None, new)[0]}
    assert verdict["div_ratio_32"] == "pass" and verdict["div_ratio_16"] == "**FAIL**"
