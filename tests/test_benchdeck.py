"""Bench deck helper tests"""
from pathlib import Path

from gastrel import benchdeck

ROOT = Path(__file__).resolve().parents[1]


def subckt_ports(text, name):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].strip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            return words[2:]
    raise AssertionError(f"no subcircuit {name}")


def instance_words(text):
    return " ".join(ln.lstrip("+ ") for ln in text.splitlines()).split()


def test_top_instance_matches_subckt():
    ports = subckt_ports((ROOT / "blocks/gastrel.sp").read_text(), "gastrel")
    words = instance_words(benchdeck.top_instance())
    assert words[0] == "xg" and words[-1] == "gastrel"
    assert words[1:-1] == ports


def test_top_instance_search_flags_follow_window_flags():
    words = instance_words(benchdeck.top_instance())
    i = words.index("vc_hi")
    assert words[i - 1:i + 3] == ["vc_lo", "vc_hi", "vs_lo", "vs_hi"]


def test_top_instance_supplies_last():
    words = instance_words(benchdeck.top_instance(name="xtop", vdd="vd1", vss="0"))
    assert words[0] == "xtop" and words[-3:] == ["vd1", "0", "gastrel"]


def test_bit_pwl_steps_only_where_the_bit_changes():
    src = benchdeck.bit_pwl("vb0", "b0", [(0.0, 1), (1e-9, 1), (2e-9, 0)], 0.7, 20e-12)
    assert src == "vb0 b0 0 pwl(0 0.7 2e-09 0.7 2.02e-09 0.0)"
