"""Netlist rule tests"""
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).parent
sys.path.insert(0, str(HERE))
import check_blocks  # noqa: E402


def test_bad_block_is_caught():
    found = check_blocks.check_file(HERE / "cases" / "block_with_ideal_source.sp")
    assert any("'B1' is a B element" in f for f in found)
    assert any("nmos_fast" in f for f in found)
    assert len(found) == 2


def test_clean_block_passes(tmp_path):
    p = tmp_path / "inv.sp"
    p.write_text(".subckt inv a y vdd vss\nMp y a vdd vdd pmos_lvt l=20n nfin=2\n"
                 "Mn y a vss vss nmos_lvt l=20n\n+ nfin=2 ; continued\nCw y vss {cwire*wscale}\n.ends\n")
    assert check_blocks.check_file(p) == []


def test_missing_directory_fails(tmp_path):
    r = subprocess.run([sys.executable, str(HERE / "check_blocks.py"), str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1


def test_one_parser_for_rules_and_flattening():
    from gastrel import flatten
    assert check_blocks.logical_lines is flatten.logical_lines
    text = "* title\nMn y a vss vss nmos_lvt l=20n $ inline\n+ nfin=2 ; tail\n\nR1 a b 1k\n"
    lines = flatten.logical_lines(text)
    assert [ln.split() for ln in lines] == [["Mn", "y", "a", "vss", "vss", "nmos_lvt", "l=20n", "nfin=2"],
                                            ["R1", "a", "b", "1k"]]
