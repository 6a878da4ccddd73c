"""Shared pieces of the command benches' decks"""
import os
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TAPS = ("d0", "d1", "d2", "d3", "d4")


def host_clock(vdd, f_in, duty, gnd, phase_step=0.0, t_step=None, tstop=None):
    """The host clock as every bench feeds it: an ideal pulse with 20 ps edges through a kit INVx4 (on its own
    supply, vdrv, so that the design's supply power leaves it out) and 1 fF into ckin. The INVx4 inverts, so
    its input is high for (1 - duty) of the period. With a phase_step (s, positive: later) every source edge
    from t_step on moves by that much, written as a PWL up to tstop."""
    period = 1.0 / f_in
    pw_src = (1 - duty) * period - 20e-12
    if phase_step:
        src = f"vsrc cksrc 0 pwl({_stepped_pulse(vdd, period, pw_src, phase_step, t_step, tstop)})"
    else:
        src = f"vsrc cksrc 0 pulse(0 {vdd} 0.1n 20p 20p {pw_src:.6g} {period:.6g})"
    return "\n".join([
        f"vdrv vdrv 0 {vdd}",
        "* host clock: ideal pulse, 20 ps edges, through a kit INVx4 (own supply) and 1 fF",
        src,
        f"xdrv {gnd} vdrv cksrc ckin INVx4_ASAP7_75t_R",
        "cin ckin 0 1f",
    ])


def _stepped_pulse(vdd, period, pw_src, phase_step, t_step, tstop):
    """PWL points of the host pulse (first rise at 0.1 ns) whose cycles starting at or after t_step are
    delayed by phase_step."""
    if t_step is None or tstop is None:
        raise ValueError("a phase step needs t_step and tstop")
    points = ["0 0"]
    k = 0
    while True:
        start = 0.1e-9 + k * period
        if start > tstop:
            break
        if start >= t_step:
            start += phase_step
        for t, v in ((start, 0), (start + 20e-12, vdd), (start + 20e-12 + pw_src, vdd),
                     (start + 40e-12 + pw_src, 0)):
            points.append(f"{t:.9g} {v}")
        k += 1
    return " ".join(points)


def code_sources(preset, vdd):
    """Static sources for band[2:0] and the receiver's trim code (positive: trim_up, negative: trim_dn)."""
    code = preset["trim"]
    up, dn = (code, 0) if code >= 0 else (0, -code)
    bits = [(f"band{i}", (preset["band"] >> i) & 1) for i in range(3)]
    bits += [(f"trim_up{i}", (up >> i) & 1) for i in range(6)]
    bits += [(f"trim_dn{i}", (dn >> i) & 1) for i in range(6)]
    return "\n".join(f"v{n} {n} 0 {vdd if b else 0}" for n, b in bits)


def includes(*blocks):
    """.include lines for parent blocks of blocks/ that signoff does not supply (dline, regen, ckload, gastrel)."""
    return "\n".join(f".include {ROOT}/blocks/{b}.sp" for b in blocks)


def tap_loads():
    """Two tap-buffer inputs on every tap of the line, as in the top."""
    return "\n".join(f"xtl{d}{k} {d} vdd 0 tapload" for d in TAPS for k in "ab")


def bit_pwl(name, node, bits, vdd, edge):
    """A PWL source on node that steps through (time, bit) pairs, edges of the given length."""
    pts, level = [], None
    for t, bit in bits:
        if level is None:
            pts.append(f"0 {bit * vdd}")
        elif bit != level:
            pts.append(f"{t:.6g} {level * vdd} {t + edge:.6g} {bit * vdd}")
        level = bit
    return f"{name} {node} 0 pwl({' '.join(pts)})"


def trim_pwl(changes, vdd, nodes=("trim_up", "trim_dn")):
    """PWL sources that step the trim words (nodes NODE5..NODE0, up then dn) through (time, code) pairs, each
    source named v + its node; 10 ps bit edges."""
    return [bit_pwl(f"v{word}{i}", f"{word}{i}", [(t, (max(sign * code, 0) >> i) & 1) for t, code in changes],
                    vdd, 10e-12)
            for word, sign in zip(nodes, (1, -1)) for i in range(6)]


def output_loads(gnd):
    """The 64-flip-flop load (blocks/ckload.sp) on each of the four outputs."""
    return "\n".join(f"xl{ph} rclk{ph} {gnd} ckload" for ph in (0, 90, 180, 270))


def top_instance(name="xg", vdd="vdd", vss="vss"):
    """The instance line of the analog top (blocks/gastrel.sp), ports in its order: the one place that
    writes them. Each port is connected to the net of the same name, supplies to vdd and vss."""
    ports = ["ckin", "arm", "rx_on", "vc_preset", "cg", "chop", "rst_n", "band2", "band1", "band0"]
    ports += [f"trim_up{i}" for i in range(5, -1, -1)] + [f"trim_dn{i}" for i in range(5, -1, -1)]
    ports += ["win_early", "win_late", "h1", "h3", "vc_lo", "vc_hi", "vs_lo", "vs_hi", "dd_out", "lclk",
              "rclk0", "rclk90", "rclk180", "rclk270", vdd, vss]
    lines = [f"{name} " + " ".join(ports[:10])]
    for i in range(10, len(ports), 12):
        lines.append("+ " + " ".join(ports[i:i + 12]))
    lines[-1] += " gastrel"
    return "\n".join(lines)


def command_env():
    """Corner, supply and run folder that signoff gives a command bench."""
    return os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), Path(os.environ["SIGNOFF_DIR"])
