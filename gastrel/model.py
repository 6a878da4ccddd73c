"""gastrel fitted behavioural model"""
import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from gastrel import benchdeck, measure, ngspice
from gastrel.window import VC_HI, VC_LO, VS_HI, VS_LO

ROOT = Path(__file__).resolve().parents[1]

DRIFT_MARGIN = 1 / 14

# Window samplers' half-width, s
DELTA = 15e-12

# Delay cells: width of the input's smooth step (share of vdd) and of the output edge (timer volts)
W_IN = 0.15
W_OUT = 0.1
# Delay cells: a timer is cleared while its input is within CLEAR_AT of the opposite rail (share of vdd)
CLEAR_AT = 0.1
CLEAR_W = 0.02

# Drift case: wait after cal_done, ramp time
DRIFT_WAIT = 50e-9
DRIFT_RAMP = 300e-9

# Block-deck sweeps
LINE_POINTS = 3
LINE_DEGREE = 2
RX_CODES = (-63, -48, -32, -16, 0, 16, 32, 48, 63)
RX_FREQS = (3.2e9, 1.6e9)  # one receiver deck each, at the band and vctrl where the line locks
RX_DUTIES = (0.40, 0.50, 0.60)
RX_SETTLE = 2              # periods before the first window
RX_HOLD = 2                # periods a code
RX_STEP = {3.2e9: 2.5e-12, 1.6e9: 3e-12}   # step cap at each frequency, within 0.05 % of T of 2 ps
RX_STEP_RETRY = 2e-12      # the cap of a second run where the first stops on a too small time step
RX_T0 = 20e-12             # the host source's first falling edge
PUMP_TOFF = (-10e-12, 10e-12)
PUMP_STEP = 0.01
DD_SPAN = 0.02
DD_STEPS = 5
DD_CLK = 2.5e-9            # clk period, as lclk at 3.2 GHz
DD_FIRST = 4.4e-9          # clk's second rising edge, the first decision read
DD_READ = 0.3325e-9        # decision read this long after its clk edge, between the inputs' edges
# Block decks: the line's in two halves (bands 0-3 and 4-7; the second starts from a probe run, so bands
# 4-7 at the points that run at their delay / 1.15 read up to 1 ps apart from one deck), the receiver's
# and the detector's two each, and the pump's, all at once
LINE_HALVES = (range(0, 4), range(4, 8))
FIT_JOBS = int(os.environ.get("GASTREL_JOBS", "7"))

VLNGGEN = "/usr/local/share/ngspice/scripts/vlnggen"

# The idle pump's leakage, DC without shunts: vctrl from mid-window to each rail's side
LEAK_STEP = 0.01
LEAK_SPAN = 0.05           # the sweep stops this far from each rail


# Behavioural loop: the host clock's event file, the step caps (while the line runs, in the relock's judged
# cycles, free), the standby, and the relock's judged cycles
HOST_FILE = "host.txt"
TMAX_CAL = 5e-12           # the pump's charge is rounded to the step (cycle-to-cycle error about +-5 ps)
TMAX_FINE = 1e-12          # as the static phase error's runs
TMAX_FREE = 2.5e-9         # no cap binds: the window monitor still sees vctrl about once an lclk at 3.2 GHz
STBY_TIME = 10e-6
RELOCK_SKIP = 100e-9       # the relock is judged from this long after stby falls
N_RELOCK = 128             # reference cycles judged
FINE_LEAD = 50e-9          # the fine step cap starts this long before the judged cycles
RELOCK_LCLK = 100          # the run goes on this long after the wake, past the relock's lock (72 lclk)


class FitError(RuntimeError):
    """A block deck whose output is missing, garbled or out of reach of a fit."""


# ---------------------------------------------------------------------------------------------
# fitting code


def parse_points(text, tag, ncols, expected):
    """Rows `tag v1 v2 ...` of a deck's log as a float array (expected rows x ncols)."""
    rows = []
    for line in text.splitlines():
        parts = line.split()
        if not parts or parts[0] != tag:
            continue
        if len(parts) != ncols + 1:
            raise FitError(f"{tag}: {len(parts) - 1} values in {line.strip()!r}, expected {ncols}")
        try:
            row = [float(x) for x in parts[1:]]
        except ValueError:
            raise FitError(f"{tag}: not a number in {line.strip()!r}") from None
        if not all(np.isfinite(row)):
            raise FitError(f"{tag}: NaN or infinity in {line.strip()!r}")
        rows.append(row)
    if len(rows) != expected:
        raise FitError(f"{tag}: {len(rows)} rows in the log, expected {expected}")
    return np.array(rows, dtype=float)


def fit_poly(x, y, degree):
    """Least-squares polynomial coefficients, highest power first."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.size < degree + 1 or x.size != y.size:
        raise FitError(f"{x.size} points can't fit degree {degree}")
    return np.polyfit(x, y, degree)


def pump_fit(toff, charge):
    """Pump current and zero-charge offset from the charge per cycle against the fb offset.

    Charge per cycle q = -I_CP * (toff - t0): fb late (toff > 0) makes dn, charge out of vctrl.
    Returns (I_CP, t0) from a straight line through the points.
    """
    toff = np.asarray(toff, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if toff.size < 2 or toff.size != charge.size or not np.isfinite(charge).all():
        raise FitError("pump fit needs two or more finite charges")
    slope, q0 = np.polyfit(toff, charge, 1)
    if slope >= 0:
        raise FitError(f"charge rises with fb delay ({slope:.3g} C/s): pump sense reversed")
    return -slope, -q0 / slope


def join_sweeps(lo, hi, names, what):
    """Two DC sweeps from mid-window (lo down, hi up, both holding it) joined in rising vctrl, names[0]."""
    out = {n: np.concatenate([lo[n][::-1], hi[n][1:]]) for n in names}
    if np.any(np.diff(out[names[0]]) <= 0):
        raise FitError(f"{what}: the sweeps do not join in rising vctrl")
    return out


def pump_dc(workdir):
    """The pump's static sweeps (mid-window up, mid-window down) joined in rising vctrl; 'time' is vctrl."""
    names = ["vcs", "iup", "idn", "ipre", "ileak"]
    hi = measure.read_wrdata(Path(workdir) / "pump_dc_hi.txt", names, single_scale=True)
    lo = measure.read_wrdata(Path(workdir) / "pump_dc_lo.txt", names, single_scale=True)
    out = join_sweeps(lo, hi, names, "pump")
    out["time"] = out.pop("vcs")
    return out


def rx_shift(duty_ckr, period, duty_in):
    """ckr high time against the inverted input's, s, for each code's measured ckr duty."""
    return (np.asarray(duty_ckr, dtype=float) - (1.0 - duty_in)) * period


@dataclass
class Fits:
    corner: str
    vdd: float
    vc_points: np.ndarray            # line sweep, V
    delay: np.ndarray                # S1-S4 rise to rise, s, [band, point]
    pw_shift: np.ndarray             # pulse-width change a stage, s, [band, point]
    delay_coef: np.ndarray           # polynomial in vctrl per band, s
    shift_coef: np.ndarray           # straight line in vctrl per band, s
    pump_v: np.ndarray               # DC sweep of vctrl, V
    i_up: np.ndarray                 # A, static up
    i_dn: np.ndarray                 # A, static dn
    i_pre: np.ndarray                # A, vc_preset sink
    i_leak: np.ndarray               # A into vctrl, pump idle (the pump deck's, shunted at -40 C)
    i_cp: float                      # from the charge per cycle, A
    pump_offset: float               # zero-charge offset, s (fb late)
    t_reset: float                   # PFD reset pulse, s
    c_loop: float                    # F
    rx_codes: np.ndarray
    rx_bands: tuple                  # the receiver deck's band at each of RX_FREQS
    rx_vc: np.ndarray                # and its vctrl, V
    rx_shift: np.ndarray             # d0 high-time change (receiver and S0), s, [RX_FREQS, RX_DUTIES, code]
    dd_threshold: tuple              # duty at dd's inputs at which dd_out turns, chop 0 and 1
    regen_shift: np.ndarray = None   # pulse-width change d4 -> rclk0, s, [band, point]
    regen_coef: np.ndarray = None    # straight line in vctrl per band, s
    rx_ckr: np.ndarray = None        # ckr duty, [RX_FREQS, RX_DUTIES, code]
    leak_v: np.ndarray = None        # vctrl of the idle pump's leakage without shunts, V
    i_leak_free: np.ndarray = None   # A into vctrl, idle pump, no shunts (the loop's leakage)
    wall: dict = field(default_factory=dict)
    summary: str = ""

    def line_delay(self, band, vctrl):
        return np.polyval(self.delay_coef[band], vctrl)

    def k_dl(self, band, vctrl):
        return np.polyval(np.polyder(self.delay_coef[band]), vctrl)

    def stage_shift(self, band, vctrl):
        return np.polyval(self.shift_coef[band], vctrl)

    def pump_at(self, vctrl):
        return float(np.interp(vctrl, self.pump_v, 0.5 * (self.i_up + self.i_dn)))

    def leak_at(self, vctrl):
        """The idle pump's leakage into vctrl without shunts, A."""
        return float(np.interp(vctrl, self.leak_v, self.i_leak_free))

    def loop_gain(self, band, vctrl):
        return self.k_dl(band, vctrl) * self.i_cp / self.c_loop

    def regen_at(self, band, vctrl):
        return np.polyval(self.regen_coef[band], vctrl)

    rx_freqs: tuple = RX_FREQS
    rx_duties: tuple = RX_DUTIES

    def rx_fit_at(self, f_in):
        """Index of the receiver fit's frequency nearest f_in (by ratio)."""
        return int(np.argmin([abs(np.log(f_in / f)) for f in self.rx_freqs]))

    def rx_table(self, f_in, duty_in):
        """The receiver fit for an input: (its band, its vctrl, d0 high-time change at each code, s). The
        nearer frequency's fit, straight in the input's duty between the deck's duties (held at the nearer
        end outside them)."""
        i = self.rx_fit_at(f_in)
        table = np.array([np.interp(duty_in, self.rx_duties, self.rx_shift[i, :, c])
                          for c in range(len(self.rx_codes))])
        return self.rx_bands[i], self.rx_vc[i], table

    def rx_high_shift(self, code, band, vctrl, f_in, duty_in):
        """d0 high-time change at a code for this input (the receiver and S0, which its ckr drives): the fit
        at its band and vctrl, scaled by the line's delay at the band and vctrl in use against the delay
        there (the trim stage is biased and loaded like a line stage)."""
        fit_band, fit_vc, table = self.rx_table(f_in, duty_in)
        return (float(np.interp(code, self.rx_codes, table)) * self.line_delay(band, vctrl)
                / self.line_delay(fit_band, fit_vc))

    def output_duty(self, code, band, vctrl, f_in, duty_in):
        """Predicted duty of the four outputs rclk90, 180, 270, 0 (taps d1..d4 through a regenerator): d0's
        high time from the receiver's fit, then the line's shift a stage and the regenerator's."""
        period = 1.0 / f_in
        high = (1.0 - duty_in) * period + self.rx_high_shift(code, band, vctrl, f_in, duty_in)
        eps = self.stage_shift(band, vctrl)
        rho = self.regen_at(band, vctrl)
        return [(high + k * eps + rho) / period for k in range(1, 5)]


# ---------------------------------------------------------------------------------------------
# block decks


def _header():
    return (f".include {os.environ['SIGNOFF_HEADER']}\n"
            f".include {os.environ['SIGNOFF_NETLIST']}\n")


def _tap_loads(taps=("d0", "d1", "d2", "d3", "d4"), regen=()):
    """Every tap as in the loop: two tap-buffer inputs and one regenerator input (its two chains'
    sonand2 gates, or for the taps in `regen` a whole regenerator, cg high, into its flip-flop load)."""
    out = []
    for k, d in enumerate(taps):
        out += [f"xl{k}a {d} vdd 0 tapload", f"xl{k}b {d} vdd 0 tapload"]
        if d in regen:
            out += [f"xrg{k} {d} vdd rclk{k} vdd 0 regen", f"xck{k} rclk{k} 0 ckload"]
            continue
        for s in "ab":
            out += [f"xr{k}{s} {d} vdd r{k}{s}p r{k}{s}n vdd 0 sonand2",
                    f"Cr{k}{s}p r{k}{s}p 0 {{cwire*wscale}}", f"Cr{k}{s}n r{k}{s}n 0 {{1f*wscale}}"]
    return "\n".join(out)


def line_points(vdd):
    return np.linspace(VC_LO * vdd, VC_HI * vdd, LINE_POINTS)


def _line_delay_guess(b, i, first=0):
    """ngspice expression of a line point's delay as the earlier points of its deck predict it (for its run's
    length and its band's period); the deck's first band starts from a probe run."""
    if b == first and i == 0:
        return "$dprobe"
    if b == first:
        return f"$d{b}_{i - 1}*1.2"
    if i == 0:
        return f"$d{b - 1}_0*1.12"
    return f"$d{b - 1}_{i}*$d{b}_{i - 1}/$d{b - 1}_{i - 1}"


def _solver(klu):
    """The deck's linear solver: KLU, or the default Sparse."""
    return ".option klu" if klu else "* default Sparse solver"


def line_deck(vdd, bands=range(8), klu=True):
    """Line with its real bias: S1-S4 delay, pulse widths at d0 and d4, and rclk0's pulse width (d4 into a
    real regenerator), each of `bands` (consecutive) at every point, clocked at the input period that the
    band locks to."""
    h = vdd / 2
    lines = [f"* gastrel model: line delay and duty shift", _header(),
             f".include {ROOT}/blocks/dline.sp", f".include {ROOT}/blocks/regen.sp",
             f".include {ROOT}/blocks/ckload.sp",
             "* floating band plates and the bias loop need a DC path for the operating point",
             ".option rshunt=1e10",
             "* operating point as in the receiver's bench: source stepping from the bias's reference near",
             "* its running point, no gmin stepping (at 125 C it met a singular matrix in the bias)",
             ".option gminsteps=0 noopiter", ".nodeset v(xbias.n1)=0.28 v(xbias.n2)=0.44 v(xbias.rs)=0.077",
             _solver(klu),
             ".param vc=0.35 bnd=0 tper=625p",
             ".param b2={floor(bnd/4)} b1={floor(bnd/2)-2*floor(bnd/4)} b0={bnd-2*floor(bnd/2)}",
             f"vdd vdd 0 {vdd}", "vctl vctrl 0 {vc}",
             "vbd2 band2 0 {b2*vdd}", "vbd1 band1 0 {b1*vdd}", "vbd0 band0 0 {b0*vdd}",
             "* host clock, 50 %: the INVx4 inverts, so the taps start low",
             f"vck cksrc 0 pulse({vdd} 0 20p 20p 20p {{tper/2-20p}} {{tper}})",
             "xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R", "Cin ckin 0 1f",
             "xbias vctrl vbn vbp ibias vdd 0 bias", "Ncp ibias ibias 0 0 nmos_lvt l=20n nfin=2",
             "xline ckin d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd 0 dline",
             _tap_loads(regen=("d4",)), ".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1"]
    # The line's delay depends on its clock's period: at band 0, ss, 0.19 V it is 294.3 ps at 312.5 ps,
    # 296.3 ps at 625 ps and 293.1 ps at 296 ps. Each band is clocked at the period of the input that
    # locks in it: 312.5 ps (3.2 GHz) where the delay at vc_lo is under 1.2 x 312.5 ps, else 625 ps (1.6 GHz).
    # The first point's delay, for that choice, from a run at 625 ps (its second pulse is settled there).
    v0 = line_points(vdd)[0]
    lines += [f"alterparam vc = {v0:.5f}", f"alterparam bnd = {bands[0]}", "alterparam tper = 625p", "reset",
              "tran 2p 1.6n",
              f"meas tran dlp trig v(d0) val={h} rise=2 targ v(d4) val={h} rise=2", 'set dprobe = "$&dlp"']
    # A point whose delay the earlier points put beyond 1.15 periods runs at its delay / 1.15 (at 1.45
    # periods the line drops pulses). Each point is read on its third pulse (at 312.5 ps the first two
    # through the emptied line run up to 2 ps short, the third is within 0.2 ps of the steady one).
    for b in bands:
        for i, v in enumerate(line_points(vdd)):
            n = f"{b}_{i}"
            lines += [f"alterparam vc = {v:.5f}", f"alterparam bnd = {b}",
                      f"let dg = {_line_delay_guess(b, i, bands[0])}"]
            if i == 0:
                lines += ["let tp = 625e-12", "if dg < 375e-12", "let tp = 312.5e-12", "end", 'set tpb = "$&tp"']
            lines += ["let tp = $tpb", "if dg > 1.15*tp", "let tp = dg/1.15", "end", 'set tpp = "$&tp"',
                      "alterparam tper = $tpp", "reset",
                      "let tstop = 0.3e-9 + 2.5*$tpp + 1.6*dg", "tran 2p $&tstop",
                      f"meas tran dl{n} trig v(d0) val={h} rise=3 targ v(d4) val={h} rise=3",
                      f"meas tran pa{n} trig v(d0) val={h} rise=3 targ v(d0) val={h} fall=3",
                      f"meas tran pb{n} trig v(d4) val={h} rise=3 targ v(d4) val={h} fall=3",
                      f"meas tran t4r{n} when v(d4)={h} rise=3",
                      f"meas tran rr{n} when v(rclk4)={h} rise=1 td=$&t4r{n}",
                      f"meas tran rf{n} when v(rclk4)={h} fall=1 td=$&rr{n}",
                      f"let pr{n} = rf{n} - rr{n}",
                      f"echo line_point {b} {v:.5f} $&dl{n} $&pa{n} $&pb{n} $&pr{n} $tpp",
                      f'set d{n} = "$&dl{n}"']
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_deck(vdd, klu=True):
    """PFD and pump: static currents over vctrl, preset and leakage; charge per cycle against fb offset."""
    per = 312.5e-12
    lines = [f"* gastrel model: phase detector and pump", _header(),
             "* -40 C: femtoampere nodes between off devices need 10 Gohm a node, as in the pump's bench",
             *([".option rshunt=1e10"] if vdd > 0.72 else []),
             _solver(klu),
             ".param toff=0 vc0=0.35",
             f"vdd vdd 0 {vdd}",
             "* bias reference stand-ins, 2 uA each", "iib1 vdd ib1 dc 2u", "iib2 vdd ib2 dc 2u",
             "iib3 vdd ib3 dc 2u", "iib4 vdd ib4 dc 2u", "iib5 vdd ib5 dc 2u",
             "* static pumps at vcs = 0.35 + vsu - vsd: both sweeps start from mid-window, as in the",
             "* pump's bench, and each has a rising scale",
             "vvc vcs vsx dc 0.35", "vsu vsx vsy dc 0", "vsd 0 vsy dc 0", "vmu vcs vcu 0", "vmd vcs vcd 0", "vmp vcs vcp 0", "vml vcs vcl 0",
             f"vhi hi 0 {vdd}",
             "xcpu hi 0 0 vcu ib1 vdd 0 cp", "xcpd 0 hi 0 vcd ib2 vdd 0 cp",
             "xcpp 0 0 hi vcp ib3 vdd 0 cp", "xcpl 0 0 0 vcl ib4 vdd 0 cp",
             "* ref and fb: host clocks shaped to line-like edges by a second INVx4 into 12 fF",
             f"vrs rsrc 0 pulse(0 {vdd} {per} 20p 20p {per / 2 - 20e-12} {per})",
             f"vfs fsrc 0 pulse(0 {vdd} {{{2 * per}+toff}} 20p 20p {per / 2 - 20e-12} {per})",
             "xdr 0 vdd rsrc rh INVx4_ASAP7_75t_R", "Crh rh 0 1f", "xdr2 0 vdd rh ref INVx4_ASAP7_75t_R",
             "Cref ref 0 12f", "xdf 0 vdd fsrc fh INVx4_ASAP7_75t_R", "Cfh fh 0 1f",
             "xdf2 0 vdd fh fb INVx4_ASAP7_75t_R", "Cfb fb 0 12f",
             f"varm arm 0 pulse(0 {vdd} 150p 20p 20p 1 2)",
             "xpfd ref fb arm up dn vdd 0 pfd", "Cup up 0 {1f*wscale}", "Cdn dn 0 {1f*wscale}",
             "vpre pre 0 0", "xcp up dn pre vc ib5 vdd 0 cp",
             "vmc vc vcc 0", "Cloop vcc 0 {500f*cscale}",
             "vmid vmid 0 {vc0}", "* DC path for the operating point only: under 1 pA",
             "Rhold vcc vmid 100G", ".ic v(vc)={vc0} v(vcc)={vc0}",
             ".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1",

             "set wr_singlescale",
             f"dc vsu 0 {vdd - 0.4:.4f} {PUMP_STEP}",
             "let iup = -i(vmu)", "let idn = i(vmd)", "let ipre = i(vmp)", "let ileak = -i(vml)",
             "wrdata pump_dc_hi.txt v(vcs) iup idn ipre ileak",
             f"dc vsd 0 0.30 {PUMP_STEP}",
             "let iup = -i(vmu)", "let idn = i(vmd)", "let ipre = i(vmp)", "let ileak = -i(vml)",
             "wrdata pump_dc_lo.txt v(vcs) iup idn ipre ileak",
             "option reltol=1e-4 chgtol=1e-18"]
    for k, t in enumerate(PUMP_TOFF):
        lines += [f"alterparam toff = {t:.4g}", "reset", "tran 1p 3.61n",
                  f"meas tran q{k} integ i(vmc) from=1.0875n to=3.5875n",
                  f"echo pump_charge {t:.4g} $&q{k}"]
        if t > 0:
            # fb late: up is the later input, so its pulse is the reset's width
            lines += [f"meas tran trst trig v(up) val={vdd / 2} rise=4 targ v(up) val={vdd / 2} fall=4",
                      "echo pump_reset $&trst"]
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def leak_stops(vdd):
    """The leak sweeps' ends on their grid from mid-window (0.35 V): LEAK_SPAN or more from each rail."""
    n_hi = int(np.floor((vdd - LEAK_SPAN - 0.35) / LEAK_STEP + 1e-6))
    n_lo = int(np.floor((0.35 - LEAK_SPAN) / LEAK_STEP + 1e-6))
    return round(0.35 - n_lo * LEAK_STEP, 6), round(0.35 + n_hi * LEAK_STEP, 6)


def leak_deck(vdd, klu=True):
    """The idle pump's leakage into vctrl (up, dn and preset off) over vctrl, DC, with no shunt on any node:
    the pump deck's 10 Gohm shunts at -40 C add their own current to it (ff, mid-window: 339 pA with
    them, 21 pA without, schematic). A sweep that finds no operating point fails the fit."""
    return "\n".join([
        "* gastrel model: idle pump leakage without shunts", _header(), _solver(klu),
        f"vdd vdd 0 {vdd}", "* bias reference stand-in, 2 uA", "iib vdd ib dc 2u",
        "* vcs = 0.35 + vsu - vsd: both sweeps start from mid-window, each on a rising scale",
        "vvc vcs vsx dc 0.35", "vsu vsx vsy dc 0", "vsd 0 vsy dc 0", "vml vcs vcl 0", "xcpl 0 0 0 vcl ib vdd 0 cp",
        ".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1", "set wr_singlescale",
        f"dc vsu 0 {leak_stops(vdd)[1] - 0.35:.4f} {LEAK_STEP}", "let ileak = -i(vml)",
        "wrdata leak_hi.txt v(vcs) ileak",
        f"dc vsd 0 {0.35 - leak_stops(vdd)[0]:.4f} {LEAK_STEP}", "let ileak = -i(vml)",
        "wrdata leak_lo.txt v(vcs) ileak",
        "rusage everything", ".endc", ".end"]) + "\n"


def leak_dc(workdir, vdd):
    """The leak deck's two sweeps joined in rising vctrl: (vctrl, leakage into vctrl), each sweep complete."""
    parts = []
    for name, stop in zip(("leak_lo", "leak_hi"), leak_stops(vdd)):
        w = measure.read_wrdata(Path(workdir) / f"{name}.txt", ["vcs", "ileak"], single_scale=True)
        n = int(round(abs(stop - 0.35) / LEAK_STEP)) + 1
        if w["vcs"].size != n or abs(w["vcs"][-1] - stop) > LEAK_STEP / 2 or not np.isfinite(w["ileak"]).all():
            raise FitError(f"{name}: {w['vcs'].size} finite points of {n} to {stop} V: the sweep did not converge")
        parts.append(w)
    out = join_sweeps(*parts, ["vcs", "ileak"], "leak")
    return out["vcs"], out["ileak"]


@dataclass(frozen=True)
class RxWindow:
    """One code held at one input duty: the code steps at t_code, and ckr's pulse that rises after t_read
    (in the window's last period) is read."""
    duty_in: float
    code: int
    t_code: float
    t_read: float


def rx_schedule(f_in, duties=RX_DUTIES, codes=RX_CODES, settle=RX_SETTLE, hold=RX_HOLD, t0=RX_T0):
    """The receiver deck's input at f_in: host-clock cycles (start, period, duty), the code windows (RxWindow)
    and the stop time. After `settle` periods at the first code, every duty runs with every code held `hold`
    periods. The codes run up at one duty and down at the next, so a duty change keeps the code. A code
    steps a tenth of a period before the input falls (the source rises), when the trim nodes are still; the
    duty changes at a cycle's start."""
    per = 1.0 / f_in
    cycles, windows = [], []
    t, order = t0, list(codes)
    for _ in range(settle):
        cycles.append((t, per, duties[0]))
        t += per
    for d in duties:
        for code in order:
            t_code = t + (d - 0.1) * per
            for _ in range(hold):
                cycles.append((t, per, d))
                t += per
            windows.append(RxWindow(d, code, t_code, t - per + (d - 0.1) * per))
        order = order[::-1]
    # one more cycle for the last window's falling edges (d0 falls up to 0.6 of a period into it at 3.2 GHz)
    cycles.append((t, per, duties[-1]))
    return cycles, windows, t + per


def rx_source(cycles, vdd):
    """PWL host source (the INVx4 inverts it: the source is low for the input's high time), 20 ps edges."""
    pts = [(0.0, vdd)]
    for start, per, d in cycles:
        pts += [(start, vdd), (start + 20e-12, 0.0), (start + d * per, 0.0), (start + d * per + 20e-12, vdd)]
    return "vck cksrc 0 pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def lock_band(fits_delay, f_in, vdd):
    """(band, vctrl) where the line delays one period of f_in, as the logic's band search keeps it: the
    shortest band whose lock lies between the search thresholds, else the first whose lock lies inside the
    window's ends (its fallback). fits_delay(band, vctrl) is the line's fitted delay."""
    period = 1.0 / f_in
    grid = np.linspace(VC_LO * vdd, VC_HI * vdd, 1201)
    locks = []
    for b in range(8):
        d = np.array([fits_delay(b, v) for v in grid])
        if np.all(np.diff(d) > 0) and d[0] <= period <= d[-1]:
            locks.append((b, float(np.interp(period, d, grid))))
    for b, v in locks:
        if VS_LO * vdd <= v <= VS_HI * vdd:
            return b, v
    if locks:
        return locks[0]
    raise FitError(f"line: no band delays {period * 1e12:.1f} ps inside the window")


def rx_deck(vdd, f_in, band, vctrl, klu=True, step=None):
    """Receiver on the line's bias at band and vctrl, driving S0: ckr's and d0's duty for each trim code at
    each input duty, at f_in, in one transient. Each code's duty is the high pulse that rises in its window's
    last period, over the period. d0 is read because S0, driven by the trim stage, shifts the duty by more
    than a line stage does (tt, 1.6 GHz, 60 % input, code 46: ckr 49.50 %, d0 48.70 %)."""
    cycles, windows, tstop = rx_schedule(f_in)
    per = 1.0 / f_in
    step = step or RX_STEP[f_in]
    up0, dn0 = max(windows[0].code, 0), max(-windows[0].code, 0)
    lines = [f"* gastrel model: receiver duty per trim code and input duty", _header(),
             "* sources of legs that are off float: 1 Gohm shunts", ".option rshunt=1e9",
             "* operating point as in the receiver's bench: source stepping from the bias's reference near",
             "* its running point, and the trim word's complements at the first code; no direct Newton",
             "* attempt before it (at 125 C it met a singular matrix in the bias at codes 48 and 63)",
             ".option gminsteps=0 noopiter", ".nodeset v(xbias.n1)=0.28 v(xbias.n2)=0.44 v(xbias.rs)=0.077",
             ".nodeset " + " ".join(f"v(xrx.{n}{k})={vdd * (1 - ((w >> k) & 1)):.4g}"
                                    for n, w in (("tub", up0), ("tdb", dn0)) for k in range(6)),
             _solver(klu),
             f"vdd vdd 0 {vdd}", f"vctl vctrl 0 {vctrl:.5f}",
             "* host clock at each input duty in turn", rx_source(cycles, vdd),
             "xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R", "Cin ckin 0 {1f*wscale}",
             *(f"vbd{i} band{i} 0 {((band >> i) & 1) * vdd}" for i in (2, 1, 0)),
             "* rx_on rises after the start, as the logic drives it",
             f"vrxon rx_on 0 pwl(0 0 0.3n 0 0.32n {vdd})",
             "* trim codes of the windows",
             *benchdeck.trim_pwl([(w.t_code, w.code) for w in windows], vdd, ("tu", "td")),
             "xbias vctrl vbn vbp ibias vdd 0 bias", "Ncp ibias ibias 0 0 nmos_lvt l=20n nfin=2",
             "xrx ckin rx_on tu5 tu4 tu3 tu2 tu1 tu0 td5 td4 td3 td2 td1 td0 vbn vbp band2 band1 band0 "
             "ckf ckr vdd 0 rx",
             "Cckr ckr 0 {1f*wscale}", "Cckf ckf 0 {1f*wscale}",
             "xs0 ckr d0 band2 band1 band0 vbn vbp vdd 0 dl_stage", "Cd0 d0 0 {1f*wscale}",
             f"vrst rst_n 0 {vdd}", "xdiv ckf rst_n lclk vdd 0 div8",
             ".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1",
             f"tran {step:.4g} {tstop:.6g} 0 {step:.4g}"]
    for i, w in enumerate(windows):
        lines += [f"meas tran ra{i} when v(ckr)={vdd / 2} rise=1 td={w.t_read:.6g}",
                  f"meas tran fa{i} when v(ckr)={vdd / 2} fall=1 td=$&ra{i}",
                  f"meas tran rb{i} when v(d0)={vdd / 2} rise=1 td={w.t_read:.6g}",
                  f"meas tran fb{i} when v(d0)={vdd / 2} fall=1 td=$&rb{i}",
                  f"let du{i} = (fa{i} - ra{i})/{per:.6g}",
                  f"let dv{i} = (fb{i} - rb{i})/{per:.6g}",
                  f"let late{i} = rb{i} - {w.t_read + per:.6g}",
                  f"echo rx_point {w.duty_in:.4g} {w.code} $&du{i} $&dv{i} $&late{i}"]
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def rx_grid(points, windows, duties=RX_DUTIES, codes=RX_CODES):
    """The receiver deck's rows (duty, code, ckr duty, d0 duty, late), in the order of its windows, as duty
    [ckr or d0, duty, code]; each row must name its window."""
    if len(points) != len(windows):
        raise FitError(f"rx: {len(points)} rows for {len(windows)} windows")
    grid = np.full((2, len(duties), len(codes)), np.nan)
    for row, w in zip(points, windows):
        if abs(row[0] - w.duty_in) > 1e-6 or row[1] != w.code:
            raise FitError(f"rx: row {list(row[:2])} where the deck's window is {[w.duty_in, w.code]}")
        if row[4] >= 0:
            raise FitError(f"rx: d0's pulse at {w.duty_in * 100:.0f} % input, code {w.code} does not rise in "
                           "its window's last period")
        grid[:, duties.index(w.duty_in), codes.index(w.code)] = row[2:4]
    if np.isnan(grid).any():
        raise FitError("rx: a duty and code with no row")
    return grid


def dd_deck(vdd, c, klu=True):
    """Duty detector: the duty at which dd_out turns, by bisection inside one transient, at chop c."""
    per = 312.5e-12
    lines = [f"* gastrel model: duty detector threshold", _header(),
             f".include {ROOT}/blocks/regen.sp", f".include {ROOT}/blocks/ckload.sp", ".option rshunt=1e10",
             _solver(klu),
             f"vdd vdd 0 {vdd}", f"vch chop 0 {c * vdd}", f"vcg cg 0 {vdd}",
             "* four-phase clocks as in the top: kit INVx4 (it inverts: the sources carry 1 - duty), then a",
             "* regenerator into its flip-flop load; the first trial at 50 %"]
    for k, n in enumerate(("a0", "a90", "a180", "a270")):
        lines += [f"v{k} s{k} 0 pulse(0 {vdd} {(k + 1) * per / 4:.5g} 20p 20p {0.5 * per - 20e-12:.6g} {per})",
                  f"x{k} 0 vdd s{k} k{k} INVx4_ASAP7_75t_R", f"Ck{k} k{k} 0 {{1f*wscale}}",
                  f"xr{k} k{k} cg {n} vdd 0 regen", f"xl{k} {n} 0 ckload"]
    lines += ["* clk's first edge at 1.9 ns, once the filter has settled (a decision on the start-up",
              "* transient stops the run at -40 C on a too-small time step)",
              f"vk sk 0 pulse({vdd} 0 1.9n 20p 20p 1.23n {DD_CLK:.4g})", "xk 0 vdd sk clk INVx4_ASAP7_75t_R",
              "Ck clk 0 {1f*wscale}", "xdd a0 a90 a180 a270 clk chop dd_out vdd 0 dd", "Cdo dd_out 0 1f",
              ".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1"]
    # The first trial is decided on clk's second edge, 4.4 ns (the filter has settled by the first, 1.9 ns,
    # seven of its slow time constants), and each decision is read DD_READ after its edge. The first decision
    # is not the comparator's steady one: it turns at a0 = 48.45 % where the second turns at 49.49 % (ss).
    # A decision leans to the one before it (tt: a source duty of 48.75 % read 1 after a 1, 0 after a 0),
    # so each trial is read after a decision of 1, as after the first decision of a run of its own: where
    # a trial read 0, the next edge decides at 50 + DD_SPAN % first. The run pauses at each read, the control
    # script sets the next duty on the four sources, and the next edge comes 2.5 ns later (the filter's
    # 0.28 ns pole settles a step of 3.5 % to 0.02 ppm). The reads fall 45 ps into the input's period, where
    # no source has an edge, so a changed width moves no edge already begun. The input's duty is that of
    # a0 itself, at the regenerator's output, in the last trial.
    pw = f"(1 - mid)*{per} - 20e-12"
    alters = [f"alter @v{s}[pulse] = [ 0 {vdd} {(s + 1) * per / 4:.5g} 20p 20p $&pw {per} ]" for s in range(4)]
    nxt = [f"let tn = tn + {DD_CLK:.4g}", "delete all", "stop when time = $&tn", "resume"]
    read = f"let o = v(dd_out)[length(time)-1] gt {vdd / 2}"
    tstop = DD_FIRST + DD_READ + 2 * (DD_STEPS - 1) * DD_CLK + 0.1e-9
    lines += [f"let lo = {0.5 - DD_SPAN}", f"let hi = {0.5 + DD_SPAN}", "let mid = 0.5",
              f"let tn = {DD_FIRST + DD_READ:.6g}", "stop when time = $&tn", f"tran 2p {tstop:.6g}"]
    for k in range(DD_STEPS):
        if k:
            lines += ["if o = 0", "let mid = hi_c", f"let pw = {pw}", *alters, *nxt, read,
                      f"echo dd_cond {c} {k} $&o", "end",
                      "let mid = (lo + hi)/2", f"let pw = {pw}", *alters, "let tm = tn", *nxt]
        else:
            lines += [f"let hi_c = {0.5 + DD_SPAN}"]
        lines += [read, f"echo dd_trial {c} {k} $&mid $&o", "if o = 1", "let hi = mid", "else", "let lo = mid", "end"]
    lines += [f"meas tran ar when v(a0)={vdd / 2} rise=2 td=$&tm",
              f"meas tran af when v(a0)={vdd / 2} fall=1 td=$&ar",
              f"let da = (af - ar)/{per}",
              "let th = (lo + hi)/2", "let tha = th + da - mid", f"echo dd_point {c} $&th $&tha"]
    lines += ["rusage everything", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def dd_stops(n_steps=DD_STEPS):
    """The detector deck's pauses: one a read, and one a decision at 50 + DD_SPAN % after a trial of 0."""
    return tuple(range(n_steps, 2 * n_steps))


def dd_parse(log_text, c):
    """The detector deck's threshold (th, th at a0) at chop c, after checking its decisions: DD_STEPS trials,
    a decision of 1 at 50 + DD_SPAN % after each trial of 0 but the last, and one pause a decision."""
    trials = parse_points(log_text, "dd_trial", 4, DD_STEPS)
    zeros = [int(k) for k, o in trials[:-1, [1, 3]] if o == 0]
    conds = [ln.split() for ln in log_text.splitlines() if ln.startswith("dd_cond ")]
    if [int(x[2]) - 1 for x in conds] != zeros or any(float(x[3]) != 1 for x in conds):
        raise FitError(f"dd: chop {c}: decisions at {50 + DD_SPAN * 100:.0f} % {conds} after the trials of 0 "
                       f"at {zeros}, each expected 1")
    met = sum(1 for ln in log_text.splitlines() if re.match(r"^\s*\d+\s*:\s*condition met: stop", ln))
    if met != DD_STEPS + len(zeros):
        raise FitError(f"dd: chop {c}: {met} pauses for {DD_STEPS + len(zeros)} decisions")
    return parse_points(log_text, "dd_point", 3, 1)[0]


def _run(make, workdir, name, stops=0, klu=True, timeout_s=2400):
    """Run a block deck, make(klu) its text: with KLU, and again on Sparse when KLU found no operating point
    (gastrel/ngspice.py judges the log: a singular matrix passes only when a gmin or source stepping
    completes right after it; a deck that pauses at `stop` must pause exactly `stops` times). The time-out
    leaves room for seven decks at once beside the other benches of a whole sign-off run."""
    log, wall, solver = ngspice.run_klu(make, workdir, name, timeout_s, stops=stops, klu=klu)
    print(f"# {name}: {wall:.1f} s, {solver}", flush=True)
    return log, wall


def _run_rx(vdd, f_in, band, vctrl, workdir, name):
    """A receiver deck at its step cap, and again at RX_STEP_RETRY where that run stops on a too small time
    step (ff, 1.6 GHz: at 3 ps the host driver's inner node stopped the run at 2.6 ns); the first run's log
    is kept as NAME_step.log."""
    try:
        return _run(lambda klu: rx_deck(vdd, f_in, band, vctrl, klu), workdir, name)
    except ngspice.SimulationError:
        log = Path(workdir) / f"{name}.log"
        if RX_STEP[f_in] <= RX_STEP_RETRY or not (log.exists() and re.search(r"timestep too small",
                                                                                  log.read_text(), re.I)):
            raise
        log.replace(log.with_name(f"{name}_step.log"))
        print(f"# {name}: time step too small at {RX_STEP[f_in] * 1e12:.1f} ps, again at "
              f"{RX_STEP_RETRY * 1e12:.1f} ps", flush=True)
        return _run(lambda klu: rx_deck(vdd, f_in, band, vctrl, klu, step=RX_STEP_RETRY), workdir, name)


def fit(workdir, corner, vdd):
    """Run the block decks at this corner (in workdir), at once, and fit the model's parameters."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    # longest first: the line's halves, then the detector's and the pump's decks; the receiver's two follow
    # the line's, at the band and vctrl where the line's fit locks at each frequency.
    # name: (deck for a solver, pauses, KLU first). KLU found no operating point for some line points at
    # 5/7 of vdd (ss bands 1 and 6, ff band 0), and a line deck runs on to its end before the fallback can
    # start, so the line runs on Sparse (KLU took 131.8 s against 135.3 s for its second half at tt).
    decks = {**{f"fit_line{h}": (lambda klu, b=bands: line_deck(vdd, b, klu), 0, False)
                for h, bands in enumerate(LINE_HALVES)},
             **{f"fit_dd{c}": (lambda klu, c=c: dd_deck(vdd, c, klu), dd_stops(), True) for c in (0, 1)},
             "fit_pump": (lambda klu: pump_deck(vdd, klu), 0, True),
             "fit_leak": (lambda klu: leak_deck(vdd, klu), 0, True)}
    with ThreadPoolExecutor(max_workers=FIT_JOBS) as pool:
        runs = {name: pool.submit(_run, make, workdir, name, stops, klu)
                for name, (make, stops, klu) in decks.items()}

        # line
        pts = np.vstack([parse_points(runs[f"fit_line{h}"].result()[0], "line_point", 7, len(bands) * LINE_POINTS)
                         for h, bands in enumerate(LINE_HALVES)])
        if np.any(pts[:, 2] > 1.5 * pts[:, 6]):
            raise FitError("line: a delay over 1.5 periods (a pulse lost in the line)")
        vc = line_points(vdd)
        delay = pts[:, 2].reshape(8, LINE_POINTS)
        shift = ((pts[:, 4] - pts[:, 3]) / 4).reshape(8, LINE_POINTS)
        regen = (pts[:, 5] - pts[:, 4]).reshape(8, LINE_POINTS)
        if (delay <= 0).any():
            raise FitError("line: a delay that is not positive")
        dcoef = np.array([fit_poly(vc, delay[b], LINE_DEGREE) for b in range(8)])
        scoef = np.array([fit_poly(vc, shift[b], 1) for b in range(8)])
        rcoef = np.array([fit_poly(vc, regen[b], 1) for b in range(8)])

        # receiver: at each frequency, at the band and vctrl where the fitted line locks
        rx_at = [lock_band(lambda b, v: np.polyval(dcoef[b], v), f, vdd) for f in RX_FREQS]
        for i, (f, (b, v)) in enumerate(zip(RX_FREQS, rx_at)):
            runs[f"fit_rx{i}"] = pool.submit(_run_rx, vdd, f, b, v, workdir, f"fit_rx{i}")
        logs = {name: job.result()[0] for name, job in runs.items()}
        wall = {name: job.result()[1] for name, job in runs.items()}

    # pump
    log = logs["fit_pump"]
    dc = pump_dc(workdir)
    q = parse_points(log, "pump_charge", 2, len(PUMP_TOFF))
    trst = parse_points(log, "pump_reset", 1, 1)[0, 0]
    # Charge over 8 cycles into the capacitor's top: fb late gives dn and a negative charge.
    i_cp, offset = pump_fit(q[:, 0], q[:, 1] / 8)
    c_loop = 500e-15 * float(os.environ.get("SIGNOFF_CSCALE", "1"))
    leak_v, leak_i = leak_dc(workdir, vdd)

    # receiver: ckr and d0 duty [frequency, ckr or d0, duty, code], and d0's high-time change against the
    # inverted input's
    duty = np.stack([rx_grid(parse_points(logs[f"fit_rx{i}"], "rx_point", 5, len(RX_DUTIES) * len(RX_CODES)),
                             rx_schedule(f)[1]) for i, f in enumerate(RX_FREQS)])
    if np.any(np.diff(duty, axis=3) <= 0):
        print("# rx: ckr or d0 duty is not monotonic in the code", flush=True)
    rshift = np.array([[rx_shift(duty[i, 1, k], 1.0 / f, d) for k, d in enumerate(RX_DUTIES)]
                       for i, f in enumerate(RX_FREQS)])

    # duty detector
    ddp = np.vstack([dd_parse(logs[f"fit_dd{c}"], c) for c in (0, 1)])
    # A bisection that never turned ends half a step inside its span: the threshold lies outside.
    edge = DD_SPAN * (1 - 2.0 ** -DD_STEPS) - 1e-9
    for c in (0, 1):
        if abs(ddp[c, 1] - 0.5) >= edge:
            raise FitError(f"dd: threshold at chop {c} outside 50 +-{DD_SPAN * 100:.1f} % of the source duty")
    th = (float(ddp[0, 2]), float(ddp[1, 2]))

    fits = Fits(corner=corner, vdd=vdd, vc_points=vc, delay=delay, pw_shift=shift, delay_coef=dcoef,
                shift_coef=scoef, pump_v=dc["time"], i_up=dc["iup"], i_dn=dc["idn"], i_pre=dc["ipre"],
                i_leak=dc["ileak"], i_cp=i_cp, pump_offset=offset, t_reset=trst, c_loop=c_loop,
                rx_codes=np.array(RX_CODES, dtype=float), rx_bands=tuple(b for b, _ in rx_at),
                rx_vc=np.array([v for _, v in rx_at]), rx_shift=rshift, rx_ckr=duty[:, 0], dd_threshold=th,
                regen_shift=regen, regen_coef=rcoef, leak_v=leak_v, i_leak_free=leak_i, wall=wall)
    fits.summary = summary(fits)
    return fits


def fit_with_logic(workdir, corner, vdd):
    """The fit (in workdir/fit) with the logic for d_cosim built beside it: (fits, cosim library)."""
    with ThreadPoolExecutor(max_workers=1) as pool:
        logic = pool.submit(build_logic, workdir)
        fits = fit(Path(workdir) / "fit", corner, vdd)
        return fits, logic.result()

def rx_summary(f):
    """The receiver fit's lines: its band and vctrl at each frequency, and at each input duty d0's duty at
    code 0 and the range each way, and ckr's duty at code 0."""
    out, c0 = [], list(f.rx_codes).index(0)
    for i, fr in enumerate(f.rx_freqs):
        tag = f"{fr / 1e9:.1f}".replace(".", "g")
        out += [f"fit_rx_{tag}_band = {f.rx_bands[i]}", f"fit_rx_{tag}_vctrl_v = {f.rx_vc[i]:.4f}"]
        for k, d in enumerate(f.rx_duties):
            s = f.rx_shift[i, k]
            n = f"fit_rx_{tag}_d{d * 100:.0f}"
            out += [f"{n}_duty0_pct = {100 * (1 - d + s[c0] * fr):.2f}",
                    f"{n}_range_pos_pct = {100 * (s[-1] - s[c0]) * fr:.2f}",
                    f"{n}_range_neg_pct = {100 * (s[0] - s[c0]) * fr:.2f}"]
            if f.rx_ckr is not None:
                out += [f"{n}_ckr_duty0_pct = {100 * f.rx_ckr[i, k, c0]:.2f}"]
    return out


def summary(f):
    """The fits as `name = value` lines."""
    out = []
    vm = f.vdd / 2
    for b in range(8):
        res = f.delay[b] - np.polyval(f.delay_coef[b], f.vc_points)
        out += [f"fit_dly_b{b}_lo_ps = {f.delay[b, 0] * 1e12:.2f}",
                f"fit_dly_b{b}_hi_ps = {f.delay[b, -1] * 1e12:.2f}",
                f"fit_kdl_b{b}_ps_per_v = {f.k_dl(b, vm) * 1e12:.1f}",
                f"fit_g_b{b} = {f.loop_gain(b, vm):.3f}",
                f"fit_shift_b{b}_pct_of_delay = {100 * f.stage_shift(b, vm) / (f.line_delay(b, vm) / 4):.3f}",
                f"fit_dly_b{b}_resid_ps = {np.abs(res).max() * 1e12:.3f}",
                f"fit_regen_b{b}_ps = {f.regen_at(b, vm) * 1e12:.2f}"]
    i_mid = f.pump_at(vm)
    win = (f.pump_v >= VC_LO * f.vdd) & (f.pump_v <= VC_HI * f.vdd)
    out += [f"fit_icp_ua = {f.i_cp * 1e6:.2f}",
            f"fit_iup_mid_ua = {np.interp(vm, f.pump_v, f.i_up) * 1e6:.2f}",
            f"fit_idn_mid_ua = {np.interp(vm, f.pump_v, f.i_dn) * 1e6:.2f}",
            f"fit_ipre_mid_ua = {np.interp(vm, f.pump_v, f.i_pre) * 1e6:.2f}",
            f"fit_ileak_max_na = {np.abs(f.i_leak[win]).max() * 1e9:.3f}",
            f"fit_ileak_free_mid_pa = {f.leak_at(vm) * 1e12:.2f}",
            f"fit_ileak_free_max_na = {max(abs(f.leak_at(v)) for v in np.linspace(VC_LO * f.vdd, VC_HI * f.vdd, 31)) * 1e9:.3f}",
            f"fit_pump_offset_ps = {f.pump_offset * 1e12:.3f}",
            f"fit_pfd_reset_ps = {f.t_reset * 1e12:.2f}",
            f"fit_pump_dc_over_charge = {i_mid / f.i_cp:.3f}",
            *rx_summary(f),
            f"fit_dd_threshold_c0_pct = {100 * f.dd_threshold[0]:.3f}",
            f"fit_dd_threshold_c1_pct = {100 * f.dd_threshold[1]:.3f}"]
    return "\n".join(out)


# ---------------------------------------------------------------------------------------------
# behavioural loop

CONTROLS = ("arm", "rx_on", "vc_preset", "cg", "chop", "band2", "band1", "band0",
            "tu5", "tu4", "tu3", "tu2", "tu1", "tu0", "td5", "td4", "td3", "td2", "td1", "td0",
            "locked", "cal_done", "cal_fail", "dcc_sat", "low_margin", "loss")
FLAGS = ("locked", "cal_done", "cal_fail", "dcc_sat", "low_margin", "loss")
ANALOG_CONTROLS = ("arm", "vc_preset", "cg", "chop", "band2", "band1", "band0",
                   "tu5", "tu4", "tu3", "tu2", "tu1", "tu0", "td5", "td4", "td3", "td2", "td1", "td0") + FLAGS


def _num(x):
    return f"{x:.6g}"


def _poly(coef, x):
    """Horner form of a polynomial for a B source."""
    expr = _num(coef[0])
    for c in coef[1:]:
        expr = f"({expr})*{x}+({_num(c)})"
    return expr


def _select(exprs, index):
    """Nested choice of one expression a band, by the band's index node."""
    out = exprs[-1]
    for b in range(len(exprs) - 2, -1, -1):
        out = f"({index} < {b + 0.5} ? {exprs[b]} : {out})"
    return out


def _pwl(x, xs, ys, scale=1.0):
    pairs = ", ".join(f"{_num(a)}, {_num(b * scale)}" for a, b in zip(xs, ys))
    return f"pwl({x}, {pairs})"


def loop_deck(fits, f_in, duty_in, static=None, vctrl0=None, drift=False, cosim_lib=None, fine_from=1.0):
    """The behavioural loop. static: control values (dict of CONTROLS) in place of the logic. The host clock
    is the file HOST_FILE in the run's folder (host_file). The fine step cap starts at fine_from (s), unless
    the control script places it."""
    vdd = fits.vdd
    h = vdd / 2
    period = 1.0 / f_in
    w_in = W_IN * vdd
    w_out = W_OUT
    vlo_fit = fits.vc_points[0] - 0.05
    vhi_fit = fits.vc_points[-1] + 0.05
    i_ref = 0.5 * float(np.interp(0.35, fits.pump_v, fits.i_up + fits.i_dn))
    k_pump = fits.i_cp / i_ref
    # The PFD's own up/dn mismatch during the reset pulse already moves the lock point.
    i_up_l = float(np.interp(0.35, fits.pump_v, fits.i_up))
    i_dn_l = float(np.interp(0.35, fits.pump_v, fits.i_dn))
    own = fits.t_reset * k_pump * (i_up_l - i_dn_l) / fits.i_cp
    t_off = fits.pump_offset - own
    l = [f"* gastrel behavioural loop, {fits.corner}, {f_in / 1e9:.3g} GHz, {duty_in * 100:.0f} % input",
         f"vdd vdd 0 {vdd}"]

    # input clock, inverted by the receiver's input stage (x): events from a file, so that no analog node
    # moves with it while the gate is shut
    l += ["* host clock inverted (x), digital: its edges are events, read from the run's folder",
          f"ax [x] xsrc", f'.model xsrc d_source(input_file="{HOST_FILE}")']

    # timer delay cell
    s_in = f"0.5*(1 + tanh((v(in) - {h})/{_num(w_in)}))"
    clr_r = f"0.5*(1 - tanh((v(in) - {_num(CLEAR_AT * vdd)})/{_num(CLEAR_W * vdd)}))"
    clr_f = f"0.5*(1 + tanh((v(in) - {_num((1 - CLEAR_AT) * vdd)})/{_num(CLEAR_W * vdd)}))"
    l += [".subckt dcell in out dr df",
          "* timers reach 1 V at the rise and fall delays (ns on dr, df) and are cleared while idle.",
          "* The input's state is a smooth step, so that a timer starts at the input's crossing and not at",
          "* the next time point. A timer is cleared only while the input sits near the opposite rail:",
          "* clearing it through the input's edge cost 0.7 ps a cell at 78 ps and 8 ps at 250 ps.",
          f"Cr r 0 1f", f"Br 0 r I = {s_in}*1e-6/max(v(dr), 1e-3) - {clr_r}*1e-4*v(r)",
          f"Cf f 0 1f", f"Bf 0 f I = (1 - {s_in})*1e-6/max(v(df), 1e-3) - {clr_f}*1e-4*v(f)",
          f"Bo out 0 V = {vdd}*({s_in}*0.5*(1 + tanh((v(r) - 1)/{w_out}))"
          f" + (1 - {s_in})*0.5*(1 - tanh((v(f) - 1)/{w_out})))",
          ".ends dcell"]

    # controls
    if static is not None:
        l += ["* controls held static"]
        for n in CONTROLS:
            l += [f"vs_{n} {n}_s 0 {vdd if static.get(n, 0) else 0}"]
        l += ["actl [" + " ".join(f"{n}_s" for n in CONTROLS) + "] [" + " ".join(CONTROLS) + "] adcb"]
    else:
        l += ["* logic: rtl/ctrl_cosim.sv through d_cosim (first node of a bracket: the vector's top bit)",
              f"vrst rst_s 0 pwl(0 0 {_num(4 * period)} 0 {_num(4 * period + 20e-12)} {vdd})",
              "arst [rst_s] [rst_n] adcb",
              "acos [rst_n lclk stby win_early win_late h1 h3 vc_lo vc_hi vs_lo vs_hi dd_out] ["
              + " ".join(CONTROLS) + "] ctrl",
              f".model ctrl d_cosim(simulation=\"{cosim_lib}\" delay=10p)"]
    l += ["actla [" + " ".join(ANALOG_CONTROLS) + "] [" + " ".join(f"{n}_a" for n in ANALOG_CONTROLS) + "] dacb",
          f"Bbidx bidx 0 V = 4*(v(band2_a) > {h}) + 2*(v(band1_a) > {h}) + (v(band0_a) > {h})",
          "Bcode code 0 V = " + " + ".join(f"{2 ** k}*(v(tu{k}_a) > {h})" for k in range(6)) + " - ("
          + " + ".join(f"{2 ** k}*(v(td{k}_a) > {h})" for k in range(6)) + ")"]

    # drift of the line after calibration
    if drift:
        margin = DRIFT_MARGIN * vdd
        rate = margin / DRIFT_RAMP
        l += ["* drift: the line's delay moves by the drift margin's worth of vctrl, starting DRIFT_WAIT after",
              "* cal_done, towards the nearer end of the window; ndir holds the sign, tdr counts seconds",
              "Cdir ndir 0 1p",
              f"Bdir 0 ndir I = v(cal_done_a) > {h} && abs(v(ndir)) < 1 ? (v(vctrl) > {h} ? -1e-3 : 1e-3) : 0",
              "Ctdr tdr 0 1p", f"Btdr 0 tdr I = v(cal_done_a) > {h} ? 1e-12 : 0",
              "Cdr ndrift 0 1p",
              f"Bdr 0 ndrift I = v(tdr) > {_num(DRIFT_WAIT)} && abs(v(ndrift)) < {_num(margin)} ? "
              f"{_num(rate * 1e-12)}*v(ndir) : 0"]
    else:
        l += ["vdrift ndrift 0 0"]

    # line
    vv = f"min(max(v(vctrl) + v(ndrift), {_num(vlo_fit)}), {_num(vhi_fit)})"
    dl = [_poly(c * 1e9 / 4, "vv") for c in fits.delay_coef]
    sh = [_poly(c * 1e9, "vv") for c in fits.shift_coef]
    rx_band, rx_vc, rx_table = fits.rx_table(f_in, duty_in)
    trim = (f"{_pwl('v(code)', fits.rx_codes, rx_table, 1e9)}*v(q)*4/"
            f"{_num(fits.line_delay(rx_band, rx_vc) * 1e9)}")
    rg = [_poly(c * 1e9, "vv()") for c in fits.regen_coef]
    l += ["* line: a quarter of the fitted S1-S4 delay a stage (ns), the fall later by the stage's duty shift",
          f".func vv() {{{vv}}}",
          f"Bq q 0 V = {_select(dl, 'v(bidx)').replace('vv', 'vv()')}",
          f"Bdf df 0 V = max(v(q) + {_select(sh, 'v(bidx)').replace('vv', 'vv()')}, 1e-3)",
          "* receiver and S0: d0's high time moves from the inverted input's by the fit at this input's duty",
          "* and nearer frequency, code by code, scaled by the line's delay against the delay at the fit's band",
          "* and vctrl (the trim stage is biased and loaded like a line stage); it is carried on S0's fall, which",
          "* has no stage shift of its own (the fit holds S0's)",
          f"Bdf0 df0 0 V = min(max(v(q) + {trim}, 1e-3), {_num(0.95e9 * duty_in * period)})",
          "* gate: rx_on retimed while x is low; ckf is the input's sense (not x); ckr's edges 20 ps",
          "aen rx_on xn zero zero en enb dlat", "ackg [x en] ckrd and2", "ackr [ckrd] [ckr] dacx",
          "xs0 ckr d0 q df0 dcell"]
    taps = ["d0", "d1", "d2", "d3", "d4"]
    for k in range(4):
        l += [f"xs{k + 1} {taps[k]} {taps[k + 1]} q df dcell"]
    l += ["* divider: lclk = ckf/8",
          "at1 one xn zero zero q1 q1b tff", "at2 one q1 zero zero q2 q2b tff",
          "at3 one q2 zero zero lclk lclkb tff"]

    # digital side
    l += ["aadc [d0 d1 d3 d4] [d0d d1d d3d d4d] adcb", "axn x xn dinv",
          "aone one pu", "azero zero pd",
          "* PFD: reset type, first ref edge after arm masked (dn arms only once mk is set)",
          "anarm arm narm dinv",
          "amk arm d0d zero narm mk mkb dff",
          "aup one d4d zero rst up upb dff",
          "adn mk d0d zero rst dn dnb dff",
          "aand [up dn] upd rstand", "aor [upd narm] rst or2",
          "apd [up dn] [up_a dn_a] dacf",
          "* pump: fitted static currents scaled to the measured charge per cycle, preset, the idle pump's",
          "* leakage without shunts (it alone moves vctrl in standby), and the rest of the zero-charge offset",
          "* as a steady current while armed",
          f"Bcp 0 vctrl I = {_num(k_pump)}*({_pwl('v(vctrl)', fits.pump_v, fits.i_up)}*v(up_a)"
          f" - {_pwl('v(vctrl)', fits.pump_v, fits.i_dn)}*v(dn_a))/{vdd}"
          f" - {_pwl('v(vctrl)', fits.pump_v, fits.i_pre)}*v(vc_preset_a)/{vdd}"
          f" + {_pwl('v(vctrl)', fits.leak_v, fits.i_leak_free)} + {_num(fits.i_cp * t_off / period)}*v(arm_a)/{vdd}",
          "Nlf vctrl lfm", f".model lfm loop_filter c_loop={_num(fits.c_loop)} v_hold={_num(h)}",
          "* window samplers (d4 against d0 +-DELTA) and harmonic samplers (d1, d3 at d0)",
          "ad4w d4d d4w dly_win", "ad0w d0d d0w dly_win",
          "aearly d4w d0d zero zero win_early web dff",
          "alate d0w d4d zero zero win_late wlb dff",
          "ah1 d1d d0d zero zero h1 h1b dff", "ah3 d3d d0d zero zero h3 h3b dff",
          "* window monitor: comparators on vctrl, sampled by lclk"]
    for n, frac in (("vc_lo", VC_LO), ("vc_hi", VC_HI), ("vs_lo", VS_LO), ("vs_hi", VS_HI)):
        v = frac * vdd
        l += [f"a{n}c [vctrl] [{n}_above] adc_{n}",
              f".model adc_{n} adc_bridge(in_low={_num(v - 1e-4)} in_high={_num(v + 1e-4)} "
              "rise_delay=1e-12 fall_delay=1e-12)"]
        if n.endswith("lo"):
            l += [f"a{n}i {n}_above {n}_cmp dinv", f"a{n}f {n}_cmp lclk zero zero {n} {n}_b dff"]
        else:
            l += [f"a{n}f {n}_above lclk zero zero {n} {n}_b dff"]
    l += ["* outputs (taps d1..d4 gated by cg, each widened by the regenerator's pulse-width change) and",
          "* duty detector: two 1 ns poles, threshold per chop",
          f"Bsum sp 0 V = v(cg_a)*((v(d1) + v(d2) + v(d3) + v(d4))/{4 * vdd}"
          f" + {_select(rg, 'v(bidx)')}*{_num(f_in * 1e-9)})",
          "Rp1 sp sp1 50k", "Cp1 sp1 0 20f", "Rp2 sp1 sp2 50k", "Cp2 sp2 0 20f",
          f"Bcmp cmp 0 V = v(sp2) > {vdd}*(v(chop_a) > {h} ? {_num(fits.dd_threshold[1])} : "
          f"{_num(fits.dd_threshold[0])}) ? {vdd} : 0",
          "acmp [cmp] [cmpd] adcb", "add cmpd lclk zero zero dd_out ddb dff"]

    # standby pin and step caps
    l += ["* standby pin: a pulse that the run's control script places (1 s: none in the run)",
          f"vstby stby_s 0 pulse(0 {vdd} 1 20p 20p {_num(STBY_TIME)} 2)", "astb [stby_s] [stby] adcb",
          "anstb stby nstby dinv",
          "* step caps: TMAX_CAL while the line runs or may run (rx_on, its retimed gate, arm or cg high, or",
          "* stby low), TMAX_FINE from fine_s (placed by the control script), none in standby",
          "abusy [rx_on en arm cg nstby] busy or5", "abusya [busy] [busy_a] dac1", "Rbusy busy_a 0 1k",
          f"vfine fine_s 0 pulse(0 1 {_num(fine_from)} 1p 1p 1 2)",
          "Ncrun busy_a capr", f".model capr step_cap tmax={_num(TMAX_CAL)}",
          "Ncfine fine_s capf", f".model capf step_cap tmax={_num(TMAX_FINE)}"]

    # models
    l += [f".model adcb adc_bridge(in_low={_num(h - 0.01)} in_high={_num(h + 0.01)} rise_delay=1e-12 fall_delay=1e-12)",
          f".model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)",
          f".model dacf dac_bridge(out_low=0 out_high={vdd} t_rise=2p t_fall=2p)",
          f".model dacx dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
          ".model dac1 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)",
          ".model and2 d_and(rise_delay=1e-12 fall_delay=1e-12)",
          ".model or5 d_or(rise_delay=1e-12 fall_delay=1e-12)",
          ".model pu d_pullup(load=1e-15)", ".model pd d_pulldown(load=1e-15)",
          ".model dinv d_inverter(rise_delay=1e-12 fall_delay=1e-12)",
          f".model rstand d_and(rise_delay={_num(max(1e-12, fits.t_reset - 3e-12))} fall_delay=1e-12)",
          ".model or2 d_or(rise_delay=1e-12 fall_delay=1e-12)",
          ".model dff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
          ".model tff d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)",
          ".model dlat d_dlatch(data_delay=1e-12 enable_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 "
          "rise_delay=1e-12 fall_delay=1e-12)",
          f".model dly_win d_buffer(rise_delay={_num(DELTA)} fall_delay={_num(DELTA)})"]
    vc0 = VC_LO * vdd if vctrl0 is None else vctrl0
    cells = [f"xs{k}" for k in range(5)]
    l += [f".ic v(vctrl)={_num(vc0)} " + " ".join(f"v({c}.f)=2" for c in cells)]
    return "\n".join(l)


def _control(tstop, tstep, vectors, events, stop_after=None, vdd=0.7, standby=None):
    """Transient, waveforms and digital events; with stop_after, the run ends that long after cal_done. With
    standby = (wait, relock, judged), stby rises `wait` after cal_done and stays high STBY_TIME, the fine
    step cap runs from FINE_LEAD before the judged cycles to their end (`judged` after RELOCK_SKIP), and the
    run ends `relock` after the wake. The step cap is the step_cap instances' (TMAX_FREE where none binds):
    tstep only sets the first step."""
    run = [f"tran {_num(tstep)} {_num(tstop)} 0 {_num(TMAX_FREE)} uic"]
    if stop_after is not None:
        if standby is not None:
            wait, relock, judged = standby
            place = [f"let t_sb = t_end + {_num(wait)}", f"let t_fine = t_sb + {_num(STBY_TIME + RELOCK_SKIP - FINE_LEAD)}",
                     f"alter @vstby[pulse] = [ 0 {vdd} $&t_sb 20p 20p {_num(STBY_TIME)} 2 ]",
                     f"alter @vfine[pulse] = [ 0 1 $&t_fine 1p 1p {_num(FINE_LEAD + judged)} 2 ]",
                     f"let t_end = t_sb + {_num(STBY_TIME + relock)}"]
        else:
            place = [f"let t_end = t_end + {_num(stop_after)}"]
        run = [f"stop when v(cal_done_a) > {vdd / 2}", *run,
               "let t_end = time[length(time) - 1]",
               f"if t_end < {_num(0.999 * tstop)}",
               *place, "delete all", "stop when time > $&t_end", "resume",
               "end"]
    return "\n".join([
        ".control", "pre_osdi loop_filter.osdi", "pre_osdi step_cap.osdi", "set num_threads=1", *run,
        "rusage everything",
        "set wr_singlescale", f"wrdata loop.dat {' '.join(vectors)}",
        *(f"eprint {e} > ev_{e}.txt" for e in events),
        ".endc", ".end"])


def _openvaf(source, out):
    proc = subprocess.run(["openvaf", str(source), "-o", str(out)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    if proc.returncode != 0 or not Path(out).exists():
        raise ngspice.SimulationError(f"openvaf failed on {Path(source).name}: {proc.stdout[-500:]}")
    return out


def compile_filter(workdir):
    """Compile the loop filter and the step cap with OpenVAF into the run's folder."""
    work = Path(workdir)
    _openvaf(ROOT / "model" / "step_cap.va", work / "step_cap.osdi")
    return _openvaf(ROOT / "model" / "loop_filter.va", work / "loop_filter.osdi")


def host_edges(f_in, duty_in, t_end, t0=0.1e-9, phase_step=0.0, t_step=None):
    """The inverted host clock x as (time, level) events up to t_end: x rises duty_in of a period after each
    input rise (the first at t0) and falls (1 - duty_in) of a period later. With a phase step, every edge
    at or after t_step comes phase_step later (t_step lies where x is low before and after the step)."""
    period = 1.0 / f_in
    out = [(0.0, 0)]
    k = 0
    while True:
        t_rise = t0 + duty_in * period + k * period
        t_fall = t_rise + (1.0 - duty_in) * period
        if t_step is not None and phase_step:
            t_rise += phase_step if t_rise >= t_step else 0.0
            t_fall += phase_step if t_fall >= t_step else 0.0
        if t_rise > t_end:
            return out
        out += [(t_rise, 1), (t_fall, 0)]
        k += 1


def host_file(workdir, f_in, duty_in, t_end, phase_step=0.0, t_step=None):
    """Write the host clock's events for d_source (HOST_FILE) into the run's folder."""
    edges = host_edges(f_in, duty_in, t_end, phase_step=phase_step, t_step=t_step)
    (Path(workdir) / HOST_FILE).write_text("".join(f"{t:.15e} {v}s\n" for t, v in edges))


def build_logic(workdir):
    """Build rtl/ctrl_cosim.sv and its modules for d_cosim with Verilator (vlnggen) in the run's folder."""
    work = Path(workdir) / "cosim"
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    sources = sorted(str(p) for p in (ROOT / "rtl").glob("*.sv"))
    t0 = time.time()
    proc = subprocess.run(["ngspice", "-b", VLNGGEN, *sources], cwd=work, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (work / "vlnggen.log").write_text(proc.stdout)
    # vlnggen names the library after the first .v source; with .sv sources only it writes ".so"
    lib = work / ".so"
    if proc.returncode != 0 or not lib.exists() or "%Error" in proc.stdout:
        raise ngspice.SimulationError(f"vlnggen failed; see {work / 'vlnggen.log'}")
    out = work / "ctrl_cosim.so"
    lib.rename(out)
    print(f"# logic built for d_cosim: {time.time() - t0:.1f} s", flush=True)
    return out


def read_events(path):
    """(time, value) pairs of a digital node from ngspice's eprint output."""
    rows = []
    for line in Path(path).read_text().splitlines():
        parts = line.split()
        if len(parts) == 2:
            try:
                t = float(parts[0])
            except ValueError:
                continue
            rows.append((t, parts[1]))
    if not rows:
        raise ngspice.SimulationError(f"{path}: no events")
    return rows


def level_at(events, t):
    """The digital value (1, 0, or None for unknown) of an event list at time t."""
    v = None
    for te, ve in events:
        if te > t:
            break
        v = {"1s": 1, "0s": 0, "1": 1, "0": 0}.get(ve[:2], {"1": 1, "0": 0}.get(ve[:1]))
    return v


def band_and_code(ev, t):
    """The band and the signed trim code that the logic drives at time t, from the event lists of its band
    bits (band0..band2) and trim words (tu0..tu5 up, td0..td5 down)."""
    band = sum(level_at(ev[f"band{k}"], t) << k for k in range(3))
    code = (sum(level_at(ev[f"tu{k}"], t) << k for k in range(6))
            - sum(level_at(ev[f"td{k}"], t) << k for k in range(6)))
    return band, code


def first_rise(events, after=0.0):
    prev = None
    for te, ve in events:
        val = ve[:1]
        if te >= after and val == "1" and prev != "1":
            return te
        prev = val
    return None


@dataclass
class Calibration:
    f_in: float
    duty_in: float
    band: int
    code: int
    vctrl: float
    locked: int
    cal_done: int
    cal_fail: int
    low_margin: int
    loss: int
    t_lock: float                      # first lock after reset, s (nan if none)
    t_cal: float                       # cal_done, s (nan if none)
    duty_pred: float                   # worst |duty - 50 %| of the four outputs at the code, model
    duty_taps: list                    # duty of the outputs over the last cycles (d1..d4 + regenerator), model
    spe: float                         # mean phase error over the last 32 cycles, s
    phase_error: np.ndarray            # d4 rise minus nearest d0 rise, s, each cycle
    t_phase: np.ndarray                # time of each d4 rise
    drift_held: int = -1               # drift case: lock held through it (1), lost (0), not run (-1)
    wall: float = 0.0
    points: int = 0
    relock: "Relock" = None            # standby and wake after the cold start (and drift), if run


@dataclass
class Relock:
    t_stby: float                      # stby rises, s
    t_wake: float                      # stby falls, s
    vc_entry: float                    # vctrl as stby rises, V
    vc_wake: float                     # vctrl as stby falls, V
    leak: float                        # the idle pump's leakage at vc_entry (no shunts), A
    wake_to_arm: float                 # reference cycles from stby's fall to arm's rise
    wake_to_lock: float                # s from stby's fall to the lock flag (nan if none in the run)
    err: np.ndarray                    # phase error of the N_RELOCK judged cycles from RELOCK_SKIP after the wake, s
    locked: int                        # lock flag at the run's end
    loss: int                          # loss flag at the run's end
    points: int                        # time points while stby is high


def relock_errors(t_ref, t_fb, t_from, n):
    """Phase errors (d4 rise minus nearest d0 rise) of the first n d4 rises at or after t_from, pairing only
    edges from half a period before t_from on; fewer than n is an error."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_fb = np.asarray(t_fb, dtype=float)
    ref = t_ref[t_ref >= t_from - 0.5 * np.median(np.diff(t_ref))] if t_ref.size > 1 else t_ref
    pairs = measure.pair_edges(ref, t_fb[t_fb >= t_from])
    if pairs.err.size < n:
        raise ngspice.SimulationError(f"relock: {pairs.err.size} phase errors after the wake, expected {n}")
    return pairs.err[:n]


N_SPE = 32


def _cal_times(f_in, drift):
    """Longest run and the time kept after cal_done, s."""
    lclk = 8.0 / f_in
    after = 100 * lclk + (DRIFT_WAIT + DRIFT_RAMP if drift else 0.0)
    return 1000 * lclk + after, after


def calibrate(fits, f_in, duty_in, workdir, drift=False, tstop=None, cosim_lib=None, standby=False):
    """Cold start through the logic (d_cosim): band search, lock, enable, DCC search; the drift case after it;
    with standby, stby high for STBY_TIME where the run would have ended, and the relock after it."""
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    compile_filter(work)
    lib = cosim_lib or build_logic(work)
    t_max, after = _cal_times(f_in, drift)
    judged = (N_RELOCK + 2) / f_in
    relock = max(RELOCK_SKIP + judged, RELOCK_LCLK * 8 / f_in)
    if standby:
        t_max += STBY_TIME + relock + 1e-9
    tstop = tstop or t_max
    deck = loop_deck(fits, f_in, duty_in, drift=drift, cosim_lib=str(lib))
    host_file(work, f_in, duty_in, tstop)
    vectors = ["v(d0)", "v(d1)", "v(d2)", "v(d3)", "v(d4)", "v(vctrl)"]
    events = ["locked", "cal_done", "cal_fail", "low_margin", "loss", "band2", "band1", "band0", "arm", "cg"]
    events += [f"tu{k}" for k in range(6)] + [f"td{k}" for k in range(6)]
    events += ["stby", "rx_on"] if standby else []
    deck += "\n" + _control(tstop, TMAX_CAL, vectors, events, stop_after=after, vdd=fits.vdd,
                            standby=(after, relock + 1e-9, judged) if standby else None)
    name = f"cal_{f_in / 1e9:.1f}g".replace(".", "p")
    # The run pauses twice, at cal_done and at the time kept after it. A calibration without cal_done (the
    # logic's cal_fail, or none) pauses none and runs to the end: it is returned as it ended, not raised.
    log, wall = ngspice.run(deck, work, name, timeout_s=3000, stops=(2, 0))
    points = ngspice.time_points(log)
    print(f"# {name}: {wall:.1f} s, {points} time points", flush=True)
    w = measure.read_wrdata(work / "loop.dat", ["d0", "d1", "d2", "d3", "d4", "vctrl"], single_scale=True)
    t = w["time"]
    ev = {e: read_events(work / f"ev_{e}.txt") for e in events}
    t_cal = first_rise(ev["cal_done"])
    t_need = tstop if t_cal is None else min(tstop, t_cal + after)
    ngspice.check_reached(t[-1], t_need, name)
    end = t[-1]
    h = fits.vdd / 2
    r0 = measure.edges(t, w["d0"], h, "rise")
    r4 = measure.edges(t, w["d4"], h, "rise")
    rel = None
    if standby and t_cal is not None:
        rel = _relock(fits, f_in, t, w, ev, r0, r4, relock, name)
        # the cold start's figures are read where stby rises
        end = rel.t_stby
    t_lock = first_rise(ev["locked"])
    t_judge = end if not drift or t_cal is None else min(end, t_cal + DRIFT_WAIT)
    # The band and the trim code are the searches' result, read at cal_done: after it the logic's duty
    # tracking applies short trial codes between the applied code, so a later read could catch a trial.
    band, code = band_and_code(ev, end if t_cal is None else t_cal)
    vctrl = float(np.interp(t_judge, t, w["vctrl"]))
    r0, r4 = r0[r0 <= end], r4[r4 <= end]
    try:
        pairs = measure.pair_edges(r0, r4)
        err, t_err = pairs.err, pairs.t_fb
    except ValueError:
        if t_cal is not None:
            raise
        # no cal_done: the logic may have stopped the line (cal_fail turns the receiver off)
        err, t_err = np.array([]), np.array([])
    before = err[t_err <= t_judge]
    spe = float(before[-N_SPE:].mean()) if before.size >= N_SPE else float("nan")
    duty_taps = []
    rho = fits.regen_at(band, vctrl) * f_in
    for n in ("d1", "d2", "d3", "d4"):
        try:
            duty_taps.append(measure.duty(t, w[n], h, t_from=t_judge - N_SPE / f_in, t_to=t_judge).mean + rho)
        except ValueError:
            duty_taps.append(float("nan"))
    pred = fits.output_duty(code, band, vctrl, f_in, duty_in)
    duty_pred = max(abs(d - 0.5) for d in pred)
    held = -1
    if drift:
        after = ev["locked"]
        held = int(t_cal is not None and all(level_at(after, x) == 1 for x in np.linspace(t_cal, end, 200))
                   and level_at(ev["loss"], end) == 0)
    return Calibration(f_in=f_in, duty_in=duty_in, band=band, code=code, vctrl=vctrl,
                       locked=level_at(ev["locked"], t_judge) or 0, cal_done=level_at(ev["cal_done"], t_judge) or 0,
                       cal_fail=level_at(ev["cal_fail"], end) or 0, low_margin=level_at(ev["low_margin"], end) or 0,
                       loss=level_at(ev["loss"], end) or 0,
                       t_lock=t_lock if t_lock is not None else float("nan"),
                       t_cal=t_cal if t_cal is not None else float("nan"),
                       duty_pred=duty_pred, duty_taps=duty_taps, spe=spe, phase_error=err, t_phase=t_err,
                       drift_held=held, wall=wall, points=points, relock=rel)


def _relock(fits, f_in, t, w, ev, r0, r4, relock, name):
    """The standby's and the relock's figures of a calibration run with standby (r0, r4: d0's and d4's rises)."""
    t_sb = first_rise(ev["stby"])
    t_wake = None if t_sb is None else next((te for te, ve in ev["stby"] if te > t_sb and ve[:1] == "0"), None)
    if t_wake is None:
        raise ngspice.SimulationError(f"{name}: stby did not rise and fall")
    ngspice.check_reached(t[-1], t_wake + relock, name)
    t_arm = first_rise(ev["arm"], after=t_wake)
    t_lock = first_rise(ev["locked"], after=t_wake)
    err = relock_errors(r0, r4, t_wake + RELOCK_SKIP, N_RELOCK)
    vc_entry = float(np.interp(t_sb, t, w["vctrl"]))
    return Relock(t_stby=t_sb, t_wake=t_wake, vc_entry=vc_entry, vc_wake=float(np.interp(t_wake, t, w["vctrl"])),
                  leak=fits.leak_at(vc_entry),
                  wake_to_arm=float("nan") if t_arm is None else (t_arm - t_wake) * f_in,
                  wake_to_lock=float("nan") if t_lock is None else t_lock - t_wake, err=err,
                  locked=level_at(ev["locked"], t[-1]) or 0, loss=level_at(ev["loss"], t[-1]) or 0,
                  points=int(np.count_nonzero((t > t_sb) & (t < t_wake))))


T_RESP_MAX = 1e-12


def response(fits, band, code, vctrl0, f_in, duty_in, workdir, phase_step_s=0.0, t_step=None, n_cycles=40):
    """Phase error of each reference cycle (d4 rise minus nearest d0 rise, s) with the controls static
    (arm = rx_on = cg = 1): from vctrl0, and with an input phase step at t_step when phase_step_s != 0."""
    work = Path(workdir)
    work.mkdir(parents=True, exist_ok=True)
    compile_filter(work)
    period = 1.0 / f_in
    t_step = 4 * period if t_step is None else t_step
    if phase_step_s:
        # move the switch into the low phase of both clocks (x high is the input low)
        k = np.floor((t_step - 0.1e-9) / period)
        t_step = 0.1e-9 + k * period + 0.5 * duty_in * period + 0.5 * phase_step_s
    static = dict(arm=1, rx_on=1, cg=1)
    for k in range(3):
        static[f"band{k}"] = (band >> k) & 1
    up, dn = (code, 0) if code >= 0 else (0, -code)
    for k in range(6):
        static[f"tu{k}"] = (up >> k) & 1
        static[f"td{k}"] = (dn >> k) & 1
    tstop = t_step + (n_cycles + 3) * period
    deck = loop_deck(fits, f_in, duty_in, static=static, vctrl0=vctrl0, fine_from=0.0)
    host_file(work, f_in, duty_in, tstop, phase_step=phase_step_s, t_step=t_step if phase_step_s else None)
    deck += "\n" + _control(tstop, T_RESP_MAX, ["v(d0)", "v(d4)", "v(vctrl)"], [])
    log, wall = ngspice.run(deck, work, "response", timeout_s=1200)
    w = measure.read_wrdata(work / "loop.dat", ["d0", "d4", "vctrl"], single_scale=True)
    t = w["time"]
    ngspice.check_reached(t[-1], tstop, "response")
    h = fits.vdd / 2
    pairs = measure.pair_edges(measure.edges(t, w["d0"], h, "rise"), measure.edges(t, w["d4"], h, "rise"))
    start = t_step if phase_step_s else 0.0
    err = pairs.err[pairs.t_fb >= start][:n_cycles]
    if err.size < n_cycles:
        raise ngspice.SimulationError(f"response: {err.size} phase errors, expected {n_cycles}")
    return list(err)
