"""Bench rxdd: DCC search on transistors at 60 % input"""
import concurrent.futures
import re
import sys
import time

from gastrel import benchdeck, cputime, dcc, measure, ngspice
from gastrel.lockpoint import find_lock, netlist

DUTY_IN = 0.60
FREQS = (1.6e9, 3.2e9)
# Search step caps, confirmed against 0.99 ps at each corner (note "Step caps of the receiver benches").
# At ff a 4 ps cap stops on the host driver's inner node at 3.2 GHz.
STEP = {"tt": 4e-12, "ss": 4e-12, "ff": 3e-12}
T_FIRST = 3.5e-9            # the first decision comes on the first lclk edge after this
T_PROBE = 3e-9              # by then every output has pulsed twice
STOP_AFTER_EDGE = 0.4e-9    # dd_out is read this long after the deciding lclk edge
CYCLES_MEASURE = 8          # the outputs' duty at the code found is measured over this many periods
SETTLE_FINAL = 1.5e-9       # the mean code settles in the line before the duty is measured
OUTS = ("rclk0", "rclk90", "rclk180", "rclk270")


def lclk_per_decision(f_in):
    """lclk edges between decisions: one (the detector's filter settles in 1.6 ns, 0.28 ns its slow pole)."""
    return 1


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


def search_deck(vdd, f_in, band, vc, tag, step, klu=True):
    """The whole bench transient, with the search in its control script; KLU unless klu is False."""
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
        f"tran {step:.3g} {tstop:.5g}",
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
{netlist(vdd, f_in, True, band, vc, DUTY_IN)}
{".option klu" if klu else "* Sparse: KLU found no operating point"}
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


def worker(work, vdd, f_in, step):
    """Line lock point, then the search and the duty at the code found, at one input frequency."""
    tag = f"f{f_in / 1e9:.1f}".replace(".", "p")
    t0 = time.time()
    band, vc, d, low_margin = find_lock(work, vdd, f_in, f"{tag}_line")
    t_line = time.time() - t0
    _, tstop, stops = search_deck(vdd, f_in, band, vc, f"{tag}_search", step)
    try:
        log, wall, solver = ngspice.run_klu(
            lambda klu: search_deck(vdd, f_in, band, vc, f"{tag}_search", step, klu)[0], work, f"{tag}_search",
            2400, stops=stops)
        print(f"{tag}: search run on {solver}", flush=True)
    except ngspice.SimulationError as exc:
        text = (work / f"{tag}_search.log").read_text()
        dead = re.findall(r"rxdd (\S+) does not toggle", text)
        # a transient stopped on its time step leaves the probe's outputs unmeasured too
        if dead and not re.search(r"timestep too small", text, re.IGNORECASE):
            raise ngspice.SimulationError(
                f"{tag}: {', '.join(dead)} not toggling by {T_PROBE * 1e9:.1f} ns at code 0 (band {band}, "
                f"vctrl {vc:.4f} V): the receiver or the line passes no clock") from exc
        raise
    points = ngspice.time_points(log)
    outs, trials, times, codes = parse_search(log, tag)
    w = measure.read_wrdata(work / f"{tag}_search.dat", list(OUTS) + ["lclk", "dd_out", "sp2", "sn2"])
    t = w["time"]
    ngspice.check_reached(t[-1], tstop, tag)
    t_from = times[-1] + SETTLE_FINAL
    per = {o: measure.duty(t, w[o], vdd / 2, t_from=t_from) for o in OUTS}
    duties = {o: d.mean for o, d in per.items()}
    ncyc = min(len(d.per_cycle) for d in per.values())
    spread = max(float(d.per_cycle.max() - d.per_cycle.min()) for d in per.values())
    return {"tag": tag, "f": f_in, "band": band, "low_margin": low_margin, "vctrl": vc, "line_delay": d, "outs": outs, "trials": trials,
            "codes": codes, "duties": duties, "cycles": ncyc, "spread": spread, "t_line": t_line, "t_search": wall,
            "ms_per_point": wall * 1e3 / points}


def main():
    """At 1.6 and 3.2 GHz, one worker each:
      1. short line runs find the band and vctrl at which the line delays one period, as the band search does
      2. one transient of receiver, line, regenerators, divider and detector on transistors, paused after each
         deciding lclk edge while the next trial code is set: seven decisions with chop = 0, seven with
         chop = 1, then the mean code while each output's duty is measured
    """
    corner, vdd, work = benchdeck.command_env()
    t0 = time.time()
    step = STEP[corner]
    print(f"rxdd at {corner}: {DUTY_IN * 100:.0f} % input, {' and '.join(f'{f / 1e9:.1f}' for f in FREQS)} GHz, "
          f"search step cap {step * 1e12:.0f} ps", flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(worker, work, vdd, f, step) for f in FREQS]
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
    cputime.print_cpu()


if __name__ == "__main__":
    main()
