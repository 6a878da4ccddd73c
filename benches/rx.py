"""Bench rx: the receiver's duty trim"""
import os
import sys
import threading
import time
from pathlib import Path


from gastrel import benchdeck, cputime, measure, ngspice, trim

ROOT = Path.cwd()

T_START = 0.1e-9          # the host clock's first edge (benchdeck.host_clock)
SETTLE = 2                # periods before the first code
HOLD_SWEEP = 2            # periods a code, sweep
HOLD_WINDOW = 2           # periods a code, window ends
STEP = "2p"                # duty runs at 2 ps, confirmed against 1 ps at each corner
CODES = list(range(-63, 64))
CODES_60 = sorted(set(range(-63, 64, 3)) | {-1, 0, 1, 62, 63})
ENDS = [-63, 0, 63]
FREQS = {"32": (3.2e9, 0), "16": (1.6e9, 7)}
VECTORS = ["v(ckin)", "v(ckr)", "v(ckf)", "v(xrx.t1)", "v(xrx.t2)", "i(vmrx)"]
NAMES = ["ckin", "ckr", "ckf", "t1", "t2", "irx"]


def band_sources(band_at, vdd):
    """Band bits from a list of (time, band); 20 ps edges."""
    return "\n".join(benchdeck.bit_pwl(f"vband{i}", f"band{i}", [(t, (band >> i) & 1) for t, band in band_at],
                                      vdd, 20e-12)
                     for i in range(3))


def complements(code, vdd):
    """Nodeset of the receiver's trim-word complements at the first code: without it source stepping at ff
    passed through a singular matrix at one of them."""
    up, dn = max(code, 0), max(-code, 0)
    nodes = [f"v(xrx.tub{i})={vdd * (1 - ((up >> i) & 1)):.4g}" for i in range(6)]
    nodes += [f"v(xrx.tdb{i})={vdd * (1 - ((dn >> i) & 1)):.4g}" for i in range(6)]
    return ".nodeset " + " ".join(nodes)


def code_time(k, hold, period):
    """Time at which code k is applied: a tenth of a period before the input clock falls, when t1 is high
    and t2 low and neither moves."""
    return T_START + (SETTLE + k * hold - 0.1) * period


def deck(name, vdd, f_in, duty_in, vctrl, codes, hold, band_at, rx_on, tstop):
    """One transient: host clock, vctrl, band, rx_on and a code schedule into the fixture."""
    period = 1 / f_in
    changes = [(code_time(k, hold, period), c) for k, c in enumerate(codes)]
    trim = "\n".join(benchdeck.trim_pwl(changes, vdd))
    # when source stepping fails, the operating point is a 5 ns transient at 10 ps from the same nodeset
    # (ngspice's default, 100 ns steps for 10 us, stopped on a too small step at ff)
    ctl = ngspice.control_block(f"optran 1 0 1 10p 5n 0\ntran {STEP} {tstop:.6g}", f"{name}.dat", VECTORS)
    return f"""* gastrel rx bench, run {name}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/benches/rx.sp
* the trim legs' sources float between an off switch and the leg: a 1 GOhm shunt a node
.option rshunt=1e9
* operating point by source stepping from the bias's reference near its running point: gmin stepping
* passed through singular matrices at every corner (the run is void), and source stepping from zero did
* not converge at ff; at ff source stepping for the transient still fails in some cases (a plain .op of
* the same deck converges), and the control block's transient operating point takes over
.option gminsteps=0
.nodeset v(xbias.n1)=0.28 v(xbias.n2)=0.44 v(xbias.rs)=0.077
{complements(codes[0], vdd)}
vdd vdd 0 {vdd}
{benchdeck.host_clock(vdd, f_in, duty_in, "0")}
vctl vctrl 0 {vctrl}
vrxon rx_on 0 {rx_on}
* the line's first stage on ckr, its output with the next stage's wire
xs0 ckr d0 band2 band1 band0 vbn vbp vdd 0 dl_stage
Cd0 d0 0 {{1f*wscale}}
{band_sources(band_at, vdd)}
{trim}
{ctl}
.end
"""


def simulate(work, name, vdd, f_in, duty_in, vctrl, codes, hold, band_at, rx_on=None):
    """Run one transient; returns the waveforms, the code windows [start, end) and the wall time."""
    period = 1 / f_in
    tstop = T_START + (SETTLE + len(codes) * hold) * period + 0.2 * period
    src = rx_on if rx_on is not None else f"{vdd}"
    text = deck(name, vdd, f_in, duty_in, f"{vctrl:.6g}", codes, hold, band_at, src, tstop)
    log, wall = ngspice.run(text, work, name, timeout_s=1200)
    w = measure.read_wrdata(work / f"{name}.dat", NAMES)
    ngspice.check_reached(w["time"][-1], tstop, name)
    starts = [code_time(k, hold, period) for k in range(len(codes))]
    windows = [(s, s + hold * period) for s in starts]
    print(f"rx run {name}: {len(codes)} codes, {tstop * 1e9:.2f} ns, {wall:.1f} s", flush=True)
    return w, windows, wall


def starts(w, vdd):
    """The trim stage's nodes with the input edges that start their falls: t1 falls after ckin falls, t2 and
    ckr after ckin rises."""
    t = w["time"]
    fall = measure.edges(t, w["ckin"], vdd / 2, "fall", hyst=0.1 * vdd)
    rise = measure.edges(t, w["ckin"], vdd / 2, "rise", hyst=0.1 * vdd)
    return {"t1": (w["t1"], fall), "t2": (w["t2"], rise), "ckr": (w["ckr"], rise)}


# Each run is one transient of the fixture (benches/rx.sp) fed by the host clock; the trim code steps inside
# it, applied a tenth of a period before the input falls and held HOLD periods, and ckr's duty is the high
# pulse that starts in the code's last period over T. Bands: 0 at 3.2 GHz, 7 at 1.6 GHz.
#   sweep   vctrl at mid-window (vdd/2): every code at 40 % input at 3.2 and 1.6 GHz, every third code and
#           those next to 0 at 60 % input at 3.2 GHz
#   window  codes -63, 0, +63 at both window ends (2/7 and 5/7 of vdd), 40 and 60 % input, 3.2 GHz in band 0
#           and 1.6 GHz in band 7: ckr, t1 and t2 each make one full edge (past 20 % and 80 % of vdd) for
#           each input edge that drives them
#   glitch  3.2 GHz, code 0, rx_on low while the band goes 0 -> 7 as t1 rises
# The runs go in two lanes, one ngspice process each; the 1.6 GHz sweep runs as codes -63..-1 and 0..63.
# Figures: range (duty at +-63 against 0, % of T), steps between neighbouring codes, monotonic (every step
# up), the code nearest 50 %, dead cases (code windows with a missing edge, sweeps and window runs), the
# least swing of t1 or t2, power at 3.2 GHz code 0, extra or missing ckf edges and ckr pulses under 40 % of
# T in the glitch run. A failed run or a sweep duty that can't be measured exits 1.
def run_lanes(lanes):
    """Run lists of (name, thunk) in parallel lanes, one ngspice process a lane; returns name -> result.
    A lane stops at its first failure and every failure is raised after both lanes end."""
    results, errors = {}, []

    def lane(jobs):
        for name, job in jobs:
            try:
                results[name] = job(results)
            except Exception as exc:  # re-raised below, after the other lane ends
                errors.append(exc)
                return

    threads = [threading.Thread(target=lane, args=(jobs,)) for jobs in lanes]
    for th in threads:
        th.start()
    for th in threads:
        th.join()
    if errors:
        raise errors[0]
    return results


def t1_phase_of(w, windows, period, vdd):
    """Phase of t1's last rise in the code-0 window of the 3.2 GHz sweep (the glitch run's band change)."""
    win = windows[CODES.index(0)]
    rises = measure.edges(w["time"], w["t1"], vdd / 2, "rise")
    r = rises[(rises >= win[0]) & (rises < win[1])]
    if not r.size:
        raise ngspice.SimulationError("glitch: no t1 rise at code 0 in the 3.2 GHz sweep")
    return (r[-1] - T_START) % period


def main():
    corner, vdd, work = benchdeck.command_env()
    t_wall = time.time()
    vmid, vlo, vhi = vdd / 2, 2 / 7 * vdd, 5 / 7 * vdd
    figures, unmeasured, dead, swing_min = {}, [], 0, 100.0
    tables = {}

    # two lanes of about equal simulated time: the 1.6 GHz sweep is split at code 0 into two runs
    def sweep(tag, din, codes):
        f_in, band = FREQS[tag]
        return lambda r, n=f"sweep_{tag}_in{int(din * 100)}": simulate(work, n, vdd, f_in, din, vmid, codes,
                                                                        HOLD_SWEEP, [(0, band)])

    def window(tag, vc, din):
        f_in, band = FREQS[tag]
        return lambda r: simulate(work, f"window_{tag}_{vname_of[vc]}_in{int(din * 100)}", vdd, f_in, din, vc,
                                  ENDS, HOLD_WINDOW, [(0, band)])

    def glitch(r):
        # rx_on low, band 0 -> 7 while t1 rises, rx_on high again
        period = 1 / 3.2e9
        w, windows, _ = r["sweep_32_in40"]
        phase = t1_phase_of(w, windows, period, vdd)
        t_off, t_on = T_START + 4 * period, T_START + 10 * period
        t_band = T_START + 6 * period + phase - 10e-12
        rx_on = (f"pwl(0 {vdd} {t_off:.6g} {vdd} {t_off + 20e-12:.6g} 0 {t_on:.6g} 0 "
                 f"{t_on + 20e-12:.6g} {vdd})")
        out = simulate(work, "glitch", vdd, 3.2e9, 0.40, vmid, [0] * 6, 2, [(0, 0), (t_band, 7)], rx_on)
        return out + (t_band,)

    vname_of = {vlo: "lo", vhi: "hi"}
    neg, pos = [c for c in CODES if c < 0], [c for c in CODES if c >= 0]
    f16, band16 = FREQS["16"]
    lane_a = [("sweep_32_in40", sweep("32", 0.40, CODES)), ("glitch", glitch),
              ("sweep_16_in40_pos", lambda r: simulate(work, "sweep_16_in40_pos", vdd, f16, 0.40, vmid, pos,
                                                       HOLD_SWEEP, [(0, band16)]))]
    lane_b = [("sweep_16_in40_neg", lambda r: simulate(work, "sweep_16_in40_neg", vdd, f16, 0.40, vmid, neg,
                                                       HOLD_SWEEP, [(0, band16)])),
              ("sweep_32_in60", sweep("32", 0.60, CODES_60))]
    for tag in ("16", "32"):
        for vc in (vlo, vhi):
            for din in (0.40, 0.60):
                lane_b.append((f"window_{tag}_{vname_of[vc]}_in{int(din * 100)}", window(tag, vc, din)))
    runs = run_lanes([lane_a, lane_b])

    # the 1.6 GHz sweep's two halves as one table
    wn, winn, _ = runs["sweep_16_in40_neg"]
    wp, winp, _ = runs["sweep_16_in40_pos"]
    halves = [(wn, winn), (wp, winp)]

    # code sweeps at mid-window: every code at 40 % input, every third code and those next to 0 at 60 %
    sweeps = [("32", 0.40, CODES, [(runs["sweep_32_in40"][0], runs["sweep_32_in40"][1])]),
              ("32", 0.60, CODES_60, [(runs["sweep_32_in60"][0], runs["sweep_32_in60"][1])]),
              ("16", 0.40, CODES, halves)]
    for tag, din, codes, parts in sweeps:
        f_in, band = FREQS[tag]
        period = 1 / f_in
        name = f"sweep_{tag}_in{int(din * 100)}"
        duty, alive = [], []
        for w, windows in parts:
            nodes = starts(w, vdd)
            for win in windows:
                duty.append(trim.window_duty(w["time"], w["ckr"], win, period, vdd))
                alive.append(trim.window_alive(w["time"], nodes, win, period, vdd, skip=0))
        for c, d, (ok, sw) in zip(codes, duty, alive):
            swing_min = min(swing_min, sw)
            if d is None:
                unmeasured.append(f"{name} code {c}")
            if d is None or not ok:
                dead += 1
                print(f"rx dead: {name} code {c} (least swing {sw:.1f} % of vdd)")
        tables[name] = (codes, duty)
        if any(d is None for d in duty):
            continue
        if din == 0.40:
            for key, value in trim.sweep_figures(codes, duty).items():
                figures[f"rx_{key}_pct_{tag}" if key != "monotonic" else f"rx_monotonic_{tag}"] = value
        figures[f"rx_duty0_in{int(din * 100)}_pct_{tag}"] = duty[codes.index(0)]
        figures[f"rx_code50_in{int(din * 100)}_{tag}"] = trim.code_nearest(codes, duty)
        if name == "sweep_32_in40":
            # receiver power over the code-0 window
            w, windows = parts[0]
            win = windows[CODES.index(0)]
            figures["rx_power_uw"] = measure.power(w["time"], -w["irx"], vdd, win[0], win[1]) * 1e6

    # per-code duty tables
    for name, (codes, duty) in tables.items():
        cells = [f"{c}:{'--' if d is None else f'{d:.2f}'}" for c, d in zip(codes, duty)]
        print(f"rx duty table {name} (code:duty %): " + " ".join(cells))

    # window ends, both bands, both input duties, codes -63, 0, +63
    for tag in ("32", "16"):
        f_in, band = FREQS[tag]
        period = 1 / f_in
        for vname in ("lo", "hi"):
            for din in (0.40, 0.60):
                name = f"window_{tag}_{vname}_in{int(din * 100)}"
                w, windows, _ = runs[name]
                for c, win in zip(ENDS, windows):
                    ok, sw = trim.window_alive(w["time"], starts(w, vdd), win, period, vdd)
                    swing_min = min(swing_min, sw)
                    d = trim.window_duty(w["time"], w["ckr"], win, period, vdd)
                    if not ok or d is None:
                        dead += 1
                        print(f"rx dead: {name} code {c} (least swing {sw:.1f} % of vdd)")
                    else:
                        print(f"rx {name} code {c}: duty {d:.2f} %, least swing {sw:.1f} % of vdd")

    # glitch: extra or missing ckf edges and short ckr pulses
    f_in, period = 3.2e9, 1 / 3.2e9
    w, _, _, t_band = runs["glitch"]
    figures["wall_s"] = time.time() - t_wall
    t, tend = w["time"], w["time"][-1]
    lo, hi = T_START + period, tend - period
    n_in = measure.edges(t, w["ckin"], vdd / 2, "rise", hyst=0.1 * vdd)
    n_f = measure.edges(t, w["ckf"], vdd / 2, "rise")
    n_in = int(((n_in >= lo) & (n_in < hi)).sum())
    n_f = int(((n_f >= lo) & (n_f < hi)).sum())
    pulses = measure.pulse_widths(t, w["ckr"], vdd / 2, period=period, min_share=0.4, t_from=T_START + 0.5 * period)
    figures["rx_ckf_extra_edges"] = max(n_f - n_in, 0)
    figures["rx_ckf_missing_edges"] = max(n_in - n_f, 0)
    figures["rx_gate_runt"] = int(pulses.runts.size)
    figures["rx_glitch_band_time_ns"] = t_band * 1e9

    # worst over both frequencies
    if all(f"rx_range_pos_pct_{tag}" in figures for tag in FREQS):
        figures["rx_range_min_pct"] = min(figures[f"rx_range_{s}_pct_{tag}"] for s in ("pos", "neg") for tag in FREQS)
        figures["rx_step_worst_pct"] = max(figures[f"rx_step_max_pct_{tag}"] for tag in FREQS)
        figures["rx_monotonic"] = min(figures[f"rx_monotonic_{tag}"] for tag in FREQS)
    figures["rx_dead_cases"] = dead
    figures["rx_swing_min_pct"] = swing_min
    figures["wall_s"] = time.time() - t_wall
    for k, v in figures.items():
        print(f"{k} = {v:.4g}" if isinstance(v, float) else f"{k} = {v}")
    cputime.print_cpu()
    if unmeasured:
        print("rx: duty not measured (no ckr pulse) at " + ", ".join(unmeasured[:10]))
        sys.exit(1)


if __name__ == "__main__":
    main()
