"""Bench noise: random-jitter estimate at 1.6 GHz, ss"""
import json
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from gastrel import benchdeck, cputime, flatten, jitter, measure, ngspice, noise_budget
from gastrel.window import window

ROOT = Path.cwd()

F_IN = 1.6e9
T = 1.0 / F_IN
STEP = "1p"
I_CP = 96e-6              # pump current (the plan's value)
C_LOOP = 500e-15          # loop capacitor before cscale
Q_KICK = 4e-18            # 4 aF.V a kick on a net of up to six fins, more on a stronger net (kick_charge)
KICK_W = 4e-12            # triangle, 2 ps up and 2 ps down
KICKS_PER_NET = 20        # at least, more where a lane has fewer nets
KICKS_MAX = 50
KICKED_CYCLES_MAX = 60    # the kicked runs' length, set by the 12-minute run time
CLEAN_EVERY = 16          # every sixteenth cycle of a kicked run carries no kick (drift reference)
SETTLE = 4                # cycles before the first kick
LIN_CYCLES = 4            # the linearity pair: a clean and a kicked cycle for one kick and for two
PHASE_STEP = 2.5e-12      # frozen operating points along the cycle
NOISE_F = (1e4, 1e10, 5)  # .noise from, to, points a decade
F_LO, F_HI = 1e4, 1e8
SWING_MIN = 0.1           # a net is kicked if it swings by more than this share of vdd
NOISY_SHARE = 0.01        # and a device on it has a thermal noise of at least this share of its block's loudest
WORKERS = 2
TRIM = 0                  # receiver trim code (positive: trim_up)
REGENS = {0: 4}           # output phase: its tap (the regenerator of the chain)


# ------------------------------------------------------------------------------------------------------
# decks

def band_sources(band, vdd):
    return "\n".join(f"vband{i} band{i} 0 {vdd if (band >> i) & 1 else 0}" for i in range(3))


def trim_sources(code, vdd):
    up, dn = (code, 0) if code >= 0 else (0, -code)
    out = [f"vtu{i} trim_up{i} 0 {vdd if (up >> i) & 1 else 0}" for i in range(6)]
    out += [f"vtd{i} trim_dn{i} 0 {vdd if (dn >> i) & 1 else 0}" for i in range(6)]
    return "\n".join(out)


def common(vdd, vctrl, band):
    """Supplies, host clock, vctrl, the bias with ibias into a diode standing for the pump's, band code."""
    return f"""vdd vdd 0 {vdd}
vss vss 0 0
* nodes between off devices (band plates, trim legs) have no DC path: 1 GOhm a node
.option rshunt=1e9
* operating point by source stepping from the bias's reference near its running point: gmin stepping
* passes through a singular matrix, which voids the run
.option gminsteps=0
.nodeset v(xbias.n1)=0.28 v(xbias.n2)=0.44 v(xbias.rs)=0.077
{benchdeck.host_clock(vdd, F_IN, 0.5, "vss")}
vctl vctrl 0 {vctrl:.5f}
xbias vctrl vbn vbp ibias vdd vss bias
Ncp ibias ibias vss vss nmos_lvt l=20n nfin=2
Cvbn vbn vss {{1f*wscale}}
Cvbp vbp vss {{1f*wscale}}
Cib ibias vss {{1f*wscale}}
{band_sources(band, vdd)}"""


def tap_loads(real_regens):
    """Every tap's load outside the line: a regenerator (rclk0's on d4, with its 46 fF, in the chain) or its
    two input gates, and two tap-buffer inputs. d0 carries the dummy regenerator input of the top level
    (b low)."""
    lines = []
    for k in range(5):
        phase = next((p for p, tap in REGENS.items() if tap == k), None)
        if phase is not None and real_regens:
            lines += [f"xreg{phase} d{k} vdd rclk{phase} vdd vss regen", f"xload{phase} rclk{phase} vss ckload"]
        else:
            b = "vss" if k == 0 else "vdd"
            for s in "ab":
                lines += [f"xr{s}{k} d{k} {b} r{s}{k}p r{s}{k}n vdd vss sonand2",
                          f"Cr{s}{k}p r{s}{k}p vss {{cwire*wscale}}", f"Cr{s}{k}n r{s}{k}n vss {{1f*wscale}}"]
        lines += [f"xta{k} d{k} vdd vss tapload", f"xtb{k} d{k} vdd vss tapload"]
    return "\n".join(lines)


def line_deck(env, vdd, vctrl, band, tstop, name):
    """Line alone, S0 driven by the host clock's INVx4, for the lock point."""
    ctl = ngspice.control_block(f"tran {STEP} {tstop:.4g}", f"{name}.dat", ["v(d0)", "v(d4)"])
    return f"""* gastrel noise bench: line at 1.6 GHz
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/blocks/dline.sp
{common(vdd, vctrl, band)}
xdl ckin d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd vss dline
{tap_loads(False)}
{ctl}
.end
"""


def chain_deck(env, vdd, vctrl, band, trim, tstop, name, vectors, kicks="", tstart=None):
    """Receiver, line and the loaded regenerator on d4 at 1.6 GHz, as in the top level; optional kicks."""
    tran = f"tran {STEP} {tstop:.4g}" + (f" {tstart:.4g}" if tstart is not None else "")
    ctl = ngspice.control_block(tran, f"{name}.dat", vectors)
    return f"""* gastrel noise bench: receiver, line and regenerators at 1.6 GHz
.include {env['header']}
.include {env['netlist']}
.include {ROOT}/blocks/dline.sp
.include {ROOT}/blocks/regen.sp
.include {ROOT}/blocks/ckload.sp
{common(vdd, vctrl, band)}
{trim_sources(trim, vdd)}
vrxon rx_on 0 {vdd}
vrst rst_n 0 {vdd}
xrx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn5 trim_dn4 trim_dn3
+ trim_dn2 trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd vss rx
xdiv ckf rst_n lclk vdd vss div8
xdl ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd vss dline
Cckf ckf vss {{1f*wscale}}
Cckr ckr vss {{1f*wscale}}
Clclk lclk vss {{1f*wscale}}
{tap_loads(True)}
{kicks}
{ctl}
.end
"""


def sources_deck(env, vdd, vctrl):
    """.noise of the pump (both switches on, current into vctrl held at the lock point) and of the bias."""
    lo, hi, per = NOISE_F
    noise = [f"noise v(icp) vhold dec {per} {lo:g} {hi:g}", "setplot noise1", "wrdata cp_noise.dat onoise_spectrum",
             "destroy all",
             f"noise v(vbn) vhold dec {per} {lo:g} {hi:g}", "setplot noise1", "wrdata vbn_noise.dat inoise_spectrum",
             "destroy all",
             f"noise v(vbp) vhold dec {per} {lo:g} {hi:g}", "setplot noise1", "wrdata vbp_noise.dat inoise_spectrum"]
    return f"""* gastrel noise bench: pump and bias noise at the lock point
.include {env['header']}
.include {env['netlist']}
vdd vdd 0 {vdd}
vss vss 0 0
.option rshunt=1e9
.option gminsteps=0
.nodeset v(xbias.n1)=0.28 v(xbias.n2)=0.44 v(xbias.rs)=0.077
vhold vh 0 dc {vctrl:.5f} ac 1
vsense vctrl vh 0
* current-sense output: 1 V/A, noiseless
hsense icp 0 vsense 1
vup up 0 {vdd}
vdn dn 0 {vdd}
xbias vctrl vbn vbp ibias vdd vss bias
xcp up dn vss vctrl ibias vdd vss cp
Cvbn vbn vss {{1f*wscale}}
Cvbp vbp vss {{1f*wscale}}
.control
pre_osdi {ngspice.OSDI}
set num_threads=1
{chr(10).join(noise)}
.endc
.end
"""


def pfd_deck(env, vdd, name):
    """PFD at zero phase error (ref and fb from one host clock): the reset pulse that turns the pump on."""
    ctl = ngspice.control_block(f"tran {STEP} {4 * T:.4g}", f"{name}.dat", ["v(up)", "v(dn)"])
    return f"""* gastrel noise bench: PFD reset pulse at lock
.include {env['header']}
.include {env['netlist']}
vdd vdd 0 {vdd}
vss vss 0 0
{benchdeck.host_clock(vdd, F_IN, 0.5, "vss")}
xin vss vdd ckin tap INVx4_ASAP7_75t_R
varm arm 0 {vdd}
xpfd tap tap arm up dn vdd vss pfd
Cup up vss {{1f*wscale}}
Cdn dn vss {{1f*wscale}}
{ctl}
.end
"""


def frozen_deck(env, devs, volts, name):
    """Every device alone, its terminals held at one phase's voltages; one .noise, each device's share."""
    lines = [f"* gastrel noise bench: frozen operating point {name}",
             f".include {env['header']}", "vin inx 0 dc 0 ac 1", "rin inx 0 1"]
    prev = "0"
    for k, d in enumerate(devs):
        dr, g, s, b = (volts[n] for n in d.nodes)
        lines += [f"vd{k} dd{k} 0 {dr:.6f}", f"vm{k} d{k} dd{k} 0", f"vg{k} g{k} 0 {g:.6f}",
                  f"vs{k} s{k} 0 {s:.6f}", f"vb{k} b{k} 0 {b:.6f}",
                  f"Ndev{k} d{k} g{k} s{k} b{k} {d.model} {d.params}",
                  f"h{k} o{k} {prev} vm{k} 1"]
        prev = f"o{k}"
    lo, hi, per = NOISE_F
    vecs = " ".join(f"onoise_ndev{k} onoise_ndev{k}_1overf" for k in range(len(devs)))
    lines += [".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1",
              f"noise v({prev}) vin dec {per} {lo:g} {hi:g} 1", "setplot noise1", "set wr_singlescale",
              f"wrdata {name}.dat {vecs}", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------------
# runs


# ------------------------------------------------------------------------------------------------------
# runs

def run_all(jobs, work):
    """Run (deck text, name, time-out) jobs, two ngspice at a time."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = [pool.submit(ngspice.run, deck, work, name, timeout) for deck, name, timeout in jobs]
        return [f.result()[0] for f in futures]


def read(work, name, names, tstop=None, single=False):
    w = measure.read_wrdata(work / f"{name}.dat", names, single_scale=single)
    if tstop is not None:
        ngspice.check_reached(w["time"][-1], tstop, name)
    return w


def line_delays(env, vdd, work, runs):
    """d0 -> d4 delay of the first whole edge for each (band, vctrl), two runs at a time."""
    tstop = 0.3e-9 + 0.5 * T + 2.4 * T
    jobs = [(line_deck(env, vdd, v, b, tstop, f"line_b{b}_{v:.4f}"), f"line_b{b}_{v:.4f}", 600) for b, v in runs]
    run_all(jobs, work)
    out = []
    for b, v in runs:
        w = read(work, f"line_b{b}_{v:.4f}", ["d0", "d4"], tstop)
        r0 = measure.edges(w["time"], w["d0"], vdd / 2, "rise")
        r4 = measure.edges(w["time"], w["d4"], vdd / 2, "rise")
        if r0.size < 1 or r4.size < 1:
            raise ngspice.SimulationError(f"line, band {b}, vctrl {v:.3f} V: the taps do not toggle")
        out.append(float(r4[0] - r0[0]))
        print(f"# lock point: band {b}, vctrl {v:.4f} V: d0 -> d4 {out[-1] * 1e12:.1f} ps", flush=True)
    return out


def lock_point(env, vdd, work):
    """The band search's choice at 1.6 GHz: the lowest band whose line reaches one period with vctrl at the
    upper search threshold (two bands tried a round); vctrl interpolated between the thresholds."""
    _, vs_lo, vs_hi, _ = window(vdd)
    lo, hi, at_hi, at_lo = 0, 7, {}, {}
    while lo < hi:
        tries = sorted({lo + (hi - lo) // 3, lo + 2 * (hi - lo) // 3} - set(at_hi))
        runs = [(b, vs_hi) for b in tries]
        if len(runs) == 1 and at_hi.get(hi, 0.0) >= T and hi not in at_lo:
            runs.append((hi, vs_lo))          # the free process: the lowest reaching band's other end
        for (b, v), d in zip(runs, line_delays(env, vdd, work, runs)):
            (at_hi if v == vs_hi else at_lo)[b] = d
        reach = [b for b in at_hi if lo <= b <= hi and at_hi[b] >= T]
        short = [b for b in at_hi if lo <= b <= hi and at_hi[b] < T]
        hi = min(reach + [hi])
        lo = max([b + 1 for b in short] + [lo])
    band = lo
    runs = ([] if band in at_lo else [(band, vs_lo)]) + ([] if band in at_hi else [(band, vs_hi)])
    got = dict(zip(runs, line_delays(env, vdd, work, runs))) if runs else {}
    d_lo = at_lo[band] if band in at_lo else got[(band, vs_lo)]
    d_hi = at_hi[band] if band in at_hi else got[(band, vs_hi)]
    if not d_lo <= T <= d_hi:
        raise ngspice.SimulationError(f"no band holds one period of 1.6 GHz between the search thresholds "
                                      f"(band {band}: {d_lo * 1e12:.1f} .. {d_hi * 1e12:.1f} ps)")
    return band, vs_lo + (T - d_lo) * (vs_hi - vs_lo) / (d_hi - d_lo)


# ------------------------------------------------------------------------------------------------------
# lanes

def rename(net, old, new):
    """A representative instance's net under a sibling instance's names."""
    for a, b in zip(old, new):
        if net == a:
            return b
        if net.startswith(a + "."):
            return b + net[len(a):]
    return net


def lane_plan(subckts):
    """Devices whose noise is estimated, and the lanes their nets are kicked in.

    A lane is a piece of the edge's path between two checkpoints (nets whose crossing is read). A kick in a
    lane moves its checkpoint and what follows, not the lane's input, so every lane can take a kick in the
    same cycle and each is read as the difference of its two crossings. The receiver has four lanes (its
    input inverter, the two trim inverters, the gate); each line stage two (its middle node, its output);
    each regenerator three (chain 1's NAND, its inverter, the recombiner). The duplicate chain mirrors
    chain 1 and counts twice. Returns the devices by block, and for each lane its checkpoint, its input,
    its nets and, for the stage and regenerator copies, the representative lane and net names."""
    rx_ports = (["ckin", "rx_on"] + [f"trim_up{i}" for i in range(5, -1, -1)]
                + [f"trim_dn{i}" for i in range(5, -1, -1)]
                + ["vbn", "vbp", "band2", "band1", "band0", "ckf", "ckr", "vdd", "vss"])
    rx = flatten.devices(subckts, "xrx", "rx", rx_ports)
    stage = flatten.devices(subckts, "xdl.xs2", "dl_stage",
                            ["d1", "d2", "band2", "band1", "band0", "vbn", "vbp", "vdd", "vss"])
    regen = flatten.devices(subckts, "xreg0", "regen", ["d4", "vdd", "rclk0", "vdd", "vss"])
    regen = [d for d in regen if not d.name.startswith(("xreg0.xb1d.", "xreg0.xb4d.", "xreg0.xcg."))]
    supplies = {"vdd", "vss", "0"}

    lanes = {}

    def add(name, cp, prev, nets, rep=None, old=(), new=()):
        lanes[name] = {"cp": cp, "prev": prev, "nets": nets, "rep": rep or name, "old": old, "new": new}

    rx_nets = flatten.nets_of(rx, supplies | {"ckin"})
    leaf = lambda n: n.split(".")[-1]
    groups = {"rx_x": [], "rx_t1": [], "rx_t2": [], "rx_ckr": []}
    for n in rx_nets:
        if leaf(n) in ("x", "ckf"):
            groups["rx_x"].append(n)
        elif leaf(n) in ("t1", "n1", "h1") or leaf(n).startswith(("su", "ca", "sna", "spf")):
            groups["rx_t1"].append(n)
        elif leaf(n) in ("t2", "n2", "h2", "vbnt", "vbpt") or leaf(n).startswith(("sd", "cb", "snc", "spg")):
            groups["rx_t2"].append(n)
        else:
            groups["rx_ckr"].append(n)
    add("rx_x", "xrx.x", "ckin", groups["rx_x"])
    add("rx_t1", "xrx.t1", "xrx.x", groups["rx_t1"])
    add("rx_t2", "xrx.t2", "xrx.t1", groups["rx_t2"])
    add("rx_ckr", "ckr", "xrx.t2", groups["rx_ckr"])

    st_nets = flatten.nets_of(stage, supplies | {"d1"})
    st_a = [n for n in st_nets if leaf(n) in ("mid", "s1n", "s1p") or leaf(n).startswith(("ca", "dm"))]
    st_b = [n for n in st_nets if n not in st_a]
    for j in range(5):
        old, new = ("xdl.xs2", "d2"), (f"xdl.xs{j}", f"d{j}")
        inp = "ckr" if j == 0 else f"d{j - 1}"
        add(f"s{j}a", f"xdl.xs{j}.mid", inp, [rename(n, old, new) for n in st_a], "s2a", new, old)
        add(f"s{j}b", f"d{j}", f"xdl.xs{j}.mid", [rename(n, old, new) for n in st_b], "s2b", new, old)

    rg_nets = flatten.nets_of(regen, supplies | {"d4"})
    rg = {"nand": [n for n in rg_nets if n.startswith("xreg0.xb1.") or n in ("xreg0.p1", "xreg0.n1")],
          "inv": [n for n in rg_nets if n.startswith("xreg0.xb4.") or n in ("xreg0.op", "xreg0.on")]}
    rg["comb"] = [n for n in rg_nets if n not in rg["nand"] + rg["inv"]]
    for phase, tap in REGENS.items():
        old, new = ("xreg0", "rclk0"), (f"xreg{phase}", f"rclk{phase}")
        cps = {"nand": f"xreg{phase}.n1", "inv": f"xreg{phase}.op", "comb": f"rclk{phase}"}
        prevs = {"nand": f"d{tap}", "inv": f"xreg{phase}.n1", "comb": f"xreg{phase}.op"}
        for part in ("nand", "inv", "comb"):
            add(f"g{phase}_{part}", cps[part], prevs[part], [rename(n, old, new) for n in rg[part]],
                f"g0_{part}", new, old)
    return {"rx": rx, "stage": stage, "regen": regen}, lanes


def crossing_before(w, net, level, t_end):
    """The last crossing (either way) of net in the period before t_end."""
    e = measure.edges(w["time"], w[net], level, "both")
    e = e[(e <= t_end + 1e-15) & (e > t_end - T)]
    if e.size == 0:
        raise ngspice.SimulationError(f"{net} does not cross vdd/2 in the period before {t_end:.4g} s")
    return float(e[-1])


def path_crossings(w, lanes, vdd, t_out):
    """Crossing of every checkpoint on the paths to the outputs, walking back from rclk0's edge at t_out;
    each other regenerator from its first output edge after its tap's crossing."""
    cross = {"rclk0": t_out}
    order = ["rclk0", "xreg0.op", "xreg0.n1", "d4", "xdl.xs4.mid", "d3", "xdl.xs3.mid", "d2", "xdl.xs2.mid",
             "d1", "xdl.xs1.mid", "d0", "xdl.xs0.mid", "ckr", "xrx.t2", "xrx.t1", "xrx.x", "ckin"]
    for a, b in zip(order, order[1:]):
        cross[b] = crossing_before(w, b, vdd / 2, cross[a])
    for phase, tap in REGENS.items():
        if phase == 0:
            continue
        r = measure.edges(w["time"], w[f"rclk{phase}"], vdd / 2, "rise")
        r = r[r > cross[f"d{tap}"]]
        if r.size == 0:
            raise ngspice.SimulationError(f"rclk{phase} has no rising edge after d{tap}'s")
        cross[f"rclk{phase}"] = float(r[0])
        cross[f"xreg{phase}.op"] = crossing_before(w, f"xreg{phase}.op", vdd / 2, cross[f"rclk{phase}"])
        cross[f"xreg{phase}.n1"] = crossing_before(w, f"xreg{phase}.n1", vdd / 2, cross[f"xreg{phase}.op"])
    return cross


def direction(w, net, t_cross, vdd):
    """'rise' or 'fall': the way net crosses vdd/2 at t_cross in the noiseless run."""
    i = int(np.searchsorted(w["time"], t_cross))
    return "rise" if w[net][min(i + 1, w["time"].size - 1)] >= vdd / 2 else "fall"


def kick_schedule(lanes, per_net, rng):
    """Kick list of each lane, (net, time from the lane's checkpoint crossing) a kicked cycle: seven in ten
    of a net's kicks spread over the lane's window (its input's crossing - 20 ps to its checkpoint's + 5 ps),
    the rest over the remainder of the cycle. The copies of a representative lane (the five stages) share
    its list between them."""
    sched = {}
    for rep in sorted({lane["rep"] for lane in lanes.values()}):
        copies = [name for name, lane in lanes.items() if lane["rep"] == rep]
        lo, hi = lanes[rep]["window"]
        k = per_net[rep]
        inside = int(round(0.7 * k))
        phases = list(np.linspace(lo, hi, inside)) + [p - T for p in np.linspace(hi, lo + T, k - inside + 2)[1:-1]]
        entries = [(n, float(p)) for n in lanes[rep]["kick"] for p in phases]
        entries = [entries[i] for i in rng.permutation(len(entries))]
        for c, name in enumerate(copies):
            lane = lanes[name]
            sched[name] = [(rename(n, lane["new"], lane["old"]), p) for n, p in entries[c::len(copies)]]
    return sched


def kick_charge(devs, net):
    """Kick charge for a net: Q_KICK for up to six fins of drain or source on it, in proportion above that
    (at most 8 times). A kick on a strong net (the output driver's, 82 fins into 46 fF) must still move the
    edge above the transient's own scatter of about 10 fs, and stays within a few mV."""
    fins = sum(int(re.search(r"nfin=(\d+)", d.params).group(1)) for d in devs if net in (d.nodes[0], d.nodes[2]))
    return Q_KICK * min(8.0, max(1.0, fins / 6.0))


def kick_sources(plan, base, lanes):
    """PWL current sources, one a kicked net: a triangle of KICK_W and the kick's charge at each kick time."""
    by_net = {}
    for cyc, kicks in plan.items():
        for name, (net, ph, q) in kicks.items():
            by_net.setdefault(net, []).append((base[lanes[name]["cp"]] + cyc * T + ph, q))
    lines = []
    for i, (net, ks) in enumerate(sorted(by_net.items())):
        pts = ["0 0"]
        for t, q in sorted(ks):
            pts += [f"{t:.6e} 0", f"{t + KICK_W / 2:.6e} {2 * q / KICK_W:.6e}", f"{t + KICK_W:.6e} 0"]
        lines.append(f"ik{i} vss {net} pwl({' '.join(pts)})")
    return "\n".join(lines)


# ------------------------------------------------------------------------------------------------------

def main():
    """Estimate at ss only (the row is the slow corner's); at tt and ff say so and exit 0.
      1. lock point: the lowest band that reaches one period at the upper search threshold, and its vctrl
      2. the chain there, noiseless: node voltages of one cycle, crossings, gains K_DL, K_S0, K_rx
      3. .noise of every transistor of the receiver, one stage and one regenerator at frozen operating points
         2.5 ps apart, of the bias referred to vctrl, of the pump with both switches on, and the PFD's pulse
      4. the kicked transient in two lanes, one net a lane a cycle, one cycle kicked twice for linearity
      5. the budget at the worst output, 10 kHz to 100 MHz, written to noise_budget.json
    """
    corner, vdd, work = benchdeck.command_env()
    env = {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"]}
    subckts = flatten.read_files(env["netlist"], ROOT / "blocks/dline.sp", ROOT / "blocks/regen.sp")
    noisy, lanes = lane_plan(subckts)
    print(f"noise_devices = {sum(len(v) for v in noisy.values())}")
    if corner != "ss":
        print(f"# noise: the random-jitter row is the slow corner's; nothing is estimated at {corner}")
        print("rj_estimated = 0")
        return
    print("rj_estimated = 1")
    t_start = time.time()
    cscale = float(os.environ["SIGNOFF_CSCALE"])
    # Trim code 0: the DCC search's code at 1.6 GHz is not known here, and the loop's ss code (-34, set for
    # the first-cut receiver at 3.2 GHz) stops the trim stage of the receiver's second cut in band 4 at ss.
    trim = TRIM

    # lock point of the line at 1.6 GHz
    band, vlock = lock_point(env, vdd, work)
    print(f"band = {band}")
    print(f"vctrl_lock_v = {vlock:.4f}")

    # noiseless chain at the lock point and at vctrl + 25 mV
    devlist = [(blk, d) for blk, devs in noisy.items() for d in devs]
    dev_nets = {n for _, d in devlist for n in d.nodes} - {"0"}
    kick_nets = {n for lane in lanes.values() for n in lane["nets"]}
    checkpoints = {lane["cp"] for lane in lanes.values()} | {lane["prev"] for lane in lanes.values()}
    save = sorted(dev_nets | kick_nets | checkpoints)
    gain_nets = ["ckin", "ckr", "d0", "d1", "d2", "d3", "d4"]
    tstop = 0.1e-9 + 4 * T
    jobs = [(chain_deck(env, vdd, vlock, band, trim, tstop, "ref", [f"v({n})" for n in save],
                        tstart=tstop - 3 * T), "ref", 900),
            (chain_deck(env, vdd, vlock + 0.025, band, trim, tstop, "kup", [f"v({n})" for n in gain_nets]),
             "kup", 900)]
    run_all(jobs, work)
    ref = read(work, "ref", save, tstop)
    out_edges = measure.edges(ref["time"], ref["rclk0"], vdd / 2, "rise")
    if out_edges.size == 0:
        raise ngspice.SimulationError("ref: rclk0 does not toggle (the chain passes no clock)")
    t_out = float(out_edges[-1])
    cross = path_crossings(ref, lanes, vdd, t_out)
    print(f"line_delay_ps = {(cross['d4'] - cross['d0']) * 1e12:.2f}")

    def delays(w):
        d = {"rx": cross["ckr"] - cross["ckin"], "s0": cross["d0"] - cross["ckr"]}
        for m in range(1, 5):
            d[f"d{m}"] = cross[f"d{m}"] - cross["d0"]
        if w is None:
            return d
        moved = {}
        for net in gain_nets[1:] + ["ckin"]:
            e = measure.edges(w["time"], w[net], vdd / 2, direction(ref, net, cross[net], vdd))
            moved[net] = float(e[np.argmin(np.abs(e - cross[net]))])
        out = {"rx": moved["ckr"] - moved["ckin"], "s0": moved["d0"] - moved["ckr"]}
        for m in range(1, 5):
            out[f"d{m}"] = moved[f"d{m}"] - moved["d0"]
        return out
    base_d = delays(None)
    up_d = delays(read(work, "kup", gain_nets, tstop))
    k = {key: (up_d[key] - base_d[key]) / 0.025 for key in base_d}
    k_dl = k["d4"]
    g = k_dl * I_CP / (C_LOOP * cscale)
    print(f"k_dl_ps_per_v = {k_dl * 1e12:.1f}")
    print(f"k_s0_ps_per_v = {k['s0'] * 1e12:.1f}")
    print(f"k_rx_ps_per_v = {k['rx'] * 1e12:.1f}")
    print(f"loop_gain = {g:.4f}")

    # frozen operating points along the last cycle, the pump, the bias and the PFD
    grid = np.arange(0.0, T, PHASE_STEP)
    t0 = t_out - T
    volts = {n: np.interp(t0 + grid, ref["time"], ref[n]) for n in dev_nets}
    volts["0"] = np.zeros_like(grid)
    devs = [d for _, d in devlist]
    jobs = [(sources_deck(env, vdd, vlock), "sources", 300), (pfd_deck(env, vdd, "pfd"), "pfd", 300)]
    for p in range(grid.size):
        name = f"frozen{p:03d}"
        jobs.append((frozen_deck(env, devs, {n: v[p] for n, v in volts.items()}, name), name, 300))
    run_all(jobs, work)
    names = [x for j in range(len(devs)) for x in (f"n{j}", f"f{j}")]
    s_th = np.zeros((len(devs), grid.size))
    s_fl = None
    for p in range(grid.size):
        w = read(work, f"frozen{p:03d}", names, single=True)
        freq = w["time"]
        if s_fl is None:
            s_fl = np.zeros((len(devs), grid.size, freq.size))
        for j in range(len(devs)):
            total, flick = w[f"n{j}"] ** 2, w[f"f{j}"] ** 2
            s_fl[j, p] = flick
            s_th[j, p] = float(np.median(np.maximum(total - flick, 0.0)))
    print(f"# frozen operating points: {grid.size} phases x {len(devs)} devices", flush=True)
    pfdw = read(work, "pfd", ["up", "dn"], 4 * T)
    pw = measure.pulse_widths(pfdw["time"], pfdw["up"], vdd / 2, t_from=T)
    if pw.count == 0:
        raise ngspice.SimulationError("pfd: no up pulse with ref and fb together")
    t_on = float(np.mean(pw.widths))
    print(f"pump_on_ps = {t_on * 1e12:.2f}")

    # kicked nets: nets of a lane that swing and that carry a noisy device's drain or source; the stage
    # and regenerator copies take their representative's list under their own names
    peak = {blk: max(float(th.max()) for (b, _), th in zip(devlist, s_th) if b == blk) for blk in noisy}
    loud = {n for (blk, d), th in zip(devlist, s_th) if th.max() >= NOISY_SHARE * peak[blk]
            for n in (d.nodes[0], d.nodes[2])}
    swings = lambda net: float(np.ptp(ref[net][ref["time"] >= t0])) >= SWING_MIN * vdd
    for name, lane in lanes.items():
        rep = lanes[lane["rep"]]
        lane["kick"] = [rename(n, lane["new"], lane["old"]) for n in rep["nets"] if n in loud and swings(n)]
        lane["window"] = (cross[lane["prev"]] - cross[lane["cp"]] - 20e-12, 5e-12)
    reps = {lane["rep"] for lane in lanes.values()}
    copies = {rep: sum(1 for lane in lanes.values() if lane["rep"] == rep) for rep in reps}
    cycles = min(KICKED_CYCLES_MAX,
                 max(-(-KICKS_PER_NET * len(lanes[rep]["kick"]) // copies[rep]) for rep in reps))
    per_net = {rep: min(KICKS_MAX, cycles * copies[rep] // max(1, len(lanes[rep]["kick"]))) for rep in reps}
    crowded = {rep: per_net[rep] for rep in reps if lanes[rep]["kick"] and per_net[rep] < KICKS_PER_NET}
    if crowded:
        print(f"# kicks: the run-time cap of {KICKED_CYCLES_MAX} kicked cycles leaves fewer than {KICKS_PER_NET} "
              f"kicks a net in " + ", ".join(f"{rep} ({n} a net)" for rep, n in crowded.items()))
    print(f"isf_kicks_per_net_min = {min(per_net[rep] for rep in reps if lanes[rep]['kick'])}")
    sched = kick_schedule(lanes, per_net, np.random.default_rng(1))
    n_kicked = max(len(v) for v in sched.values())
    print(f"# kicks: {sum(len(v) for v in sched.values())} into {sum(len(l['kick']) for l in lanes.values())} "
          f"nets in {len(lanes)} lanes, {n_kicked} kicked cycles", flush=True)
    print(f"isf_kicks = {sum(len(v) for v in sched.values())}")

    # two kicked runs side by side, each lane's list split between them; run 1 ends with the linearity pair
    # (LIN_CYCLES more cycles), so it takes that many fewer of each lane's kicks and the two end together
    rep_net = lambda name, net: rename(net, lanes[name]["old"], lanes[name]["new"])
    charge = lambda name, net: kick_charge(devs, rep_net(name, net))
    c_ref = int(np.floor(t_out / T))
    base = {net: cross[net] - c_ref * T for net in cross}
    split = {name: max(0, (len(v) - LIN_CYCLES + 1) // 2) for name, v in sched.items()}
    runs = []
    for r in range(2):
        half = {name: (v[:split[name]] if r == 0 else v[split[name]:]) for name, v in sched.items()}
        count = max(len(v) for v in half.values())
        clean, slots, c = list(range(SETTLE)), [], SETTLE
        while len(slots) < count:
            (clean if (c - SETTLE) % CLEAN_EVERY == 0 else slots).append(c)
            c += 1
        plan = {cyc: {name: (v[i][0], v[i][1], charge(name, v[i][0])) for name, v in half.items() if i < len(v)}
                for i, cyc in enumerate(slots)}
        lin = {}
        if r == 0:
            for mult in (1, 2):
                clean.append(c)
                plan[c + 1] = {name: (lane["cp"], 0.3 * lane["window"][0], mult * charge(name, lane["cp"]))
                               for name, lane in lanes.items() if lane["cp"] in lane["kick"]}
                lin[c + 1] = mult
                c += 2
        clean.append(c)
        runs.append({"plan": plan, "clean": clean, "cycles": c + 1, "lin": lin})
    jobs = []
    for r, run in enumerate(runs):
        run["tstop"] = max(base.values()) + (run["cycles"] + 0.3) * T
        name = f"kick{r + 1}"
        jobs.append((chain_deck(env, vdd, vlock, band, trim, run["tstop"], name, [f"v({n})" for n in sorted(base)],
                                kicks=kick_sources(run["plan"], base, lanes)), name, 1500))
    run_all(jobs, work)

    # each kick's shift: its lane's checkpoint shift less that of the lane's input
    samples, lin_pair, floor = {}, {}, []
    first = SETTLE - 1
    for r, run in enumerate(runs):
        w = read(work, f"kick{r + 1}", sorted(base), run["tstop"])
        shift = {"ckin": np.zeros(run["cycles"])}
        clean = [c - first for c in run["clean"] if c >= first]
        for net in base:
            if net == "ckin":
                continue
            e = measure.edges(w["time"], w[net], vdd / 2, direction(ref, net, cross[net], vdd))
            times = jitter.cycle_edges(e, base[net] + first * T, T, run["cycles"] - first)
            shift[net] = np.concatenate([np.full(first, np.nan), jitter.edge_shifts(times, clean, T)])
        for cyc, kicks in run["plan"].items():
            floor += [shift[lane["cp"]][cyc] - shift[lane["prev"]][cyc] for name, lane in lanes.items()
                      if name not in kicks and name not in run["plan"].get(cyc - 1, {})]
            for name, (net, ph, q) in kicks.items():
                lane = lanes[name]
                d = float(shift[lane["cp"]][cyc] - shift[lane["prev"]][cyc])
                if cyc in run["lin"]:
                    lin_pair.setdefault(name, {})[run["lin"][cyc]] = d
                    continue
                rep = lanes[lane["rep"]]
                t_eq = cross[rep["cp"]] + ph
                samples.setdefault(rename(net, lane["old"], lane["new"]), []).append((t_eq - t0, d, q))
    lin_err = {name: abs(v[2] / (2 * v[1]) - 1) for name, v in lin_pair.items() if abs(v[1]) > 0.05e-12}
    if not lin_err:
        raise ngspice.SimulationError("linearity check: no lane moved its crossing by 0.05 ps or more")
    worst = max(lin_err, key=lin_err.get)
    print(f"isf_linearity_err_pct = {100 * lin_err[worst]:.2f}")
    print(f"# linearity: worst lane {worst}, {lin_pair[worst][1] * 1e15:.1f} and {lin_pair[worst][2] * 1e15:.1f} fs "
          f"for one and two kicks")
    if len(floor) < 20:
        raise ngspice.SimulationError(f"only {len(floor)} lane readings without a kick: no scatter estimate")
    scatter = float(np.sqrt(np.mean(np.square(floor))))
    print(f"isf_floor_fs = {1e15 * scatter:.3f}")

    # a shift under three times the transient's own scatter is read as no shift
    samples = {n: [(p, d / q if abs(d) > 3 * scatter else 0.0) for p, d, q in v] for n, v in samples.items()}

    # the budget
    isf_net = {n: jitter.periodic([p for p, _ in v], [s for _, s in v], grid, T) for n, v in samples.items()}
    zero = np.zeros_like(grid)
    devices = []
    for (blk, d), th, fl in zip(devlist, s_th, s_fl):
        gamma = isf_net.get(d.nodes[0], zero) - isf_net.get(d.nodes[2], zero)
        weight = 2.0 if d.name.startswith(("xreg0.xb1.", "xreg0.xb4.")) else 1.0
        devices.append({"name": d.name, "block": blk, "weight": weight, "isf": gamma, "s_th": th, "s_fl": fl})
    cp = read(work, "cp_noise", ["s"])
    vbn = read(work, "vbn_noise", ["s"])
    vbp = read(work, "vbp_noise", ["s"])
    if not (np.allclose(vbn["time"], vbp["time"], rtol=1e-6) and np.allclose(vbn["time"], freq, rtol=1e-6)):
        raise ngspice.SimulationError("the .noise runs used different frequencies")
    inputs = noise_budget.Inputs(
        period=T, phase_step=PHASE_STEP, freq=freq, devices=devices, g=g, k_dl=k_dl, k_s0=k["s0"],
        k_rx=k["rx"], tap_k={m: k[f"d{m}"] for m in range(1, 5)}, c_loop=C_LOOP * cscale, t_on=t_on,
        cp_freq=cp["time"], cp_psd=cp["s"] ** 2, bias_freq=vbn["time"],
        bias_psd=np.maximum(vbn["s"] ** 2, vbp["s"] ** 2))
    result = noise_budget.budget(inputs, F_LO, F_HI)
    print("# estimate: random jitter from impulse sensitivities (charge kicks in a noiseless transient) and "
          ".noise at frozen operating points; ngspice has no periodic noise analysis")
    print(f"rj_ps = {result['rj'] * 1e12:.4f}")
    for blk in noise_budget.BLOCKS:
        print(f"rj_{blk}_ps = {result['share'][blk] * 1e12:.4f}")
    print(f"rj_bias_ps = {result['parts']['bias'] * 1e12:.4f}")
    print(f"rj_cp_ps = {result['parts']['cp'] * 1e12:.4f}")
    print(f"rj_tap = {result['tap']}")
    top = sorted(result["devices"].items(), key=lambda kv: -kv[1])[:8]
    print("# loudest devices (rms at the output, ps; a stage device counts for its five stages): "
          + ", ".join(f"{n} {v * 1e12:.3f}" for n, v in top))
    print(f"wall_s = {time.time() - t_start:.0f}")
    out = noise_budget.to_json(result)
    out["isf_samples_s_per_c"] = {n: [[p, g] for p, g in sorted(v)] for n, v in samples.items()}
    (work / "noise_budget.json").write_text(json.dumps(out, indent=1))
    cputime.print_cpu()


if __name__ == "__main__":
    main()
