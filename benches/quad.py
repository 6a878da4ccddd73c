"""Bench quad: quadrature spacing under threshold mismatch"""
import concurrent.futures
import math
import os
import queue
import subprocess
import threading
import time
from pathlib import Path

import numpy as np

from gastrel import benchdeck, cputime, flatten, lockpoint, measure, mismatch, ngspice

ROOT = Path.cwd()

FREQS = (3.2e9, 1.6e9)
JOBS = int(os.environ.get("GASTREL_JOBS", "2"))   # ngspice runs at once
# time step cap at each corner, each checked against 1 ps (the faster edges at ff need a finer one)
STEP_CAP = {"tt": 3e-12, "ss": 3e-12, "ff": 2.5e-12}
STEP = 2e-12                # set by main from the corner, or from QUAD_STEP
OFFSET = 2e-12              # static phase error d0 -> d4 either side of T
DV_SLOPE = 0.015            # nominal second point, V from the lock vctrl towards one period
DV_MIN = 0.004              # least vctrl step between a seed's two points
FAR = 6e-12                 # a seed's second point this far from T takes a third
SETTLE = 2                  # periods after the first d4 edge before the spacing is read
MEASURE = 3                 # periods averaged
SETTLE_STEP = 1.0e-9        # after a vctrl step: the receiver and line settle to 0.003 ps (tt)
TAIL = 0.15e-9              # record kept past half a period after the last read spacing
TAPS = ("d0", "d1", "d2", "d3", "d4")
OUTS = mismatch.PHASES
REGENS = {"rclk0": "d4", "rclk90": "d1", "rclk180": "d2", "rclk270": "d3"}

# Instances that carry offsets: (path, cell). The host's driver and the pump's input device stand in
# for blocks outside the part and stay nominal.
INSTANCES = ([("xrx", "rx"), ("xbias", "bias"), ("xdl", "dline")]
             + [(f"x{o}", "regen") for o in OUTS] + [("xrd1", "sonand2"), ("xrd2", "sonand2")]
             + [(f"xtl{d}{k}", "tapload") for d in TAPS for k in "ab"])


def instance_lines(names):
    """The bench's block instances, each on its own copy (mismatch.netlist's names)."""
    rx_ports = (["ckin", "rx_on"] + [f"trim_up{i}" for i in range(5, -1, -1)]
                + [f"trim_dn{i}" for i in range(5, -1, -1)]
                + ["vbn", "vbp", "band2", "band1", "band0", "ckf", "ckr", "vdd", "0"])
    lines = [f"xrx {' '.join(rx_ports)} {names['xrx']}",
             f"xbias vctrl vbn vbp ibias vdd 0 {names['xbias']}",
             f"xdl ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd 0 {names['xdl']}"]
    lines += [f"x{o} {tap} vdd {o} vdd 0 {names['x' + o]}" for o, tap in REGENS.items()]
    lines += [f"xrd{k} d0 0 rdp{k} rdn{k} vdd 0 {names[f'xrd{k}']}" for k in (1, 2)]
    lines += [f"xtl{d}{k} {d} vdd 0 {names[f'xtl{d}{k}']}" for d in TAPS for k in "ab"]
    return "\n".join(lines)


def deck(vdd, f_in, band, vc, copies, names, tag, klu=True):
    """The bench's deck; its transient is started and stepped through the session (Session)."""
    return f"""* gastrel quad {tag}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/blocks/ckload.sp
{copies}
* nodes between off devices (band capacitors, trim legs) have no DC path: 1 GOhm shunts, as the rx bench
* (with 10 GOhm, KLU found no operating point for some offsets; the figures moved by 0.02 ps)
.option rshunt=1e9
* KLU: the same figures as the default Sparse solver in about half the time (the bench guide, The mismatch
* bench); a deck whose operating point KLU does not find runs again on Sparse
{".option klu" if klu else "* Sparse: KLU found no operating point"}
vdd vdd 0 {vdd}
{benchdeck.host_clock(vdd, f_in, 0.5, "0")}
* receiver at code 0 with a 50 % input: d0 runs at 48.4-48.6 % (tt, nominal)
vrxon rx_on 0 {vdd}
vctrl vctrl 0 {vc:.5f}
{benchdeck.code_sources({"band": band, "trim": 0}, vdd)}
{instance_lines(names)}
* the pump's diode-connected input device, which takes the bias's ibias (OSDI instances are N...)
Nibias ibias ibias 0 0 nmos_lvt l=20n nfin=2
* wire loads on the nets between blocks, as in the analog top
Cckf ckf 0 {{1f*wscale}}
Cckr ckr 0 {{1f*wscale}}
Cvbn vbn 0 {{1f*wscale}}
Cvbp vbp 0 {{1f*wscale}}
Crd1 rdp1 0 {{cwire*wscale}}
Crd2 rdn1 0 {{cwire*wscale}}
Crd3 rdp2 0 {{cwire*wscale}}
Crd4 rdn2 0 {{cwire*wscale}}
{benchdeck.output_loads("0")}
.control
pre_osdi {ngspice.OSDI}
set num_threads=1
set noaskquit
.endc
.end
"""


class ShortRecord(ngspice.SimulationError):
    """A run that ended before the output spacing could be read."""


def measure_run(path, vdd, f_in, t_from=None):
    """Line delay d0 -> d4, pair errors at the outputs, stage delays and regenerator delays of one point, read
    over MEASURE periods from t_from (by default SETTLE periods after the first d4 edge)."""
    T = 1 / f_in
    half = vdd / 2
    w = measure.read_wrdata(path, list(TAPS + OUTS))
    t = w["time"]
    r = {n: measure.edges(t, w[n], half, "rise") for n in TAPS + OUTS}
    if len(r["d4"]) < 1:
        raise ShortRecord(f"{path}: no rising edge at d4")
    if t_from is None:
        t_from = r["d4"][0] + SETTLE * T
    t_to = t_from + MEASURE * T
    # the last 270 -> 0 spacing read ends about T/4 after t_to
    if t[-1] < t_to + T / 2:
        raise ShortRecord(f"{path}: the record ends {(t_to + T / 2 - t[-1]) * 1e12:.0f} ps before the last "
                          f"spacing is read")
    try:
        pairs = mismatch.spacing_errors(w, T, half, t_from, t_to, periods_min=MEASURE)
    except ValueError as exc:
        raise ValueError(f"{path}: {exc}") from exc
    d0 = r["d0"][(r["d0"] >= t_from - T) & (r["d0"] <= t_to)]

    def after(name, k):
        """Mean delay from d0's rises to the k-th following rise of `name`."""
        e = r[name]
        j = np.searchsorted(e, d0, side="right") + k - 1
        ok = j < e.size
        return float(np.mean(e[j[ok]] - d0[ok]))

    d4 = r["d4"][(r["d4"] >= t_from) & (r["d4"] <= t_to + T)]
    line = T + float(np.mean(measure.phase_error(d0, d4)))
    # taps within one period after d0: stage k's delay is tap k less tap k-1
    tap = {n: after(n, 1) for n in TAPS[1:4]}
    tap["d4"] = line
    stages = {f"s{k}": tap[f"d{k}"] - (tap[f"d{k - 1}"] if k > 1 else 0.0) for k in range(1, 5)}
    regen = {}
    for o, tp in REGENS.items():
        e, src = r[o], r[tp]
        src = src[(src >= t_from - T) & (src <= t_to)]
        j = np.searchsorted(e, src, side="right")
        ok = j < e.size
        regen[o] = float(np.mean(e[j[ok]] - src[ok]))
    duty = {o: measure.duty(t, w[o], half, t_from, t_to + T).mean for o in OUTS}
    return {"line": line, "pairs": pairs, "stages": stages, "regen": regen, "duty": duty, "t_end": float(t[-1]),
            "d4_first": float(r["d4"][0]), "t_from": float(t_from)}


class Session:
    """ngspice in pipe mode on one deck. Commands go in a batch at a time and each batch's output is read up to
    an echoed marker, so a transient can pause at a stop time, take an alter and resume. The whole log is
    kept in `name`.log and each batch is checked as ngspice.run checks a log."""

    MARK = "@@quad-batch-done"

    def __init__(self, deck_text, work, name, timeout_s):
        self.work = Path(work)
        self.name = name
        self.text = []
        (self.work / f"{name}.sp").write_text(deck_text)
        self.t0 = time.time()
        self.deadline = self.t0 + timeout_s
        self.timeout_s = timeout_s
        self.proc = subprocess.Popen(["ngspice", "-p", f"{name}.sp"], cwd=self.work, stdin=subprocess.PIPE,
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True,
                                     env=dict(os.environ, OMP_NUM_THREADS="1"))
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()

    def _read(self):
        for ln in self.proc.stdout:
            self.lines.put(ln)
        self.lines.put(None)

    def _fail(self, message):
        self.close(kill=True)
        raise ngspice.SimulationError(f"{self.name}: {message} (see {self.work / self.name}.log)")

    def send(self, *commands, stops=0):
        """Run the commands; `stops` is the number of stop conditions they must meet. Returns their output."""
        try:
            self.proc.stdin.write("".join(f"{c}\n" for c in commands) + f"echo {self.MARK}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            self._fail("ngspice ended before its commands were sent")
        chunk = []
        while True:
            try:
                ln = self.lines.get(timeout=max(self.deadline - time.time(), 0.01))
            except queue.Empty:
                self._fail(f"ngspice did not finish within {self.timeout_s} s")
            if ln is None:
                self._fail("ngspice ended before its commands finished")
            self.text.append(ln)
            if ln.strip() == self.MARK:
                break
            chunk.append(ln)
        out = "".join(chunk)
        bad = ngspice.fatal_lines(out, stops)
        if bad:
            self._fail(bad[0])
        return out

    def close(self, kill=False):
        """End ngspice and write the log. Returns the wall seconds since the start."""
        if self.proc.poll() is None:
            if kill:
                self.proc.kill()
            else:
                try:
                    self.proc.stdin.write("quit\n")
                    self.proc.stdin.close()
                except (BrokenPipeError, OSError):
                    pass
            try:
                self.proc.wait(timeout=60)
            except subprocess.TimeoutExpired:
                self.proc.kill()
                self.proc.wait()
        (self.work / f"{self.name}.log").write_text("".join(self.text))
        if not kill and self.proc.returncode != 0:
            raise ngspice.SimulationError(f"{self.name}: ngspice exited {self.proc.returncode}")
        return time.time() - self.t0

    def log(self):
        return "".join(self.text)


def exact(t):
    """A stop time as ngspice is given it (seven digits)."""
    return float(f"{t:.6e}")


def stepped_run(vdd, f_in, band, vc, subckts, offsets, tag, work, t_a, next_vc):
    """One transient with the given threshold offsets ({device: V}), read at one or more vctrl points.

    The first point runs from the operating point to t_a and is read as a run of its own; a record too short
    for the spacing (a seed whose first pulses come later than the nominal's) runs on 1.5 periods and is read
    again. next_vc(points) then gives the next point's vctrl, or None to stop. At each step vctrl is altered
    at a pause, and the point is read from the first edge that enters the line SETTLE_STEP after it, over
    MEASURE periods. Returns the points' figures in order."""
    T = 1 / f_in
    seg = SETTLE_STEP + (1 + MEASURE + 0.5) * T + TAIL
    t_a = exact(t_a)
    t_stop = t_a + 1.5 * T + 2 * seg + 0.1e-9
    vecs = " ".join(f"v({n})" for n in TAPS + OUTS)
    copies, names = mismatch.netlist(subckts, INSTANCES, offsets)
    for klu in (True, False):
        run = Session(deck(vdd, f_in, band, vc, copies, names, tag, klu), work, tag,
                      timeout_s=1800 if klu else 2400)
        try:
            run.send(f"stop when time >= {t_a:.6e}", f"tran {STEP:.3g} {t_stop:.6e}", stops=1)
            break
        except ngspice.SimulationError:
            if not klu or not ngspice.no_operating_point(run.log()):
                raise
            print(f"{tag}: no operating point with KLU, again with Sparse", flush=True)

    # a stop is met at the first time point at or past its time (`stop when time = t` needs a point on t)
    def read(k, t_end, t_from=None):
        path = work / f"{tag}_{k}.dat"
        run.send(f"wrdata {path.name} {vecs}")
        m = measure_run(path, vdd, f_in, t_from)
        if not t_end - 1e-15 <= m["t_end"] <= t_end + STEP:
            raise ngspice.SimulationError(f"{tag}: the transient paused at {m['t_end']:.4g} s, not {t_end:.4g} s")
        return m

    points = []
    try:
        try:
            m = read(0, t_a)
        except ShortRecord as exc:
            print(f"{tag}: {exc}; on 1.5 periods longer", flush=True)
            t_a = exact(t_a + 1.5 * T)
            run.send("delete all", f"stop when time >= {t_a:.6e}", "resume", stops=1)
            m = read(0, t_a)
        points.append(dict(m, vc=vc))
        while (vc := next_vc(points)) is not None:
            if len(points) > 2:
                raise ValueError(f"{tag}: more than three points in one run")
            t = points[-1]["t_end"]
            t_next = exact(t + seg)
            run.send(f"alter vctrl dc = {vc:.5f}", "delete all", f"stop when time >= {t_next:.6e}", "resume",
                     stops=1)
            m = read(len(points), t_next, t_from=t + SETTLE_STEP + T)
            points.append(dict(m, vc=vc))
        count = ngspice.time_points(run.send("rusage everything"))
    except BaseException:
        run.close(kill=True)
        raise
    wall = run.close()
    for m in points:
        m.update(wall=wall, points=count, tstop=t_a)
    return points


def combine(a, b, d_target):
    """Figures at line delay d_target from runs a and b."""
    out = {"pairs": mismatch.at_delay(a["line"], a["pairs"], b["line"], b["pairs"], d_target)}
    for key in ("stages", "regen", "duty"):
        out[key] = mismatch.at_delay(a["line"], a[key], b["line"], b[key], d_target)
    return out


# The loop sets d0 -> d4 to one period for each seed's own mismatch, so each seed is read at two vctrl values:
# the nominal line's vctrl for T, then the vctrl that the nominal slope says brings this seed's line to T.
# Each pair's spacing error is read on the straight line between the two points at T - 2 ps and T + 2 ps (the
# static phase error allowed). Two points serve because the errors are linear in the line's delay over the
# few picoseconds between them, and the second point mostly lands within 2 ps of T; a full search would cost
# runs for no change in the figure. Where the line bends and the second point lands more than 6 ps from T,
# a third point one secant step on takes the place of the farther one. The points are steps of vctrl in one
# transient, so a seed pays one operating point and one start-up. One point a seed, read along the nominal's
# slopes, read 0.06 to 0.53 % of T low at tt (the quadrature note) and is not used.
def seed_job(vdd, f_in, band, vc0, slope, subckts, devs, sigvt, seed, work, t_a):
    """The points of one seed at one frequency and its figures at T - 2 ps and T + 2 ps."""
    T = 1 / f_in
    tag = f"f{f_in / 1e9:.1f}".replace(".", "p") + f"_s{seed}"
    offsets = mismatch.draw(devs, sigvt, seed)

    def next_vc(points):
        a = points[0]
        dv = (T - a["line"]) / slope
        if abs(dv) < DV_MIN:
            dv = DV_MIN if dv >= 0 else -DV_MIN
        if len(points) == 1:
            return vc0 + dv
        b = points[1]
        if len(points) == 2 and abs(b["line"] - T) > FAR:
            # the line bends over a wide step: one secant step more, and the two points nearest T
            return b["vc"] + (T - b["line"]) * dv / (b["line"] - a["line"])
        return None

    points = stepped_run(vdd, f_in, band, vc0, subckts, offsets, tag, work, t_a, next_vc)
    text = ", ".join(f"{m['line'] * 1e12:.2f} ps at {m['vc']:.4f} V" for m in points)
    print(f"{tag}: line {text} (T {T * 1e12:.2f} ps); one run, {points[0]['points']} points in "
          f"{points[0]['wall']:.0f} s", flush=True)
    a, b = sorted(points, key=lambda m: abs(m["line"] - T))[:2] if len(points) > 2 else points
    at = {off: combine(a, b, T + off) for off in (-OFFSET, OFFSET)}
    return {"seed": seed, "f": f_in, "a": a, "b": b, "at": at}


def main():
    global STEP
    corner, vdd, work = benchdeck.command_env()
    STEP = float(os.environ.get("QUAD_STEP", STEP_CAP[corner]))
    sigvt = float(os.environ["SIGNOFF_SIGVT"])
    nseeds = int(float(os.environ["SIGNOFF_NSEEDS"]))
    seeds = [int(s) for s in os.environ["QUAD_SEEDS"].split(",")] if "QUAD_SEEDS" in os.environ \
        else list(range(1, nseeds + 1))
    t0 = time.time()
    print(f"quad at {corner}: sigvt {sigvt * 1e3:.1f} mV a fin, seeds {seeds[0]}..{seeds[-1]}, "
          f"step {STEP * 1e12:.1f} ps", flush=True)
    subckts = flatten.read_files(os.environ["SIGNOFF_NETLIST"], ROOT / "blocks/dline.sp",
                                 ROOT / "blocks/regen.sp")
    devs = mismatch.devices(subckts, INSTANCES)
    print(f"quad: {len(devs)} transistors with offsets", flush=True)

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        locks = dict(zip(FREQS, pool.map(lambda f: lockpoint.find_lock(work, vdd, f, f"lock{f / 1e9:.1f}"
                                                                       .replace(".", "p")), FREQS)))
    t_lock = time.time() - t0
    for f, (band, vc, d, low) in locks.items():
        print(f"quad_band_{f / 1e9:.1f}ghz = {band}".replace(".", "g", 1))
        print(f"quad_vctrl_{f / 1e9:.1f}ghz = {vc:.4f}".replace(".", "g", 1))
        print(f"quad: {f / 1e9:.1f} GHz: band {band}, vctrl {vc:.4f} V (line alone {d * 1e12:.2f} ps)"
              f"{', low_margin' if low else ''}", flush=True)

    # nominal: the slope of the line's delay in vctrl
    def nominal(f):
        band, vc, _, _ = locks[f]
        tag = f"f{f / 1e9:.1f}".replace(".", "p") + "_s0"
        zero = mismatch.draw(devs, 0.0, 0)
        T = 1 / f
        # the receiver's first pulse takes up to about 0.5 ns at ss (band 4 at 1.6 GHz)
        t_a = 0.7e-9 + (SETTLE + MEASURE + 2) * T

        def next_vc(points):
            if len(points) > 1:
                return None
            return vc - DV_SLOPE if points[0]["line"] > T else vc + DV_SLOPE

        a, b = stepped_run(vdd, f, band, vc, subckts, zero, tag, work, t_a, next_vc)
        dv = b["vc"] - vc
        slope = (b["line"] - a["line"]) / dv
        if not slope > 0:
            raise ngspice.SimulationError(f"{tag}: the line's delay does not rise with vctrl "
                                          f"({a['line'] * 1e12:.2f} ps, {b['line'] * 1e12:.2f} ps)")
        print(f"{tag}: line {a['line'] * 1e12:.2f} ps at {vc:.4f} V, {b['line'] * 1e12:.2f} ps at "
              f"{vc + dv:.4f} V, slope {slope * 1e12:.0f} ps/V; {a['points']} points in "
              f"{a['wall']:.0f} s", flush=True)
        # the seeds' first points stop half a period after the nominal's last read edge, with 0.15 ns to spare
        t_seed = a["d4_first"] + (SETTLE + MEASURE + 0.5) * T + TAIL
        return {"seed": 0, "f": f, "a": a, "b": b, "slope": slope, "vc_t": vc + (T - a["line"]) / slope,
                "tstop": t_seed,
                "at": {off: combine(a, b, T + off) for off in (-OFFSET, OFFSET)}}

    if os.environ.get("QUAD_SENS"):
        sensitivity(vdd, work, locks[3.2e9], subckts, devs, sigvt)
        print(f"wall_s = {time.time() - t0:.1f}")
        cputime.print_cpu()
        return

    # the nominal runs first (the pool takes jobs in order), then the seeds, the longer runs first
    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        nom_jobs = {f: pool.submit(nominal, f) for f in FREQS}

        def seeded(f, s):
            nom = nom_jobs[f].result()
            return seed_job(vdd, f, locks[f][0], nom["vc_t"], nom["slope"], subckts, devs, sigvt, s, work,
                            nom["tstop"])

        futures = [pool.submit(seeded, f, s) for f in sorted(FREQS) for s in seeds]
        nom = {f: j.result() for f, j in nom_jobs.items()}
        results = [fu.result() for fu in futures]
    report(nom, results, seeds)
    print(f"quad: line runs {t_lock:.0f} s")
    print(f"wall_s = {time.time() - t0:.1f}")
    cputime.print_cpu()


def sensitivity(vdd, work, lock, subckts, devs, sigvt):
    """Each device of line stage S2 and of rclk90's regenerator moved by its own +1 sigma, one at a time, at
    3.2 GHz and the lock vctrl: the change of the stage's delay (d1 -> d2) and of the regenerator's (d1 ->
    rclk90), and each device's share of their variance. A design sweep (make quad-sens), not a row."""
    f = 3.2e9
    T = 1 / f
    band, vc = lock[0], lock[1]
    zero = mismatch.draw(devs, 0.0, 0)
    t_a = 0.7e-9 + (SETTLE + MEASURE + 2) * T
    base = stepped_run(vdd, f, band, vc, subckts, zero, "sens_base", work, t_a, lambda points: None)[0]
    chosen = [d for d in devs if d.name.startswith(("xdl.xs2.", "xrclk90."))]

    def one(k):
        d = chosen[k]
        offsets = dict(zero)
        offsets[d.name] = mismatch.sigma(d.params, sigvt)
        m = stepped_run(vdd, f, band, vc, subckts, offsets, f"sens_{k}", work, t_a, lambda points: None)[0]
        return (m["stages"]["s2"] - base["stages"]["s2"], m["regen"]["rclk90"] - base["regen"]["rclk90"])

    with concurrent.futures.ThreadPoolExecutor(max_workers=JOBS) as pool:
        moves = list(pool.map(one, range(len(chosen))))
    for block, col, prefix in (("stage S2", 0, "xdl.xs2."), ("regenerator rclk90", 1, "xrclk90.")):
        rows = [(d, mv[col]) for d, mv in zip(chosen, moves) if d.name.startswith(prefix)]
        total = sum(x * x for _, x in rows)
        print(f"quad: {block}: {math.sqrt(total) * 1e12:.3f} ps rms from its own devices "
              f"({math.sqrt(total) / T * 100:.3f} % of T)")
        for d, x in sorted(rows, key=lambda r: -abs(r[1])):
            print(f"quad:   {d.name:28s} {d.model:10s} {mismatch.fins(d.params):4.0f} fins "
                  f"{mismatch.sigma(d.params, sigvt) * 1e3:5.2f} mV  {x * 1e12:+7.3f} ps  "
                  f"{100 * x * x / total:5.1f} % of the variance")


def worst_of(res):
    """(|error| % of T, pair, offset) of the worst pair of one seed at one frequency."""
    T = 1 / res["f"]
    best = None
    for off, at in res["at"].items():
        pair, err = mismatch.worst(at["pairs"])
        if best is None or abs(err) > best[0]:
            best = (abs(err), pair, off, err)
    return best[0] / T * 100, best[1], best[2], best[3]


def report(nom, results, seeds):
    for f, n in nom.items():
        pct, pair, off, err = worst_of(n)
        tag = f"{f / 1e9:.1f}".replace(".", "g")
        print(f"quad_nominal_{tag}_pct = {pct:.3f}")
        print(f"quad: nominal {f / 1e9:.1f} GHz: worst {pair} {err * 1e12:+.2f} ps at T {off * 1e12:+.0f} ps")
    worst = None
    per_seed = {}
    for r in results:
        pct, pair, off, err = worst_of(r)
        T = 1 / r["f"]
        at = r["at"][off]
        errs = " ".join(f"{k} {v / T * 100:+.3f}" for k, v in at["pairs"].items())
        print(f"quad: seed {r['seed']} {r['f'] / 1e9:.1f} GHz: worst {pct:.3f} % ({pair} at T {off * 1e12:+.0f} ps); "
              f"pairs % of T: {errs}")
        per_seed[r["seed"]] = max(per_seed.get(r["seed"], 0.0), pct)
        if worst is None or pct > worst[0]:
            worst = (pct, r["seed"], r["f"], pair, off, err)
    # each output's duty at T, and its distance from the four outputs' mean, which the duty loop cannot correct
    spread = None
    for r in results:
        d = combine(r["a"], r["b"], 1 / r["f"])["duty"]
        mean = sum(d.values()) / len(d)
        far = max(d, key=lambda o: abs(d[o] - mean))
        outs = " ".join(f"{o} {100 * d[o]:.2f}" for o in OUTS)
        print(f"quad: seed {r['seed']} {r['f'] / 1e9:.1f} GHz: duty % {outs}; {far} "
              f"{100 * (d[far] - mean):+.3f} % of T from their mean")
        if spread is None or abs(d[far] - mean) > spread[0]:
            spread = (abs(d[far] - mean), r["seed"], r["f"], far)
    print(f"quad: duty farthest from the four outputs' mean: {spread[3]} at seed {spread[1]}, "
          f"{spread[2] / 1e9:.1f} GHz")
    print(f"duty_spread_max_pct = {100 * spread[0]:.3f}")
    pcts = np.array([per_seed[s] for s in seeds])
    print(f"quad_seed_mean_pct = {pcts.mean():.3f}")
    print(f"quad_seed_std_pct = {pcts.std(ddof=1) if pcts.size > 1 else 0.0:.3f}")
    # shares: spread over the seeds of each stage's delay error (against a quarter of the line's delay) and
    # of each regenerator's delay, at T, % of T
    for f in FREQS:
        T = 1 / f
        tag = f"{f / 1e9:.1f}".replace(".", "g")
        rs = [r for r in results if r["f"] == f]
        if len(rs) < 2:
            continue
        mid = [combine(r["a"], r["b"], T) for r in rs]
        for k in range(1, 5):
            x = np.array([m["stages"][f"s{k}"] - sum(m["stages"].values()) / 4 for m in mid])
            print(f"quad_share_{tag}_s{k}_pct = {x.std(ddof=1) / T * 100:.3f}")
        for o in OUTS:
            x = np.array([m["regen"][o] for m in mid])
            print(f"quad_share_{tag}_{o}_pct = {x.std(ddof=1) / T * 100:.3f}")
    pct, seed, f, pair, off, err = worst
    print(f"quad_worst_seed = {seed}")
    print(f"quad_worst_ghz = {f / 1e9:.1f}")
    print(f"quad_worst_offset_ps = {off * 1e12:+.0f}")
    print(f"quad_worst_spacing_ps = {(0.25 / f + err) * 1e12:.2f}")
    print(f"quad: worst spacing {pair} {err * 1e12:+.2f} ps off T/4 (seed {seed}, {f / 1e9:.1f} GHz, "
          f"line at T {off * 1e12:+.0f} ps)")
    print(f"spacing_err_max_pct = {pct:.3f}")


if __name__ == "__main__":
    main()
