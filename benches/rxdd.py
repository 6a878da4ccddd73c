"""Bench `rxdd`: receiver, line, regenerators and duty detector at 60 % input, with the DCC search on transistors.

Command bench (signoff runs it once a corner with every leaf block in `cell`). At 1.6 and 3.2 GHz, one
worker each, in parallel:
  1. Short line runs (the host clock into the line with its bias, every tap loaded as in the top) find the
     band and vctrl at which the line delays one period, as the band search keeps them: the lowest band
     whose delay at the upper search threshold reaches T, then vctrl by bisection and the secant method.
  2. One transient of the receiver, line, four regenerators with their 46 fF loads, the divider and the
     duty detector, all transistors, with vctrl held at that value. ngspice stops after each lclk edge on
     which the detector decides, the control script reads dd_out and sets the next trial code on the trim
     sources, and the run resumes: seven decisions with chop = 0, seven with chop = 1, then the mean code
     runs while each output's duty is measured over many cycles.
Prints duty_err_pct (worst |duty - 50 %| of the four outputs, worst of the two frequencies), the codes found
(plain, chopped, mean) at each frequency, each output's duty, the line's band and vctrl, and wall times.
"""
import concurrent.futures
import os
import re
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from gastrel import benchdeck, dcc, measure, ngspice  # noqa: E402

DUTY_IN = 0.60
FREQS = (1.6e9, 3.2e9)
STEP = 2e-12                # transient step (R15: confirmed against 1 ps)
T_ON = 0.3e-9               # rx_on and rst_n rise
T_FIRST = 3.5e-9            # the first decision comes on the first lclk edge after this
T_PROBE = 3e-9              # by then every output has pulsed twice
STOP_AFTER_EDGE = 0.4e-9    # dd_out is read this long after the deciding lclk edge
CYCLES_MEASURE = 8          # the outputs' duty at the code found is measured over this many periods
SETTLE_FINAL = 1.5e-9       # the mean code settles in the line before the duty is measured
OUTS = ("rclk0", "rclk90", "rclk180", "rclk270")


def lclk_per_decision(f_in):
    """lclk edges between decisions: one (the detector's filter settles in 1.6 ns, 0.28 ns its slow pole)."""
    return 1


def thresholds(vdd):
    """The search thresholds vs_lo, vs_hi (fractions of vdd fixed by the control window)."""
    return 2.5 / 7 * vdd, 4.5 / 7 * vdd


def sources(vdd, band, vc):
    """Static sources for the controls, band, vctrl and the trim words (code 0); control scripts alter them."""
    lines = [f"vrxon rx_on 0 pwl(0 0 {T_ON:.4g} 0 {T_ON + 20e-12:.4g} {vdd})",
             f"vrst rst_n 0 pwl(0 0 {T_ON:.4g} 0 {T_ON + 20e-12:.4g} {vdd})",
             f"vcg cg 0 {vdd}", "vchop chop 0 0", f"vctrl vctrl 0 {vc:.5f}"]
    lines += [f"vb{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(3)]
    lines += [f"vu{i} trim_up{i} 0 0" for i in range(6)]
    lines += [f"vd{i} trim_dn{i} 0 0" for i in range(6)]
    return "\n".join(lines)


def netlist(vdd, f_in, full, band=0, vc=0.35, duty=DUTY_IN):
    """Receiver, bias, line and tap loads; with full, the regenerators, their loads, divider and detector."""
    parents = ("dline", "regen", "ckload") if full else ("dline",)
    inc = "\n".join(f".include {ROOT}/blocks/{b}.sp" for b in parents)
    taps = "\n".join(f"xtl{d}{k} {d} vdd 0 tapload" for d in ("d0", "d1", "d2", "d3", "d4") for k in "ab")
    if full:
        regens = "\n".join([
            "xr0 d4 cg rclk0 vdd 0 regen", "xr90 d1 cg rclk90 vdd 0 regen",
            "xr180 d2 cg rclk180 vdd 0 regen", "xr270 d3 cg rclk270 vdd 0 regen",
            "xrd1 d0 0 rdp1 rdn1 vdd 0 sonand2", "xrd2 d0 0 rdp2 rdn2 vdd 0 sonand2",
            benchdeck.output_loads("0"),
            "xdd rclk0 rclk90 rclk180 rclk270 lclk chop dd_out vdd 0 dd",
            "* dd_out drives one synchroniser flop's D pin",
            "Cdo dd_out 0 {cpin + 1f*wscale}"])
    else:
        regens = "* each tap's regenerator input: the two chains' input gates\n" + "\n".join(
            f"xrd{d}{k} {d} 0 rp{d}{k} rn{d}{k} vdd 0 sonand2" for d in ("d0", "d1", "d2", "d3", "d4")
            for k in "ab")
    if full:
        receiver = "\n".join([
            "xrx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn5 trim_dn4 trim_dn3 "
            "trim_dn2", "+ trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd 0 rx",
            "xdiv ckf rst_n lclk vdd 0 div8",
            "* lclk also clocks vmon and the logic",
            "Clk lclk 0 {4*cpin + 2f*wscale}", "Cckf ckf 0 {1f*wscale}"])
    else:
        # The receiver's trim stage is left out of the line's curve: the host clock drives the line, whose
        # delay d0 -> d4 (from its own replica stage S0 on) does not depend on the clock's source.
        receiver = "* the host clock drives the line directly\nRck ckin ckr 1"
    return f""".include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{inc}
* nodes between off devices (band capacitors, trim legs) have no DC path; 1 GOhm shunts, as the rx bench
.option rshunt=1e9
vdd vdd 0 {vdd}
{benchdeck.host_clock(vdd, f_in, duty, "0")}
{sources(vdd, band, vc)}
{receiver}
xbias vctrl vbn vbp ibias vdd 0 bias
* the pump's diode-connected input device, which takes the bias's ibias (OSDI instances are N...)
Nibias ibias ibias 0 0 nmos_lvt l=20n nfin=2
xdl ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd 0 dline
{taps}
{regens}
Cckr ckr 0 {{1f*wscale}}
Cvb vbn 0 {{1f*wscale}}
Cvp vbp 0 {{1f*wscale}}
"""


# ---- line: band and vctrl at one period ----------------------------------------------------------------

def line_deck(vdd, f_in, points, tag):
    """One ngspice run of short transients, one per (band, vctrl) point, each writing d0 and d4.

    The host clock runs at 50 % duty here, as ckr does after the DCC search: at 60 % the line narrows the
    low pulse stage by stage, and at ss it no longer passes it at the longer bands."""
    tstop = 0.1e-9 + 3.5 / f_in
    runs = []
    for k, (band, vc) in enumerate(points):
        runs += [f"alter vctrl = {vc:.5f}"]
        runs += [f"alter vb{i} = {vdd if (band >> i) & 1 else 0}" for i in range(3)]
        runs += [f"tran {STEP:.3g} {tstop:.4g}", f"wrdata {tag}_{k}.dat v(d0) v(d4)", "destroy all"]
    return f"""* gastrel rxdd line run {tag}
{netlist(vdd, f_in, False, points[0][0], points[0][1], duty=0.5)}
.control
pre_osdi {ngspice.OSDI}
set num_threads=1
{chr(10).join(runs)}
.endc
.end
"""


def line_delays(work, vdd, f_in, points, tag):
    """Line delay d0 -> d4 of a rising edge, s, at each (band, vctrl) point."""
    ngspice.run(line_deck(vdd, f_in, points, tag), work, tag, timeout_s=600)
    out = []
    for k in range(len(points)):
        w = measure.read_wrdata(work / f"{tag}_{k}.dat", ["d0", "d4"])
        r0 = measure.edges(w["time"], w["d0"], vdd / 2, "rise")
        r4 = measure.edges(w["time"], w["d4"], vdd / 2, "rise")
        # the line starts empty, so the k-th d4 rise is the k-th d0 rise one line delay later; the second is
        # taken (the first follows the operating point). A line that has not passed it by the end of the run,
        # or whose pulses at d4 no longer swing rail to rail, is far too long for this frequency.
        late = w["d4"][w["time"] > r0[1]] if len(r0) >= 2 else w["d4"]
        swing = late.size and late.min() < 0.1 * vdd and late.max() > 0.9 * vdd
        if len(r0) >= 2 and (len(r4) < 2 or not swing):
            out.append(float("inf"))
            continue
        if len(r0) < 2 or len(r4) > len(r0) or r4[0] <= r0[0]:
            raise ngspice.SimulationError(f"{tag} point {points[k]}: {len(r0)} d0 and {len(r4)} d4 rising edges "
                                          "do not pair as one line delay")
        out.append(float(r4[1] - r0[1]))
    return out


def find_lock(work, vdd, f_in, tag):
    """Band and vctrl at which the line delays one period, as the band search would keep them."""
    period = 1 / f_in
    vs_lo, vs_hi = thresholds(vdd)
    # lowest band whose delay at vs_hi reaches T (bisection over the monotonic bands)
    lo, hi = 0, 7
    seen = {}
    while lo < hi:
        mid = (lo + hi) // 2
        seen[mid] = line_delays(work, vdd, f_in, [(mid, vs_hi)], f"{tag}_b{mid}")[0]
        print(f"{tag}: band {mid} at vs_hi {vs_hi:.3f} V: {seen[mid] * 1e12:.1f} ps (T {period * 1e12:.1f} ps)",
              flush=True)
        if seen[mid] >= period:
            hi = mid
        else:
            lo = mid + 1
    band = lo
    if band not in seen:
        seen[band] = line_delays(work, vdd, f_in, [(band, vs_hi)], f"{tag}_b{band}")[0]
    d_hi = seen[band]
    d_lo = line_delays(work, vdd, f_in, [(band, vs_lo)], f"{tag}_l{band}")[0]
    print(f"{tag}: band {band}: {d_lo * 1e12:.1f} ps at vs_lo, {d_hi * 1e12:.1f} ps at vs_hi", flush=True)
    low_margin = 0
    a, da, b, db = vs_lo, d_lo, vs_hi, d_hi
    if not d_lo <= period <= d_hi:  # an infinite d_hi (no pulse passes) still brackets T
        # no band holds T between the search thresholds: as the band search does on vc_lo, take the first
        # band that holds it inside the window ends, with low_margin
        vc_lo, vc_hi = 2 / 7 * vdd, 5 / 7 * vdd
        low_margin = 1
        below = band - 1 if d_hi >= period else band
        d_top = float("nan")
        if below >= 0:
            if below not in seen:
                seen[below] = line_delays(work, vdd, f_in, [(below, vs_hi)], f"{tag}_b{below}")[0]
            d_top = line_delays(work, vdd, f_in, [(below, vc_hi)], f"{tag}_w{below}")[0]
            print(f"{tag}: band {below} at vc_hi {vc_hi:.3f} V: {d_top * 1e12:.1f} ps", flush=True)
        if below >= 0 and seen[below] <= period <= d_top:
            band, a, da, b, db = below, vs_hi, seen[below], vc_hi, d_top
        elif below != band:
            d_bot = line_delays(work, vdd, f_in, [(band, vc_lo)], f"{tag}_w{band}")[0]
            print(f"{tag}: band {band} at vc_lo {vc_lo:.3f} V: {d_bot * 1e12:.1f} ps", flush=True)
            if not d_bot <= period <= d_lo:
                raise ngspice.SimulationError(
                    f"{tag}: no band holds T = {period * 1e12:.1f} ps inside the control window (band {below} "
                    f"reaches {d_top * 1e12:.1f} ps at vc_hi, band {band} {d_bot * 1e12:.1f} ps at vc_lo)")
            a, da, b, db = vc_lo, d_bot, vs_lo, d_lo
        else:
            raise ngspice.SimulationError(f"{tag}: no band holds T = {period * 1e12:.1f} ps inside the control "
                                          f"window (band {band} reaches {d_top * 1e12:.1f} ps at vc_hi)")
        print(f"{tag}: low_margin: band {band}, vctrl between {a:.3f} and {b:.3f} V", flush=True)
    # vctrl: bisection while an end of the bracket passes no pulse, then the secant method
    for k in range(8):
        vc = (a + b) / 2 if db == float("inf") else dcc.crossing(a, da, b, db, period)
        d = line_delays(work, vdd, f_in, [(band, vc)], f"{tag}_v{k}")[0]
        print(f"{tag}: vctrl {vc:.4f} V: {d * 1e12:.2f} ps", flush=True)
        if abs(d - period) < 1e-12:
            break
        if d < period:
            a, da = vc, d
        else:
            b, db = vc, d
    else:
        raise ngspice.SimulationError(f"{tag}: vctrl for one period not found within 1 ps in 8 line runs")
    return band, vc, d, low_margin


# ---- the DCC search on transistors ---------------------------------------------------------------------

def bit_alters(var):
    """Control-script lines that set the twelve trim sources from the code in vector `var`."""
    lines = [f"let qup = {var}*({var} gt 0)", f"let qdn = -{var}*({var} lt 0)"]
    for i in range(6):
        lines += [f"let qa = qvs*(floor(qup/{2 ** i}) - 2*floor(qup/{2 ** (i + 1)}))", f"alter vu{i} = $&qa",
                  f"let qa = qvs*(floor(qdn/{2 ** i}) - 2*floor(qdn/{2 ** (i + 1)}))", f"alter vd{i} = $&qa"]
    return lines


def readback():
    """Control-script lines that read the code back from the trim sources into qrb."""
    up = " + ".join(f"{2 ** i}*v(trim_up{i})[length(time)-1]" for i in range(6))
    dn = " + ".join(f"{2 ** i}*v(trim_dn{i})[length(time)-1]" for i in range(6))
    return [f"let qrb = ({up} - ({dn}))/qvs"]


def search_deck(vdd, f_in, band, vc, tag):
    """The whole bench transient, with the search in its control script."""
    plclk = 8 / f_in
    m = lclk_per_decision(f_in)
    n_dec = 2 * dcc.BITS
    tstop = T_FIRST + (n_dec * m + 1) * plclk + STOP_AFTER_EDGE + SETTLE_FINAL + (CYCLES_MEASURE + 1) / f_in
    weights = " ".join(str(1 << (dcc.BITS - 1 - k)) for k in range(dcc.BITS))
    ctl = [
        f"let qvs = {vdd}", "let qvh = qvs/2", "let qk = 0", "let qu = 0", "let qo = 0", "let qrb = 0",
        "let qtl = 0", "let qts = 0", "let qn0 = 0", "let qbit = 0", "let qj = 0", "let qtrial = 0",
        "let qplain = 0", "let qchop = 0", "let qmean = 0", "let qs = 0", "let qup = 0", "let qdn = 0",
        "let qa = 0", "let qt = 0", *[f"let q{o} = 0" for o in OUTS], f"let qw = vector({dcc.BITS})",
    ]
    ctl += [f"let qw[{k}] = {1 << (dcc.BITS - 1 - k)}" for k in range(dcc.BITS)]
    ctl += [
        "* first trial: code 0, chop 0 (the sources start there)",
        f"stop when time = {T_PROBE:.4g}",
        f"tran {STEP:.3g} {tstop:.5g}",
        "* every output must have pulsed twice by the probe, else the search has nothing to judge",
        *[ln for o in OUTS for ln in (f"let q{o} = 0", f"meas tran q{o} when v({o})=$&qvh rise=2",
                                      f"if q{o} = 0", f"  echo \"rxdd {o} does not toggle\"", "  quit", "end")],
        "* decision times: lclk edges from the first after T_FIRST, every m-th; stop just after each",
        "meas tran qtl when v(lclk)=$&qvh rise=1",
        f"let qn0 = ceil(({T_FIRST:.4g} - qtl)/{plclk:.6g})",
        "let qk = 0",
        f"while qk < {n_dec}",
        f"  let qts = qtl + (qn0 + qk*{m})*{plclk:.6g} + {STOP_AFTER_EDGE:.4g}",
        "  stop when time = $&qts",
        "  let qk = qk + 1",
        "end",
        "let qk = 0",
        "let qtrial = 0",
        f"while qk < {n_dec}",
        "  resume",
        "  let qt = time[length(time)-1]",
        "  let qo = v(dd_out)[length(time)-1] gt qvh",
        *readback(),
        "  echo \"rxdd decision $&qk t $&qt trial $&qtrial readback $&qrb dd_out $&qo\"",
        f"  let qj = qk - {dcc.BITS}*floor(qk/{dcc.BITS})",
        "  let qbit = qw[qj]",
        "  * dd_out = 0: duty below 50 %, keep the bit",
        "  if qo = 0",
        "    let qu = qu + qbit",
        "  end",
        f"  if qj = {dcc.BITS - 1}",
        f"    let qs = qu - {dcc.OFFSET}",
        f"    if qk = {dcc.BITS - 1}",
        "      let qplain = qs",
        "      echo \"rxdd code plain $&qplain\"",
        "      alter vchop = $&qvs",
        "    else",
        "      let qchop = qs",
        "      echo \"rxdd code chopped $&qchop\"",
        "    end",
        "    let qu = 0",
        "  end",
        "  let qk = qk + 1",
        f"  if qk < {n_dec}",
        f"    let qj = qk - {dcc.BITS}*floor(qk/{dcc.BITS})",
        f"    let qtrial = qu + qw[qj] - {dcc.OFFSET}",
        *["    " + ln for ln in bit_alters("qtrial")],
        "  end",
        "end",
        "* the mean code, halves rounded up, clamped to -63",
        "let qmean = floor((qplain + qchop + 1)/2)",
        "if qmean lt -63",
        "  let qmean = -63",
        "end",
        "echo \"rxdd code mean $&qmean\"",
        *bit_alters("qmean"),
        "alter vchop = 0",
        "let qt = time[length(time)-1]",
        "echo \"rxdd final from $&qt\"",
        "resume",
        *readback(),
        "echo \"rxdd final readback $&qrb\"",
        "rusage everything",
        f"wrdata {tag}.dat " + " ".join(f"v({o})" for o in OUTS) + " v(lclk) v(dd_out) v(xdd.sp2) v(xdd.sn2)",
    ]
    return f"""* gastrel rxdd search {tag}
{netlist(vdd, f_in, True, band, vc)}
.control
pre_osdi {ngspice.OSDI}
set num_threads=1
{chr(10).join(ctl)}
.endc
.end
""", tstop, 1 + n_dec


def parse_search(log_text, tag):
    """Decisions, trials and codes that the control script printed; checked against the SAR's own sequence."""
    dec = re.findall(r"rxdd decision (\d+) t (\S+) trial (\S+) readback (\S+) dd_out (\S+)", log_text)
    codes = dict(re.findall(r"rxdd code (plain|chopped|mean) (\S+)", log_text))
    final_rb = re.findall(r"rxdd final readback (\S+)", log_text)
    n_dec = 2 * dcc.BITS
    if len(dec) != n_dec or set(codes) != {"plain", "chopped", "mean"} or len(final_rb) != 1:
        raise ngspice.SimulationError(f"{tag}: the search printed {len(dec)} of {n_dec} decisions, "
                                      f"codes {sorted(codes)}")
    outs = [int(round(float(d[4]))) for d in dec]
    trials = [int(round(float(d[2]))) for d in dec]
    readback = [int(round(float(d[3]))) for d in dec]
    plain, chopped = dcc.sar(outs[:dcc.BITS]), dcc.sar(outs[dcc.BITS:])
    mean = dcc.mean_code(plain.code, chopped.code)
    found = {k: int(round(float(v))) for k, v in codes.items()}
    if (trials != plain.trials + chopped.trials or readback != trials
            or found != {"plain": plain.code, "chopped": chopped.code, "mean": mean}
            or int(round(float(final_rb[0]))) != mean):
        raise ngspice.SimulationError(f"{tag}: the control script's search does not follow the SAR: trials "
                                      f"{trials}, read back {readback}, codes {found}; the SAR gives "
                                      f"{plain.trials + chopped.trials}, {plain.code}, {chopped.code}, {mean}")
    times = [float(d[1]) for d in dec]
    return outs, trials, times, found


def worker(work, vdd, f_in):
    """Line lock point, then the search and the duty at the code found, at one input frequency."""
    tag = f"f{f_in / 1e9:.1f}".replace(".", "p")
    t0 = time.time()
    band, vc, d, low_margin = find_lock(work, vdd, f_in, f"{tag}_line")
    t_line = time.time() - t0
    deck, tstop, stops = search_deck(vdd, f_in, band, vc, f"{tag}_search")
    try:
        log, wall = ngspice.run(deck, work, f"{tag}_search", timeout_s=2400, stops=stops)
    except ngspice.SimulationError as exc:
        dead = re.findall(r"rxdd (\S+) does not toggle", (work / f"{tag}_search.log").read_text())
        if dead:
            raise ngspice.SimulationError(
                f"{tag}: {', '.join(dead)} not toggling by {T_PROBE * 1e9:.1f} ns at code 0 (band {band}, "
                f"vctrl {vc:.4f} V): the receiver or the line passes no clock") from exc
        raise
    points = ngspice.time_points(log)
    outs, trials, times, codes = parse_search(log, tag)
    w = measure.read_wrdata(work / f"{tag}_search.dat", list(OUTS) + ["lclk", "dd_out", "sp2", "sn2"])
    t = w["time"]
    if t[-1] < 0.999 * tstop:
        raise ngspice.SimulationError(f"{tag}: the transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    t_from = times[-1] + SETTLE_FINAL
    per = {o: measure.duty(t, w[o], vdd / 2, t_from=t_from) for o in OUTS}
    duties = {o: d.mean for o, d in per.items()}
    ncyc = min(len(d.per_cycle) for d in per.values())
    spread = max(float(d.per_cycle.max() - d.per_cycle.min()) for d in per.values())
    return {"tag": tag, "f": f_in, "band": band, "low_margin": low_margin, "vctrl": vc, "line_delay": d, "outs": outs, "trials": trials,
            "codes": codes, "duties": duties, "cycles": ncyc, "spread": spread, "t_line": t_line, "t_search": wall,
            "ms_per_point": wall * 1e3 / points}


def main():
    corner, vdd, work = benchdeck.command_env()
    t0 = time.time()
    print(f"rxdd at {corner}: {DUTY_IN * 100:.0f} % input, {' and '.join(f'{f / 1e9:.1f}' for f in FREQS)} GHz",
          flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(worker, work, vdd, f) for f in FREQS]
    results, failed = [], []
    for f, fut in zip(FREQS, futures):
        try:
            results.append(fut.result())
        except (ngspice.SimulationError, ValueError) as exc:
            failed.append(f"{f / 1e9:.1f} GHz: {exc}")
    worst = None
    for r in results:
        tag = r["tag"]
        print(f"{tag}: band {r['band']}, vctrl {r['vctrl']:.4f} V (line {r['line_delay'] * 1e12:.2f} ps)"
              f"{', low_margin: outside the search thresholds' if r['low_margin'] else ''}")
        print(f"rxdd_low_margin_{tag} = {r['low_margin']}")
        print(f"{tag}: dd_out {''.join(map(str, r['outs']))}, trials {r['trials']}")
        print(f"rxdd_code_plain_{tag} = {r['codes']['plain']}")
        print(f"rxdd_code_chopped_{tag} = {r['codes']['chopped']}")
        print(f"rxdd_code_mean_{tag} = {r['codes']['mean']}")
        for o, d in r["duties"].items():
            print(f"rxdd_duty_{o}_{tag}_pct = {d * 100:.3f}")
        name, err = dcc.worst_duty_error(r["duties"])
        print(f"rxdd_duty_err_{tag}_pct = {err * 100:.3f}")
        print(f"{tag}: worst output {name}, over {r['cycles']} cycles (per-cycle duty within "
              f"{r['spread'] * 100:.3f} %); line runs {r['t_line']:.0f} s, search "
              f"run {r['t_search']:.0f} s ({r['ms_per_point']:.2f} ms a time point)")
        if worst is None or err > worst[0]:
            worst = (err, tag, name)
    print(f"wall_s = {time.time() - t0:.1f}")
    if failed:
        # duty_err_pct is the worse of both frequencies: with one missing it is not measured
        for msg in failed:
            print(f"# rxdd failed at {msg}", file=sys.stderr)
        sys.exit(1)
    print(f"duty_err_pct = {worst[0] * 100:.3f}")
    print(f"# worst: {worst[2]} at {worst[1]}")


if __name__ == "__main__":
    main()
