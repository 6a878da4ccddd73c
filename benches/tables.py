"""Sizing tables: gm/ID, starved-stage and inverter delay."""
import argparse
import sys
import time
from pathlib import Path

import numpy as np

from gastrel import ngspice, sizing

ROOT = Path(__file__).resolve().parents[1]

OUT = ROOT / "doc" / "tables"
WORK = ROOT / "build" / "tables"
COMMAND = "make tables"

FLAVOURS = ["nmos_rvt", "nmos_lvt", "nmos_slvt", "nmos_sram",
            "pmos_rvt", "pmos_lvt", "pmos_slvt", "pmos_sram"]
FINE = 140            # DC sweep steps from 0 to vdd
EVERY = 5             # table keeps every fifth point: steps of vdd/28
AC_FREQ = 1e9
AC_POINTS = (8, 14, 28)          # vgs = k/28 of vdd in the fT check
TOL_GM = 0.02
TOL_AC = 0.02

VC_STEPS = (4, 5, 6, 7, 8, 9, 10)   # vctrl = k/14 of vdd: 2/7 ... 5/7
BANDS = range(8)
BAND_UNIT_FF = 0.8                  # switched capacitance of band code 1 on mid and on out

INV_FLAVOURS = ["rvt", "lvt", "slvt"]
INV_FINS = range(1, 9)
# light and heavy loads, fF: (loads, half period in ns, largest step in ps)
INV_GROUPS = {"light": ((1, 2, 4, 8), 0.6, 1.0), "heavy": ((12, 20, 30, 50), 2.5, 5.0)}
STAGE_STEP_PS = 5.0
STAGE_STOP = 1.7e-9
step_scale = 1.0      # --step-scale: the step check


def control(lines):
    return "\n".join([".control", f"pre_osdi {ngspice.OSDI}", "set num_threads=1", *lines, ".endc"])


def tran(tstop, step_ps):
    """The transient line, its largest step step_ps times the step scale."""
    step = step_ps * step_scale
    return f"tran {min(step, 1.0):g}p {tstop:.6g} 0 {step:g}p"


def conditions(corner, process, vdd, temp):
    return f"{corner} ({process}, {vdd:g} V, {temp:g} C)"


# ---------------------------------------------------------------------------------------------------
# devices

def device_name(flavour, k):
    return f"n{flavour.replace('mos_', '')}{k}"


def device_deck(corner_hdr, vdd):
    """One DC sweep of the gate for every flavour at |vds| = vdd/2 (k = 1) and vdd (k = 2), one fin.

    A PMOS has source and bulk on the swept node and its gate on ground, so that one sweep gives both
    polarities VGS = -vg at a fixed VDS."""
    lines = ["* sizing tables: device sweep", corner_hdr, ".option method=trap", "vg g 0 0"]
    vectors = []
    for flavour in FLAVOURS:
        for k, vds in ((1, vdd / 2), (2, vdd)):
            name = device_name(flavour, k)
            if flavour.startswith("nmos"):
                lines += [f"vd{name} d{name} 0 {vds:.6g}",
                          f"{name} d{name} g 0 0 {flavour} l=20n nfin=1"]
            else:
                lines += [f"vd{name} g d{name} {vds:.6g}",
                          f"{name} d{name} 0 g g {flavour} l=20n nfin=1"]
            vectors += [f"@{name}[ids]", f"@{name}[gm]", f"@{name}[gds]", f"@{name}[cgg]", f"i(vd{name})"]
    step = vdd / FINE
    lines.append(control([f"save {' '.join(vectors)}",
                          f"dc vg 0 {vdd + step / 2:.9g} {step:.9g}",
                          "set wr_singlescale",
                          f"wrdata devices.txt {' '.join(vectors)}"]))
    return "\n".join(lines) + "\n.end\n", vectors


def ac_deck(corner_hdr, vdd):
    """gm and Cgg of every flavour at a few gate voltages from the small-signal currents at 1 GHz."""
    lines = ["* sizing tables: fT check by AC", corner_hdr, ".option method=trap"]
    lets, names = [], []
    for flavour in FLAVOURS:
        sign = 1 if flavour.startswith("nmos") else -1
        for p in AC_POINTS:
            name = f"{device_name(flavour, 0)}v{p}"
            vgs = sign * vdd * p / 28
            lines += [f"vg{name} g{name} 0 dc {vgs:.6g} ac 1",
                      f"vd{name} d{name} 0 {sign * vdd / 2:.6g}",
                      f"{name} d{name} g{name} 0 0 {flavour} l=20n nfin=1"]
            for part in ("real", "imag"):
                lets += [f"let g{part}{name} = {part}(-i(vg{name}))", f"let d{part}{name} = {part}(-i(vd{name}))"]
                names += [f"g{part}{name}", f"d{part}{name}"]
    lines.append(control([f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}", *lets, "set wr_singlescale",
                          f"wrdata ac.txt {' '.join(names)}"]))
    return "\n".join(lines) + "\n.end\n", names


def devices(corner, process, vdd, temp, params, work):
    hdr = sizing.header(process, vdd, temp, params)
    deck, vectors = device_deck(hdr, vdd)
    ngspice.run(deck, work, "devices", timeout_s=300)
    grid = np.arange(FINE + 1) * vdd / FINE
    names = [v.replace("@", "").replace("[", ".").replace("]", "").replace("(", "_").replace(")", "")
             for v in vectors]
    data = sizing.read_sweep(work / "devices.txt", names, grid)

    rows = {f: [] for f in FLAVOURS}
    worst_gm = 0.0
    for flavour in FLAVOURS:
        for k in (1, 2):
            n = device_name(flavour, k)
            ids = np.abs(data[f"{n}.ids"])
            gm, gds, cgg = data[f"{n}.gm"], data[f"{n}.gds"], data[f"{n}.cgg"]
            idrain = np.abs(data[f"i_vd{n}"])
            if (gm <= 0).any() or (gds <= 0).any() or (ids <= 0).any():
                raise sizing.TableError(f"{corner} {flavour}: a non-positive gm, gds or current")
            # second way for gm: slope of ln(ids) over the fine sweep
            numeric = sizing.log_slope(grid, ids)
            inner = slice(EVERY, FINE - EVERY + 1)
            worst_gm = max(worst_gm, float(np.max(np.abs(numeric[inner] / (gm / ids)[inner] - 1))))
            ft = sizing.transit_frequency(gm, cgg)
            for j in range(0, FINE + 1, EVERY):
                rows[flavour].append([corner, vdd, temp, vdd * k / 2, grid[j], ids[j] * 1e6, idrain[j] * 1e6,
                                      gm[j] * 1e6, gds[j] * 1e6, gm[j] / ids[j], gm[j] / gds[j],
                                      cgg[j] * 1e18, ft[j] / 1e9])
    print(f"  devices {corner}: gm from the model against the slope of ln(ids): worst {worst_gm:.2%}",
          flush=True)
    if worst_gm > TOL_GM:
        raise sizing.TableError(f"{corner}: gm/ID from the model and from the sweep differ by {worst_gm:.1%}")
    return rows, data


def ac_check(corner, process, vdd, temp, params, work, sweep):
    """fT from the model's gm and Cgg against gm and Cgg from the small-signal currents."""
    hdr = sizing.header(process, vdd, temp, params)
    deck, names = ac_deck(hdr, vdd)
    ngspice.run(deck, work, "ac", timeout_s=120)
    data = sizing.read_sweep(work / "ac.txt", names, [AC_FREQ], rtol=1e-6)
    worst = 0.0
    lines = []
    for flavour in FLAVOURS:
        n = device_name(flavour, 1)
        for p in AC_POINTS:
            name = f"{device_name(flavour, 0)}v{p}"
            i_gate = complex(data[f"greal{name}"][0], data[f"gimag{name}"][0])
            i_drain = complex(data[f"dreal{name}"][0], data[f"dimag{name}"][0])
            gm_ac, cgg_ac = sizing.y_parameters(AC_FREQ, i_gate, i_drain)
            j = p * FINE // 28
            gm, cgg = sweep[f"{n}.gm"][j], sweep[f"{n}.cgg"][j]
            ft_op = sizing.transit_frequency(gm, cgg)
            ft_ac = sizing.transit_frequency(gm_ac, cgg_ac)
            err = abs(ft_ac / ft_op - 1)
            worst = max(worst, err)
            lines.append(f"{flavour} vgs={vdd * p / 28:.3f}: fT {ft_op / 1e9:.1f} GHz (op), "
                         f"{ft_ac / 1e9:.1f} GHz (AC)")
    print(f"  fT check {corner}: worst difference {worst:.2%} over {len(lines)} points", flush=True)
    for ln in lines[::len(AC_POINTS)]:
        print("    " + ln, flush=True)
    if worst > TOL_AC:
        raise sizing.TableError(f"{corner}: fT from the model's Cgg and from AC differ by {worst:.1%}")
    return worst


# ---------------------------------------------------------------------------------------------------
# starved stage

TAP = """xl{i}a{k} {n} vdd 0 tapload
xl{i}b{k} {n} vdd 0 tapload
xr{i}a{k} {n} vdd r{i}ap{k} r{i}an{k} vdd 0 sonand2
Cr{i}ap{k} r{i}ap{k} 0 {{cwire*wscale}}
Cr{i}an{k} r{i}an{k} 0 {{1f*wscale}}
xr{i}b{k} {n} vdd r{i}bp{k} r{i}bn{k} vdd 0 sonand2
Cr{i}bp{k} r{i}bp{k} 0 {{cwire*wscale}}
Cr{i}bn{k} r{i}bn{k} 0 {{1f*wscale}}
Ct{i}{k} {n} 0 {{1f*wscale}}"""


def stage_deck(corner_hdr, vdd):
    """Chains S0 -> S1 -> S2 of the line's stage, one for each vctrl point and band, each with its own bias.

    S0 shapes an ideal 20 ps edge into a line edge; d0 and d1 carry a tap's loads as in the line (two
    tap-buffer inputs, one regenerator input, 1 fF of wire); S1 is measured."""
    cells = "\n".join(sizing.osdi_cells((ROOT / "blocks" / f"{b}.sp").read_text())
                      for b in ("dl_stage", "bias", "tapload", "sonand2"))
    lines = ["* sizing tables: starved stage", corner_hdr, ".option method=trap klu rshunt=1e10", cells,
             "vdd vdd 0 {vdd}", f"vck ck 0 pulse(0 {vdd:.6g} 100p 20p 20p 800p 2n)"]
    vectors = []
    for a in VC_STEPS:
        lines.append(f"vc{a} vc{a} 0 {vdd * a / 14:.6g}")
        for b in BANDS:
            k = f"{a}_{b}"
            bits = " ".join("vdd" if (b >> i) & 1 else "0" for i in (2, 1, 0))
            lines += [f"xb{k} vc{a} vbn{k} vbp{k} ib{k} vdd 0 bias",
                      f"vib{k} ib{k} ibx{k} 0",
                      f"Ncp{k} ibx{k} ibx{k} 0 0 nmos_lvt l=20n nfin=2",
                      f"xs0{k} ck d0{k} {bits} vbn{k} vbp{k} vdd 0 dl_stage",
                      TAP.format(i=0, k=k, n=f"d0{k}"),
                      f"xs1{k} d0{k} d1{k} {bits} vbn{k} vbp{k} vdd 0 dl_stage",
                      TAP.format(i=1, k=k, n=f"d1{k}"),
                      f"xs2{k} d1{k} d2{k} {bits} vbn{k} vbp{k} vdd 0 dl_stage",
                      f"Cw2{k} d2{k} 0 {{cwire*wscale}}"]
            vectors += [f"v(d0{k})", f"v(d1{k})"]
    lines.append(control([tran(STAGE_STOP, STAGE_STEP_PS), "set wr_singlescale",
                          f"wrdata stage.txt {' '.join(vectors)}"]))
    return "\n".join(lines) + "\n.end\n", vectors


def stage(corner, process, vdd, temp, params, work):
    hdr = sizing.header(process, vdd, temp, params)
    deck, vectors = stage_deck(hdr, vdd)
    log, wall = ngspice.run(deck, work, "stage", timeout_s=900)
    names = [v[2:-1] for v in vectors]
    try:
        data = sizing.measure.read_wrdata(work / "stage.txt", names, single_scale=True)
    except sizing.measure.WrdataError as exc:
        raise sizing.TableError(str(exc)) from None
    t = data["time"]
    if t[-1] < STAGE_STOP * (1 - 1e-6):
        raise sizing.TableError(f"{corner}: the stage transient stopped at {t[-1]:.3g} s")
    rows = []
    for a in VC_STEPS:
        for b in BANDS:
            k = f"{a}_{b}"
            rise, fall = sizing.propagation(t, data[f"d0{k}"], data[f"d1{k}"], vdd, inverting=False, count=1)
            rows.append([corner, vdd, temp, vdd * a / 14, f"{a / 2:g}/7", b, b * BAND_UNIT_FF,
                         rise * 1e12, fall * 1e12, (rise + fall) / 2 * 1e12,
                         sizing.transition(t, data[f"d1{k}"], vdd, "rise", count=1) * 1e12,
                         sizing.transition(t, data[f"d1{k}"], vdd, "fall", count=1) * 1e12])
    print(f"  stage {corner}: {len(rows)} points in {wall:.0f} s", flush=True)
    return rows


# ---------------------------------------------------------------------------------------------------
# inverter

def inverter_deck(corner_hdr, vdd, flavour, group):
    """Kit-style inverters (equal P and N fins) on each load of a group. The input edge comes from an
    inverter of the same size that drives the inverter under test and one of three times its fins (a
    fanout of four), whose output carries 1 fF a fin.

    With only a wire load on that output, ngspice stopped on a time step too small at an input edge
    (tt and ss, 5 ps largest step): a node of several fins on 0.15 fF is too stiff."""
    loads, half_ns, step_ps = INV_GROUPS[group]
    half = half_ns * 1e-9
    lines = ["* sizing tables: inverter", corner_hdr, ".option method=trap klu",
             f".subckt inv{flavour} in out vdd vss nf=1",
             f"Np out in vdd vdd pmos_{flavour} l=20n nfin={{nf}}",
             f"Nn out in vss vss nmos_{flavour} l=20n nfin={{nf}}",
             f".ends inv{flavour}",
             "vdd vdd 0 {vdd}",
             f"vck ck 0 pulse(0 {vdd:.6g} 50p 20p 20p {half - 20e-12:.6g} {2 * half:.6g})"]
    vectors = []
    for f in INV_FINS:
        for c in loads:
            k = f"{f}_{c}"
            lines += [f"xsh{k} ck a{k} vdd 0 inv{flavour} nf={f}",
                      f"Cwa{k} a{k} 0 {{cwire*wscale}}",
                      f"xdut{k} a{k} y{k} vdd 0 inv{flavour} nf={f}",
                      f"Cl{k} y{k} 0 {c}f",
                      f"xfo{k} a{k} z{k} vdd 0 inv{flavour} nf={3 * f}",
                      f"Cz{k} z{k} 0 {3 * f}f"]
            vectors += [f"v(a{k})", f"v(y{k})"]
    tstop = 50e-12 + 2 * half
    lines.append(control([tran(tstop, step_ps), "set wr_singlescale",
                          f"wrdata inv_{flavour}_{group}.txt {' '.join(vectors)}"]))
    return "\n".join(lines) + "\n.end\n", vectors, tstop


def inverter(corner, process, vdd, temp, params, work, flavour):
    hdr = sizing.header(process, vdd, temp, params)
    rows, wall = {}, 0.0
    for group, (loads, _, _) in INV_GROUPS.items():
        name = f"inv_{flavour}_{group}"
        deck, vectors, tstop = inverter_deck(hdr, vdd, flavour, group)
        wall += ngspice.run(deck, work, name, timeout_s=900)[1]
        try:
            data = sizing.measure.read_wrdata(work / f"{name}.txt", [v[2:-1] for v in vectors], single_scale=True)
        except sizing.measure.WrdataError as exc:
            raise sizing.TableError(str(exc)) from None
        t = data["time"]
        if t[-1] < tstop * (1 - 1e-6):
            raise sizing.TableError(f"{corner}: the inverter transient {name} stopped at {t[-1]:.3g} s")
        for f in INV_FINS:
            for c in loads:
                a, y = data[f"a{f}_{c}"], data[f"y{f}_{c}"]
                rise, fall = sizing.propagation(t, a, y, vdd, inverting=True, count=1)
                t_in = (sizing.transition(t, a, vdd, "rise", count=1)
                        + sizing.transition(t, a, vdd, "fall", count=1)) / 2
                rows[f, c] = [corner, vdd, temp, f, c, c / f, t_in * 1e12, rise * 1e12, fall * 1e12,
                              (rise + fall) / 2 * 1e12,
                              sizing.transition(t, y, vdd, "rise", count=1) * 1e12,
                              sizing.transition(t, y, vdd, "fall", count=1) * 1e12]
    print(f"  inverter {flavour} {corner}: {len(rows)} points in {wall:.0f} s", flush=True)
    return [rows[k] for k in sorted(rows)]


# ---------------------------------------------------------------------------------------------------

DEVICE_COLUMNS = ["corner", "vdd", "temp", "vds", "vgs", "id_ua", "idrain_ua", "gm_us", "gds_us", "gm_id",
                  "gm_gds", "cgg_af", "ft_ghz"]
STAGE_COLUMNS = ["corner", "vdd", "temp", "vctrl", "vctrl_share", "band", "band_ff", "tp_rise_ps",
                 "tp_fall_ps", "tp_ps", "tr_ps", "tf_ps"]
INV_COLUMNS = ["corner", "vdd", "temp", "fins", "load_ff", "load_per_fin_ff", "t_in_ps", "tp_rise_ps",
               "tp_fall_ps", "tp_ps", "tr_ps", "tf_ps"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--work", type=Path, default=WORK)
    parser.add_argument("--corners", nargs="*", default=None)
    parser.add_argument("--parts", nargs="*", default=["devices", "stage", "inverter"])
    parser.add_argument("--step-scale", type=float, default=1.0,
                        help="multiplies every largest transient step (the step check)")
    args = parser.parse_args()
    global step_scale
    step_scale = args.step_scale
    table = sizing.corners()
    names = args.corners or list(table)
    conds = "; ".join(conditions(c, *table[c][:3]) for c in names)
    t0 = time.time()

    device_rows = {f: [] for f in FLAVOURS}
    stage_rows, inv_rows = [], {f: [] for f in INV_FLAVOURS}
    for corner in names:
        process, vdd, temp, params = table[corner]
        work = args.work / corner
        work.mkdir(parents=True, exist_ok=True)
        print(f"tables: corner {conditions(corner, process, vdd, temp)}", flush=True)
        if "devices" in args.parts:
            rows, sweep = devices(corner, process, vdd, temp, params, work)
            for f in FLAVOURS:
                device_rows[f] += rows[f]
            if corner == "tt":
                ac_check(corner, process, vdd, temp, params, work, sweep)
        if "stage" in args.parts:
            stage_rows += stage(corner, process, vdd, temp, params, work)
        if "inverter" in args.parts:
            for f in INV_FLAVOURS:
                inv_rows[f] += inverter(corner, process, vdd, temp, params, work, f)

    if "devices" in args.parts:
        for f in FLAVOURS:
            sizing.write_table(
                args.out / f"{f}.csv",
                f"{f}, one fin, l = 20n: channel and drain-terminal current, gm/ID, gm/gds and "
                f"fT = gm/(2 pi Cgg) from the model's operating point against vgs (steps of vdd/28) at "
                f"|vds| = vdd/2 and vdd. Generated by '{COMMAND}' (benches/tables.py) at {conds}. "
                f"Magnitudes for both polarities.",
                DEVICE_COLUMNS, device_rows[f])
    if "stage" in args.parts:
        sizing.write_table(
            args.out / "dl_stage.csv",
            f"dl_stage (blocks/dl_stage.sp) in a chain of three with the line's tap loads and its own bias "
            f"(blocks/bias.sp): delay d0 -> d1 at vdd/2 and 20-80 % transitions against vctrl (2/7 ... 5/7 of "
            f"vdd) and band (switched load on mid and out). Generated by '{COMMAND}' (benches/tables.py) at "
            f"{conds}; schematic, {STAGE_STEP_PS * step_scale:g} ps largest step.",
            STAGE_COLUMNS, stage_rows)
    if "inverter" in args.parts:
        for f in INV_FLAVOURS:
            sizing.write_table(
                args.out / f"inv_{f}.csv",
                f"Inverter of pmos_{f} and nmos_{f}, equal fins, l = 20n: delay at vdd/2 and 20-80 % output "
                f"transitions against fins and load, input edge from a like inverter at a fanout of four. "
                f"Generated by '{COMMAND}' (benches/tables.py) at {conds}; schematic, largest step "
                f"{INV_GROUPS['light'][2] * step_scale:g} ps up to 8 fF, "
                f"{INV_GROUPS['heavy'][2] * step_scale:g} ps above.",
                INV_COLUMNS, inv_rows[f])
    print(f"tables: written to {args.out} in {time.time() - t0:.0f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, sizing.TableError) as exc:
        print(f"tables: FAILED: {exc}", flush=True)
        sys.exit(1)
