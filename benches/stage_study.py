"""Delay-line stage study"""
import argparse
import concurrent.futures
import math
import os
import re
import time
from pathlib import Path

import numpy as np

from gastrel import cputime, flatten, measure, mismatch, ngspice, sizing
from gastrel.window import VS_HI, VS_LO

ROOT = Path(__file__).resolve().parents[1]
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7" / "netlist" / "asap7sc7p5t_28_R.sp"
CANDIDATES = ROOT / "benches" / "stage"
WORK = ROOT / "build" / "stage_study"

TUNE_POINTS = 7          # vctrl points from vs_lo to vs_hi
SETTLE = 10              # periods before the edges are read (load-tuned stages settle over about 8)
READ = 3                 # periods read
I_CP = 96e-6
C_LOOP = 500e-15
STEPS = {"tune": 1e-12, "sens": 0.5e-12, "drift": 0.5e-12, "range": 1e-12}
TAPS = ("d0", "d1", "d2", "d3")
UIC_SETTLE = 3e-9        # a run that starts from zero (uic) runs this much longer
# first guess of the period: at 625 ps a stage slower than about 140 ps was misread
PROBE_PERIOD = 1.25e-9


def kit_inverter():
    """The kit's INVx4 and the subcircuits it calls, as ngspice runs them with OSDI models."""
    text = "\n".join(line.split("$")[0] for line in KIT.read_text().splitlines()).replace("\n+", " ")
    subckts = {name.lower(): (name, body) for name, body in
               ((m.group(1), m.group(0)) for m in
                re.finditer(r"^\.subckt (\S+) .*?^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE))}
    wanted, todo = [], ["invx4_asap7_75t_r"]
    while todo:
        name = todo.pop()
        if name in wanted:
            continue
        wanted.append(name)
        for line in subckts[name][1].splitlines()[1:]:
            word = line.split()
            if word and word[0][0] in "xX":
                todo.append(word[-1].lower())
    return sizing.osdi_cells("\n".join(subckts[n][1] for n in wanted))


def stage_copy(subckts):
    """stage_m: the stage with a delvtrand parameter on every device, and those devices in order."""
    ports, body = subckts["stage"]
    lines, devs = [], []
    for line in body:
        word = line.split()
        if word[0][0].lower() in "mn":
            devs.append((word[0], word[5], mismatch.fins(" ".join(word[6:]))))
            lines.append(f"{line} delvtrand={{dv{len(devs) - 1}}}")
        else:
            lines.append(line)
    text = "\n".join([f".subckt stage_m {' '.join(ports)}", *lines, ".ends stage_m"])
    return text, devs


def tap_lines():
    out = []
    for d in TAPS:
        out += [f"xl{d}a {d} vdd 0 tapload", f"xl{d}b {d} vdd 0 tapload"]
        for k in "ab":
            out += [f"xr{d}{k} {d} vdd r{d}{k}p r{d}{k}n vdd 0 sonand2",
                    f"Cr{d}{k}p r{d}{k}p 0 {{cwire*wscale}}", f"Cr{d}{k}n r{d}{k}n 0 {{1f*wscale}}"]
        out.append(f"Ct{d} {d} 0 {{1f*wscale}}")
    return out


def deck(cand_text, cond, runs, ndev, tag, uic=False):
    """One deck; runs = [(name, {param: value}, tstop, step)], each written to name.txt."""
    process, vdd, temp, params = cond
    subckts = flatten.read_subckts(cand_text)
    copy, devs = stage_copy(subckts)
    ndev = len(devs)
    lines = [f"* stage study {tag}", sizing.header(process, vdd, temp, params), kit_inverter(),
             sizing.osdi_cells((ROOT / "blocks" / "tapload.sp").read_text()),
             sizing.osdi_cells((ROOT / "blocks" / "sonand2.sp").read_text()),
             sizing.osdi_cells(cand_text), sizing.osdi_cells(copy),
             "* band plates and off switches have no DC path", ".option rshunt=1e10 method=trap",
             ".param vc=0.35 bnd=0 tper=625p vs=vdd",
             ".param b3={floor(bnd/8)} b2={floor(bnd/4)-2*floor(bnd/8)} b1={floor(bnd/2)-2*floor(bnd/4)}",
             ".param b0={bnd-2*floor(bnd/2)}",
             " ".join([".param"] + [f"dv{k}=0" for k in range(ndev)]),
             "vdd vdd 0 {vs}", "vs1 vdd1 0 {vs}", "vbs vddb 0 {vs}", "vdrv vdrv 0 {vs}",
             "vctl vctrl 0 {vc}",
             *[f"vbd{k} band{k} 0 {{b{k}*vs}}" for k in range(4)],
             "* host clock: 20 ps edges through the kit's INVx4",
             "vsrc cksrc 0 pulse(0 {vs} 0.1n 20p 20p {tper/2-20p} {tper})",
             "xdrv 0 vdrv cksrc ckin INVx4_ASAP7_75t_R", "Cin ckin 0 1f",
             "xbias vctrl vtn vtp vddb 0 stage_bias",
             "xs0 ckin d0 band3 band2 band1 band0 vtn vtp vdd 0 stage",
             "xs1 d0 d1 band3 band2 band1 band0 vtn vtp vdd1 0 stage_m",
             "xs2 d1 d2 band3 band2 band1 band0 vtn vtp vdd 0 stage",
             "xs3 d2 d3 band3 band2 band1 band0 vtn vtp vdd 0 stage",
             *tap_lines(),
             ".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1", "set wr_singlescale",
             ]
    for name, values, tstop, step in runs:
        lines += [f"alterparam {k} = {v:.6g}" for k, v in values.items()]
        start = f" uic" if uic else ""
        lines += ["reset", f"tran {step * 0.5:.3g} {tstop + (UIC_SETTLE if uic else 0):.6g} 0 {step:.3g}{start}",
                  f"wrdata {name}.txt v(d0) v(d1) v(d2) i(vs1) i(vbs)"]
        lines += [f"alterparam {k} = 0" for k in values if k.startswith("dv")]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_run(path, period, vdd):
    """Rise and fall delays of S1 and S2, S1's and the bias's supply current, from one run's record."""
    w = measure.read_wrdata(path, ["d0", "d1", "d2", "i1", "ib"], single_scale=True)
    t = w["t"] if "t" in w else w["time"]
    t_from = t[-1] - READ * period - 0.25 * period
    out = {}
    for stage, a, b in (("s1", "d0", "d1"), ("s2", "d1", "d2")):
        for edge in ("rise", "fall"):
            ea = measure.edges(t, w[a], vdd / 2, edge)
            eb = measure.edges(t, w[b], vdd / 2, edge)
            ea = ea[ea >= t_from]
            if len(ea) < READ - 1:
                raise ngspice.SimulationError(f"{path.name}: {len(ea)} {edge} edges of {a} read")
            d = [eb[eb > x][0] - x for x in ea if np.any(eb > x)]
            if len(d) < READ - 1:
                raise ngspice.SimulationError(f"{path.name}: {len(d)} {stage} {edge} delays read")
            out[f"{stage}_{edge}"] = float(np.mean(d))
    sel = t >= t[-1] - READ * period
    out["i1"] = -float(np.trapezoid(w["i1"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    out["ib"] = -float(np.trapezoid(w["ib"][sel], t[sel]) / (t[sel][-1] - t[sel][0]))
    return out


def run_set(cand_text, cond, runs, ndev, work, tag, jobs):
    """Runs split over `jobs` decks; {run name: figures}."""
    work.mkdir(parents=True, exist_ok=True)
    vdd = cond[1]
    parts = [runs[k::jobs] for k in range(jobs) if runs[k::jobs]]

    def one(k):
        try:
            ngspice.run(deck(cand_text, cond, parts[k], ndev, f"{tag}_{k}"), work, f"{tag}_{k}", timeout_s=3600)
        except ngspice.SimulationError as exc:
            # start from zero where no operating point is found (cold corners)
            print(f"stage_study: {exc}; again from zero (uic)", flush=True)
            ngspice.run(deck(cand_text, cond, parts[k], ndev, f"{tag}_{k}", uic=True), work, f"{tag}_{k}_uic",
                        timeout_s=3600)
        return {name: read_run(work / f"{name}.txt", values["tper"], values.get("vs", vdd))
                for name, values, _, _ in parts[k]}

    out = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for res in pool.map(one, range(len(parts))):
            out.update(res)
    return out


def stop_time(period):
    return 0.1e-9 + (SETTLE + READ + 0.5) * period


def delay(fig):
    return 0.5 * (fig["s1_rise"] + fig["s1_fall"])


def tune(cand_text, cond, bands, work, jobs, label):
    """Delay at TUNE_POINTS vctrl points a band, two passes (the second at T = 4 x the first's delay)."""
    vdd = cond[1]
    vcs = np.linspace(VS_LO * vdd, VS_HI * vdd, TUNE_POINTS)
    guess = {(b, i): PROBE_PERIOD / 4 for b in bands for i in range(TUNE_POINTS)}
    for p in (1, 2):
        runs = [(f"{label}_p{p}_b{b}_v{i}", {"vc": vcs[i], "bnd": b, "tper": 4 * guess[b, i]},
                 stop_time(4 * guess[b, i]), STEPS["tune"]) for b in bands for i in range(TUNE_POINTS)]
        res = run_set(cand_text, cond, runs, 0, work, f"{label}_p{p}", jobs)
        figs = {(b, i): res[f"{label}_p{p}_b{b}_v{i}"] for b in bands for i in range(TUNE_POINTS)}
        guess = {k: max(delay(f), 20e-12) for k, f in figs.items()}
        print(f"stage_study: {label} pass {p} done", flush=True)
    return vcs, figs


def report_tune(vcs, figs, bands, vdd):
    print(f"{'band':>4} " + " ".join(f"{v * 1e3:8.1f}" for v in vcs) + "   tune %  K_line ps/V   g mid   shift %T")
    worst = {"tune": 1e9, "g_min": 1e9, "g_max": 0.0, "shift": 0.0}
    for b in bands:
        d = np.array([delay(figs[b, i]) for i in range(len(vcs))])
        tune_pct = 100 * (d[-1] - d[0]) / (d[-1] + d[0])
        k_line = 4 * np.gradient(d, vcs)
        g = k_line * I_CP / C_LOOP
        mid = len(vcs) // 2
        f = figs[b, mid]
        shift = 100 * (f["s1_fall"] - f["s1_rise"]) / (4 * d[mid])
        print(f"{b:4d} " + " ".join(f"{x * 1e12:8.2f}" for x in d)
              + f"   {tune_pct:6.2f}  {k_line.min() * 1e12:6.0f}-{k_line.max() * 1e12:<6.0f}"
              f"  {g[mid]:.3f}   {shift:+.3f}")
        worst["tune"] = min(worst["tune"], tune_pct)
        worst["g_min"] = min(worst["g_min"], g.min())
        worst["g_max"] = max(worst["g_max"], g.max())
        worst["shift"] = max(worst["shift"], abs(shift))
    for b0, b1 in zip(bands[:-1], bands[1:]):
        lo0, hi0 = delay(figs[b0, 0]), delay(figs[b0, len(vcs) - 1])
        lo1, hi1 = delay(figs[b1, 0]), delay(figs[b1, len(vcs) - 1])
        ov = 100 * (min(hi0, hi1) - max(lo0, lo1)) / min(hi0 - lo0, hi1 - lo1)
        worst["overlap"] = min(worst.get("overlap", 1e9), ov)
    print(f"tune_min_pct = {worst['tune']:.2f}")
    print(f"g_min = {worst['g_min']:.3f}")
    print(f"g_max = {worst['g_max']:.3f}")
    print(f"duty_shift_stage_pct = {worst['shift']:.3f}")
    if "overlap" in worst:
        print(f"overlap_min_pct = {worst['overlap']:.1f}")
    b_lo, b_hi = bands[0], bands[-1]
    print(f"f_high_ghz = {1e-9 / (4 * delay(figs[b_lo, 0])):.3f}")
    print(f"f_low_ghz = {1e-9 / (4 * delay(figs[b_hi, len(vcs) - 1])):.3f}")


def sens(cand_text, cond, band, work, jobs, sigvt):
    """Each device of S1 moved by its own +1 sigma at band `band`, vctrl at vdd/2, T = 4 x the delay."""
    vdd = cond[1]
    subckts = flatten.read_subckts(cand_text)
    _, devs = stage_copy(subckts)
    base = {"vc": vdd / 2, "bnd": band, "tper": PROBE_PERIOD}
    first = run_set(cand_text, cond, [("sens_probe", base, stop_time(PROBE_PERIOD), STEPS["sens"])], len(devs),
                    work, "sens_probe", 1)["sens_probe"]
    period = 4 * delay(first)
    base = dict(base, tper=period)
    runs = [("sens_base", base, stop_time(period), STEPS["sens"])]
    runs += [(f"sens_d{k}", dict(base, **{f"dv{k}": sigvt / math.sqrt(n)}), stop_time(period), STEPS["sens"])
             for k, (_, _, n) in enumerate(devs)]
    res = run_set(cand_text, cond, runs, len(devs), work, "sens", jobs)
    b = res["sens_base"]
    rows = []
    for k, (name, model, n) in enumerate(devs):
        f = res[f"sens_d{k}"]
        dr, df = f["s1_rise"] - b["s1_rise"], f["s1_fall"] - b["s1_fall"]
        rows.append((name, model, n, dr, df))
    var_r = sum(r[3] ** 2 for r in rows)
    var_f = sum(r[4] ** 2 for r in rows)
    var_d = sum((r[4] - r[3]) ** 2 for r in rows)
    print(f"stage_study: sensitivity at band {band}, vctrl {vdd / 2:.3f} V, T {period * 1e12:.1f} ps")
    print(f"{'device':10s} {'model':10s} fins  sigma mV  rise ps  fall ps  duty %T")
    for name, model, n, dr, df in sorted(rows, key=lambda r: -(r[3] ** 2 + r[4] ** 2)):
        print(f"{name:10s} {model:10s} {n:4.0f}  {sigvt / math.sqrt(n) * 1e3:7.2f}  {dr * 1e12:+7.3f}  "
              f"{df * 1e12:+7.3f}  {100 * (df - dr) / period:+7.4f}")
    print(f"sens_period_ps = {period * 1e12:.2f}")
    print(f"sigma_rise_pct_t = {100 * math.sqrt(var_r) / period:.4f}")
    print(f"sigma_fall_pct_t = {100 * math.sqrt(var_f) / period:.4f}")
    print(f"sigma_duty_pct_t = {100 * math.sqrt(var_d) / period:.4f}")
    print(f"stage_current_ua = {b['i1'] * 1e6:.2f}")
    print(f"bias_current_ua = {b['ib'] * 1e6:.2f}")
    p_line = (6 * b["i1"] * period * 3.2e9 + b["ib"]) * vdd
    print(f"line_power_3g2_mw = {p_line * 1e3:.3f}  (six stages scaled to 3.2 GHz, and the bias)")


def drift(cand_text, cond, bands, work, jobs):
    """The delay at vdd/2 moved by a 5 % supply step and a 50 C step, and the vctrl that restores it."""
    process, vdd, temp, params = cond
    cases = {"nominal": (vdd, temp), "vdd-5%": (0.95 * vdd, temp), "vdd+5%": (1.05 * vdd, temp),
             "temp-50": (vdd, temp - 50), "temp+50": (vdd, temp + 50)}
    out = {}
    for case, (v, tc) in cases.items():
        c = (process, v, tc, params)
        runs = []
        for b in bands:
            for dv in (-0.01, 0.0, 0.01):
                runs.append((f"drift_{case.replace('%', 'pc').replace('+', 'p').replace('-', 'm')}_b{b}_{int(dv * 1e3) + 10}",
                             {"vc": vdd / 2 + dv, "bnd": b, "tper": PROBE_PERIOD, "vs": v}, stop_time(PROBE_PERIOD),
                             STEPS["drift"]))
        res = run_set(cand_text, c, runs, 0, work, f"drift_{len(out)}", jobs)
        out[case] = {b: [delay(res[n]) for n, vals, _, _ in runs if vals["bnd"] == b] for b in bands}
    print(f"stage_study: drift at vctrl {vdd / 2:.3f} V (host clock at {1e-9 / PROBE_PERIOD:.2f} GHz)")
    worst = 0.0
    for b in bands:
        d0 = out["nominal"][b][1]
        k = (out["nominal"][b][2] - out["nominal"][b][0]) / 0.02
        for case in cases:
            if case == "nominal":
                continue
            dd = out[case][b][1] - d0
            mv = -dd / k * 1e3
            worst = max(worst, abs(mv))
            print(f"band {b:2d} {case:8s} {100 * dd / d0:+6.2f} % of delay  {mv:+7.1f} mV of vctrl to restore")
    print(f"drift_vctrl_max_mv = {worst:.1f}")


def main():
    ap = argparse.ArgumentParser(description="Delay-line stage study: tuning, mismatch, drift and range of a "
                                 "candidate stage (benches/stage/NAME.sp)")
    ap.add_argument("--cand", required=True, help="candidate name: benches/stage/NAME.sp")
    ap.add_argument("--corner", default="tt")
    ap.add_argument("--modes", default="tune,sens,drift", help="any of tune, sens, drift")
    ap.add_argument("--bands", default="0,7", help="bands to tune and drift, e.g. 0,7 or 0-15")
    ap.add_argument("--at", action="append", default=[], help="KEY=VALUE: temp, vdd or a corner parameter")
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--out", default=None, help="run folder (default build/stage_study/NAME_CORNER)")
    args = ap.parse_args()

    t0 = time.time()
    corners = sizing.corners()
    process, vdd, temp, params = corners[args.corner]
    params = dict(params)
    for item in args.at:
        key, value = item.split("=")
        if key == "temp":
            temp = float(value)
        elif key == "vdd":
            vdd = float(value)
        elif key in params:
            params[key] = float(value)
        else:
            raise SystemExit(f"stage_study: unknown --at key {key}")
    sigvt = params.pop("sigvt")
    params.pop("nseeds", None)
    cond = (process, vdd, temp, params)
    if "-" in args.bands:
        lo, hi = args.bands.split("-")
        bands = list(range(int(lo), int(hi) + 1))
    else:
        bands = [int(b) for b in args.bands.split(",")]
    cand_text = (CANDIDATES / f"{args.cand}.sp").read_text()
    suffix = "".join(f"_{a.replace('=', '')}" for a in args.at)
    work = Path(args.out) if args.out else WORK / f"{args.cand}_{args.corner}{suffix}"
    print(f"stage_study: candidate {args.cand} at {args.corner} ({process}, {vdd:g} V, {temp:g} C, "
          f"{params}), run folder {work}", flush=True)
    modes = args.modes.split(",")
    if "tune" in modes:
        vcs, figs = tune(cand_text, cond, bands, work, args.jobs, "tune")
        report_tune(vcs, figs, bands, vdd)
    if "sens" in modes:
        sens(cand_text, cond, bands[0], work, args.jobs, sigvt)
    if "drift" in modes:
        drift(cand_text, cond, [bands[0], bands[-1]], work, args.jobs)
    print(f"wall_s = {time.time() - t0:.1f}")
    cputime.print_cpu()


if __name__ == "__main__":
    main()
