"""Bench strike: the strike campaign on one regenerator."""
import csv
import os
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
from gastrel import benchdeck, cputime, flatten, measure, ngspice, strike

ROOT = Path.cwd()

Q = 5e-15
TAU_A = 20e-12
TAU_B = 5e-12
PHASES = 8
FREQS = (3.2e9, 1.6e9)
# Eighths of T from one strike to the next (coprime with 8, so each node's eight strikes take every
# phase): 352 ps at 3.2 GHz, 547 ps at 1.6 GHz. A NAND's internal node xp floats while ck is low, and a
# strike there comes back only once ck rises again: 5/8 of T at 1.6 GHz left it 115 mV off at ff.
GAP = {3.2e9: 9, 1.6e9: 7}
# The line's band and vctrl at one period of each frequency, where the band search keeps them (dline
# bench, op_band_3g2, op_vctrl_3g2, op_band_1g6, op_vctrl_1g6, schematic, this release's line).
OPERATING = {
    "tt": {3.2e9: (0, 0.346), 1.6e9: (4, 0.434)},
    "ss": {3.2e9: (0, 0.249), 1.6e9: (4, 0.358)},
    "ff": {3.2e9: (0, 0.415), 1.6e9: (6, 0.457)},
}
T_SETTLE = 3e-9          # first strike no earlier: bias and tap settled
STEP = "2p"
CHUNKS = 3               # struck runs a frequency
SETTLE_TOL = 0.03        # V: a struck node back on its reference waveform before the next strike
PRE_TOL = 0.5e-12        # struck and reference runs agree before the first strike
JOBS = int(os.environ.get("GASTREL_JOBS", "2"))


def regen_nodes(netlist):
    """Every drain or source net of the regenerator instance xreg, with its fins by type."""
    sub = flatten.read_files(netlist, ROOT / "blocks" / "regen.sp")
    devs = flatten.devices(sub, "xreg", "regen", ["ck", "cg", "rclk", "vdd", "0"])
    return strike.struck_nodes(devs, exclude={"vdd", "0"})


def deck(title, vdd, f_in, op, nodes, sources, vectors, tstop, datfile):
    band, vctrl = op
    bits = [(band >> i) & 1 for i in (2, 1, 0)]
    ctl = ngspice.control_block(f"tran {STEP} {tstop:.6g}", datfile, vectors)
    return f"""* gastrel strike bench, {title}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
.include {ROOT}/blocks/regen.sp
.include {ROOT}/blocks/ckload.sp
.option rshunt=1e10
.option klu
vdd vdd 0 {vdd}
{benchdeck.host_clock(vdd, f_in, 0.5, "0")}
* line stage at the lock point: real bias, the pump's input device on ibias
vctrl vctrl 0 {vctrl}
vb2 band2 0 {bits[0] * vdd}
vb1 band1 0 {bits[1] * vdd}
vb0 band0 0 {bits[2] * vdd}
xbias vctrl vbn vbp ibias vdd 0 bias
Nibias ibias ibias 0 0 nmos_lvt l=20n nfin=2
xs1 ckin ck band2 band1 band0 vbn vbp vdd 0 dl_stage
xs2 ck d2 band2 band1 band0 vbn vbp vdd 0 dl_stage
Cck ck 0 {{1f*wscale}}
Cd2 d2 0 {{1f*wscale}}
Cvn vbn 0 {{1f*wscale}}
Cvp vbp 0 {{1f*wscale}}
xtl1 ck vdd 0 tapload
xtl2 ck vdd 0 tapload
* cg from the logic, static high
vcg cg 0 {vdd}
Ccg cg 0 {{1f*wscale}}
xreg ck cg rclk vdd 0 regen
xl rclk 0 ckload
* junctions of the struck diffusions
{strike.junction_lines(nodes)}
* strikes
{sources}
{ctl}
.end
"""


def run_reference(work, vdd, f_in, op, nodes):
    """The unstruck run: its settled rclk cycle, the tap's rising edge and every node's waveform."""
    period = 1 / f_in
    tstop = float(f"{T_SETTLE + 5 * period:.6g}")
    name = f"ref_{f_in / 1e9:.1f}".replace(".", "g")
    nets = [n.net for n in nodes if n.net != "rclk"]
    vectors = ["v(rclk)", "v(ck)"] + [f"v({n})" for n in nets]
    text = deck(f"reference, {f_in / 1e9:.1f} GHz", vdd, f_in, op, nodes, "* none", vectors, tstop,
                f"{name}.dat")
    log, wall = ngspice.run(text, work, name, timeout_s=1200)
    w = strike.read_run(work / f"{name}.dat", ["rclk", "ck"] + nets, tstop)
    half = vdd / 2
    ref = strike.reference_cycle(w["time"], w["rclk"], half, period, T_SETTLE - 3 * period)
    ck_rise = measure.edges(w["time"], w["ck"], half, "rise")
    t_edge = float(ck_rise[ck_rise >= T_SETTLE - period][0])
    return {"ref": ref, "wave": w, "t_edge": t_edge, "wall": wall, "points": ngspice.time_points(log)}


def run_struck(work, vdd, f_in, op, nodes, chunk, k, t_edge):
    """One struck run: the chunk's cases, each at PHASES times, one after another."""
    period = 1 / f_in
    strikes = strike.schedule(chunk, t_edge, period, GAP[f_in], PHASES)
    tstop = float(f"{strikes[-1].t + max(GAP[f_in] * period / PHASES, 350e-12):.6g}")
    lines = []
    for j, (net, pol) in enumerate(chunk):
        times = [x.t for x in strikes if x.net == net and x.polarity == pol]
        lines.append(strike.source_line(f"is{j}", net, pol, times, Q, TAU_A, TAU_B))
    sources = "\n".join(lines)
    name = f"strike_{f_in / 1e9:.1f}_{k}".replace(".", "g")
    nets = []
    for net, _ in chunk:
        if net not in nets and net != "rclk":
            nets.append(net)
    vectors = ["v(rclk)"] + [f"v({n})" for n in nets]
    text = deck(f"{f_in / 1e9:.1f} GHz, run {k}", vdd, f_in, op, nodes, sources, vectors, tstop,
                f"{name}.dat")
    strike.check_sources(text, nodes, Q)
    log, wall = ngspice.run(text, work, name, timeout_s=1500)
    w = strike.read_run(work / f"{name}.dat", ["rclk"] + nets, tstop)
    (work / f"{name}.dat").unlink()
    return {"strikes": strikes, "wave": w, "tstop": tstop, "wall": wall, "points": ngspice.time_points(log)}


def judge_run(vdd, f_in, ref, run):
    """Verdicts, struck-node peaks and settling of one struck run against the reference."""
    period = 1 / f_in
    half = vdd / 2
    w, strikes = run["wave"], run["strikes"]
    t = w["time"]
    pre = strike.pre_strike_shift(t, w["rclk"], half, ref["ref"], T_SETTLE - 3 * period, strikes[0].t)
    if pre > PRE_TOL:
        raise strike.StrikeError(f"{f_in / 1e9:.1f} GHz: the struck run's edges differ from the reference "
                                 f"by {pre * 1e12:.2f} ps before the first strike")
    verdicts = strike.judge(t, w["rclk"], half, ref["ref"], strikes, run["tstop"])
    rw = ref["wave"]
    rows = []
    ends = [x.t for x in strikes[1:]] + [run["tstop"]]
    for v, t_next in zip(verdicts, ends):
        s = v.strike
        node = w[s.net]
        pk = strike.peak(t, node, s.t, s.t + 200e-12, s.polarity)
        t_chk = t_next - 2e-12
        back = float(np.interp(t_chk, t, node))
        want = float(strike.fold([t_chk], rw["time"], rw[s.net], period, T_SETTLE - 2 * period)[0])
        rows.append({"verdict": v, "peak": pk, "settle": abs(back - want)})
    return rows, pre


def main():
    t0 = time.time()
    corner, vdd, work = benchdeck.command_env()
    nodes = regen_nodes(os.environ["SIGNOFF_NETLIST"])
    all_cases = strike.cases(nodes)
    print(f"# strike: {len(nodes)} nodes of xreg, {len(all_cases)} node-polarity cases, {PHASES} times a "
          f"cycle, {len(FREQS)} frequencies, {Q * 1e15:g} fC, {TAU_A * 1e12:g} / {TAU_B * 1e12:g} ps", flush=True)
    for n in nodes:
        print(f"#   {n.net:18s} p fins {n.p_fins:3d}  n fins {n.n_fins:3d}  {' '.join(n.polarities)}")
    print(f"strike_nodes = {len(nodes)}")
    print(f"strike_cases = {len(all_cases)}")
    ops = OPERATING[corner]

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        refs = dict(zip(FREQS, pool.map(lambda f: run_reference(work, vdd, f, ops[f], nodes), FREQS)))
        for f in FREQS:
            r = refs[f]
            print(f"# reference {f / 1e9:.1f} GHz: band {ops[f][0]}, vctrl {ops[f][1]:.3f} V, rclk high "
                  f"{(r['ref'].fall - r['ref'].rise) * f * 100:.2f} % of T, edges repeat within "
                  f"{r['ref'].spread * 1e12:.3f} ps, {r['wall']:.0f} s", flush=True)
        jobs = []
        for f in sorted(FREQS):
            per = -(-len(all_cases) // CHUNKS)
            for k in range(CHUNKS):
                chunk = all_cases[k * per:(k + 1) * per]
                if chunk:
                    jobs.append((f, k, chunk))
        futures = [pool.submit(run_struck, work, vdd, f, ops[f], nodes, chunk, k, refs[f]["t_edge"])
                   for f, k, chunk in jobs]
        runs = []
        for (f, k, _), fut in zip(jobs, futures):
            r = fut.result()
            print(f"# struck run {f / 1e9:.1f} GHz #{k}: {len(r['strikes'])} strikes, {r['tstop'] * 1e9:.1f} ns, "
                  f"{r['points']} points, {r['wall']:.0f} s", flush=True)
            runs.append((f, r))

    if sum(len(r["strikes"]) for _, r in runs) != len(FREQS) * PHASES * len(all_cases):
        raise strike.StrikeError("the struck runs do not hold every case at every phase")
    table = []
    pre_max = 0.0
    for f, r in runs:
        rows, pre = judge_run(vdd, f, refs[f], r)
        pre_max = max(pre_max, pre)
        for row in rows:
            row["freq"] = f
            table.append(row)

    bad_total = 0
    shift_total = []
    for f in FREQS:
        rows = [x for x in table if x["freq"] == f]
        ver = [x["verdict"] for x in rows]
        bad = sum(v.bad for v in ver)
        bad_total += bad
        w = strike.worst(ver)
        shift_total.append((w, f))
        tag = f"{f / 1e9:.1f}".replace(".", "g")
        period = 1 / f
        min_high = np.nanmin([v.min_high for v in ver])
        min_low = np.nanmin([v.min_low for v in ver])
        print(f"bad_pulses_{tag} = {bad}")
        print(f"edge_shift_max_ps_{tag} = {w.shift * 1e12:.2f}")
        print(f"min_high_pct_{tag} = {min_high / period * 100:.2f}")
        print(f"min_low_pct_{tag} = {min_low / period * 100:.2f}")
        print(f"# worst at {f / 1e9:.1f} GHz: {w.shift * 1e12:.2f} ps, {w.strike.net} struck {w.strike.polarity} "
              f"at {w.strike.phase}/{PHASES} T after the tap's rising edge")
        for v in ver:
            if v.bad:
                print(f"# bad at {f / 1e9:.1f} GHz: {v.strike.net} {v.strike.polarity} at {v.strike.phase}/"
                      f"{PHASES} T: extra {v.extra}, missing {v.missing}, runts {v.runts}")
    w, f = max(shift_total, key=lambda x: x[0].shift)
    print(f"bad_pulses = {bad_total}")
    print(f"edge_shift_max_ps = {w.shift * 1e12:.2f}")
    print(f"# worst edge shift: {w.shift * 1e12:.2f} ps at {f / 1e9:.1f} GHz, {w.strike.net} struck "
          f"{w.strike.polarity} at {w.strike.phase}/{PHASES} T after the tap's rising edge")

    # node peaks and settling
    print("# node peaks (V), highest under up strikes and lowest under down strikes, both frequencies")
    up_max, down_min = -np.inf, np.inf
    for n in nodes:
        parts = []
        for pol in n.polarities:
            pk = [x["peak"] for x in table if x["verdict"].strike.net == n.net and x["verdict"].strike.polarity == pol]
            if not pk:
                continue
            val = max(pk) if pol == strike.UP else min(pk)
            parts.append(f"{pol} {val:+.3f}")
            if pol == strike.UP:
                up_max = max(up_max, val)
            else:
                down_min = min(down_min, val)
        print(f"#   {n.net:18s} {'  '.join(parts)}")
    print(f"node_peak_max_v = {up_max:.3f}")
    print(f"node_peak_min_v = {down_min:.3f}")
    unsettled = [x for x in table if x["settle"] > SETTLE_TOL]
    worst_settle = max(x["settle"] for x in table)
    print(f"strike_unsettled = {len(unsettled)}")
    for x in unsettled:
        v = x["verdict"].strike
        print(f"# not settled: {v.net} {v.polarity} at {v.phase}/{PHASES} T, {x['freq'] / 1e9:.1f} GHz, "
              f"{x['settle'] * 1000:.0f} mV off before the next strike")
    print(f"# largest distance of a struck node from its reference before the next strike: "
          f"{worst_settle * 1000:.1f} mV (tolerance {SETTLE_TOL * 1000:.0f} mV)")
    print(f"strike_pre_shift_ps = {pre_max * 1e12:.3f}")
    print(f"strikes = {len(table)}")

    with open(work / "strike_map.csv", "w", newline="") as fh:
        out = csv.writer(fh)
        out.writerow(["freq_ghz", "net", "polarity", "phase", "shift_ps", "bad", "peak_v"])
        for x in table:
            v = x["verdict"]
            out.writerow([f"{x['freq'] / 1e9:.1f}", v.strike.net, v.strike.polarity, v.strike.phase,
                          f"{v.shift * 1e12:.3f}", v.bad, f"{x['peak']:.4f}"])
    print(f"# strike map: {work / 'strike_map.csv'}")
    print(f"wall_s = {time.time() - t0:.0f}")
    cputime.print_cpu()
    if unsettled:
        x = max(unsettled, key=lambda r: r["settle"])
        raise strike.StrikeError(f"{len(unsettled)} strikes not settled before the next one, worst "
                                 f"{x['verdict'].strike.net} {x['settle'] * 1000:.0f} mV")


if __name__ == "__main__":
    main()
