"""Whole-loop transistor deck of the command bench `loop`."""
import os
from pathlib import Path

from gastrel import benchdeck, measure, ngspice

T_RST = 0.3e-9          # rst_n rises: the divider starts
# The logic holds rx_on low for 2 lclk before it arms. The gate can pass one pulse from the operating point
# before it closes, so arm waits until that pulse has left the longest line (about 1.2 ns).
T_ARM = 1.6e-9          # arm rises while the line is empty
T_ON = 1.8e-9           # rx_on rises; the gate opens at the trimmed clock's next low
EDGE = 20e-12           # edge of the control sources
# Time step a corner, each checked against 1 ps (doc/notes/loop-time-step.md). At ff a 2 ps step stops on the
# host driver's parasitic nodes (time step too small), so ff runs at 1.5 ps.
STEP = {"tt": 2e-12, "ss": 2e-12, "ff": 1.5e-12}
# KLU gives the same time points and waveforms as the default Sparse solver (within 15 uV), 10-20 % faster,
# but finds no operating point for some decks (gmin and source stepping fail on a singular matrix at the
# receiver's bias nodes), which then run on Sparse. At ff every deck runs on Sparse: there the first deck
# started at the lock point (vctrl 0.411 V) found none with KLU.
KLU = {"tt": True, "ss": True, "ff": False}
VECTORS = ["v(xg.d0)", "v(xg.d4)", "v(rclk0)", "v(rclk90)", "v(rclk180)", "v(rclk270)", "v(xg.vctrl)",
           "i(vdd)"]
NAMES = ["d0", "d4", "r0", "r90", "r180", "r270", "vctrl", "idd"]


def window(vdd):
    """The control window's ends and the search thresholds, (vc_lo, vs_lo, vs_hi, vc_hi) in volts."""
    return 2 / 7 * vdd, 2.5 / 7 * vdd, 4.5 / 7 * vdd, 5 / 7 * vdd


def start_vctrl(delay, vlock, period, vdd, share):
    """vctrl inside the window whose line delay (a function of vctrl) is `share` of T from one period: below
    the lock value (line short) where the window allows, else above; the window's end with the larger error
    if neither."""
    vc_lo, _, _, vc_hi = window(vdd)
    for end, target in ((vc_lo, (1 - share) * period), (vc_hi, (1 + share) * period)):
        if (delay(end) - target) * (delay(vlock) - target) <= 0:
            a, b = end, vlock
            for _ in range(40):
                m = (a + b) / 2
                a, b = (m, b) if (delay(m) - target) * (delay(end) - target) > 0 else (a, m)
            return (a + b) / 2
    return max((vc_lo, vc_hi), key=lambda v: abs(delay(v) - period))


def control(name, t_rise, vdd):
    """A control level that rises once, as the logic's output, with the sources' edge."""
    return f"v{name} {name} 0 pwl(0 0 {t_rise:.5g} 0 {t_rise + EDGE:.5g} {vdd})"


def deck(corner, vdd, f_in, duty_in, band, code, vctrl0, tstop, step, wrfile, phase_step=0.0, t_step=None,
         klu=True):
    """The top (blocks/gastrel.sp) with its four output loads, fed by the host clock, woken as the logic
    wakes it: codes held, cg = 1 while the line is empty, then arm, then rx_on; vctrl starts at vctrl0.
    A phase_step (s, positive: the input later) moves every input edge after t_step. klu picks the KLU
    solver over the default Sparse one."""
    parents = benchdeck.includes("dline", "regen", "ckload", "gastrel")
    ctl = ngspice.control_block(f"tran {step:.3g} {tstop:.5g}", wrfile, VECTORS)
    codes = {"band": band, "trim": code}
    return f"""* gastrel whole loop, corner {corner}, {f_in / 1e9:.2f} GHz, {duty_in * 100:.0f} % input
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{parents}
vdd vdd 0 {vdd}
* nodes between off devices (band capacitors, trim legs) have no DC path: a 10 GOhm shunt a node (the
* operating point at ff, -40 C, needs it; 35 pA at mid-window on vctrl)
.option rshunt=1e10
{".option klu" if klu else "* default Sparse solver"}
vss vss 0 0
{benchdeck.host_clock(vdd, f_in, duty_in, "vss", phase_step=phase_step, t_step=t_step, tstop=tstop)}
* wake, as the logic drives it: codes held, cg set while the line is empty, then arm, then rx_on
{control("rst_n", T_RST, vdd)}
vcg cg 0 {vdd}
{control("arm", T_ARM, vdd)}
{control("rx_on", T_ON, vdd)}
vpre vc_preset 0 0
vchop chop 0 0
{benchdeck.code_sources(codes, vdd)}
{benchdeck.top_instance()}
{benchdeck.output_loads("vss")}
.ic v(xg.vctrl)={vctrl0:.4f}
{ctl}
.end
"""





def read(work, wrfile, tstop):
    """The run's waveforms; raises SimulationError when the transient stopped short of tstop."""
    w = measure.read_wrdata(Path(work) / wrfile, NAMES)
    ngspice.check_reached(w["time"][-1], tstop, wrfile)
    return w


def phase_errors(w, vdd, f_in):
    """(d4 rising edges, their errors against the nearest d0 rise) from two periods after rx_on."""
    half = vdd / 2
    r0 = measure.edges(w["time"], w["d0"], half, "rise")
    r4 = measure.edges(w["time"], w["d4"], half, "rise")
    r4 = r4[r4 > T_ON + 2 / f_in]
    if r0.size < 2 or r4.size < 1:
        return r4[:0], r4[:0]
    pairs = measure.pair_edges(r0, r4)
    return pairs.t_fb, pairs.err
