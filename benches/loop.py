"""Bench `loop`: the whole transistor deck of gastrel, closed, from preset codes, vctrl and a phase error.

Command bench (signoff runs it once a corner with every leaf block in `cell`): it includes the corner's
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, the parents from blocks/, and the host clock (an ideal pulse with
20 ps edges through a kit INVx4 and 1 fF) at 3.2 GHz with 40 % duty. The bench stands in for the logic: it
presets band, trim code and vctrl as a calibration would have left them, with vctrl offset so that the line
starts at least 10 % of T away from one period, and drives the drain-and-arm start (arm, then rx_on, cg = 1).

Definitions (also in README.md):
  phase error  e_k = t(d4 rise k) - t(nearest d0 rise): positive when the line is longer than one period.
  locked       every one of the last 32 reference cycles has |e_k| <= DELTA (the window samplers' +-15 ps)
               and the drift, |mean of the last 16 - mean of the 16 before|, is at most 1 ps.
  spe_ps       |mean e_k| over the last 32 cycles (static phase error, d0 to d4).
  duty_err_max_pct  worst |duty - 50 %| of the four rclk outputs over the last 32 cycles.
  power_mw     mean power from the design's supply over the last 32 cycles (the host clock's driver has its
               own supply and is not counted); the outputs' loads are charged from the design's supply.
It prints those figures, the initial phase error, the wall time and the milliseconds per time point.
"""
import os
import sys
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from gastrel import benchdeck, measure, ngspice, presets  # noqa: E402

F_IN = 3.2e9            # host clock, Hz
DUTY_IN = 0.40          # host clock duty
DELTA = 15e-12          # lock window, s (the plan's Delta)
N_LOCK = 32             # reference cycles judged
T_ARM = 0.6e-9          # arm rises while the line is empty
T_ON = 0.8e-9           # rx_on rises; the gate opens at the trimmed clock's next low

# Preset state per corner (band, trim code, vctrl at lock, start offset, run length): gastrel/presets.py.
PRESET = presets.LOOP


def deck(corner, vdd, tstop):
    p = PRESET[corner]
    vc0 = p["vc_lock"] + p["vc_offset"]
    parents = "\n".join(f".include {ROOT}/blocks/{b}.sp" for b in ("dline", "regen", "ckload", "gastrel"))
    vecs = ["v(xg.d0)", "v(xg.d4)", "v(rclk0)", "v(rclk90)", "v(rclk180)", "v(rclk270)", "v(xg.vctrl)",
            "i(vdd)"]
    ctl = ngspice.control_block(f"tran 1p {tstop:.4g}", "loop.dat", vecs)
    return f"""* gastrel loop bench, corner {corner}
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{parents}
vdd vdd 0 {vdd}
* nodes between off devices (band capacitors, trim legs) have no DC path: a 10 GOhm shunt a node (the
* operating point at ff, -40 C, needs it; 35 pA at mid-window on vctrl)
.option rshunt=1e10
vss vss 0 0
{benchdeck.host_clock(vdd, F_IN, DUTY_IN, "vss")}
* the logic's controls, as it drives them at start: drain-and-arm with the line empty, outputs enabled
varm arm 0 pwl(0 0 {T_ARM:.4g} 0 {T_ARM + 20e-12:.4g} {vdd})
vrxon rx_on 0 pwl(0 0 {T_ON:.4g} 0 {T_ON + 20e-12:.4g} {vdd})
vrst rst_n 0 pwl(0 0 0.3n 0 0.32n {vdd})
vpre vc_preset 0 0
vcg cg 0 {vdd}
vchop chop 0 0
{benchdeck.code_sources(p, vdd)}
{benchdeck.top_instance()}
{benchdeck.output_loads("vss")}
.ic v(xg.vctrl)={vc0:.4f}
{ctl}
.end
"""


def main():
    corner, vdd, work = benchdeck.command_env()
    tstop = float(os.environ.get("GASTREL_LOOP_TSTOP", PRESET[corner]["tstop"]))
    log, wall = ngspice.run(deck(corner, vdd, tstop), work, "loop", timeout_s=3000)
    points = ngspice.time_points(log)
    names = ["d0", "d4", "r0", "r90", "r180", "r270", "vctrl", "idd"]
    w = measure.read_wrdata(work / "loop.dat", names)
    t = w["time"]
    if t[-1] < 0.999 * tstop:
        raise ngspice.SimulationError(f"the transient stopped at {t[-1]:.4g} s of {tstop:.4g} s")
    half = vdd / 2
    period = 1.0 / F_IN
    print(f"wall_s = {wall:.1f}")
    print(f"ms_per_point = {wall * 1e3 / points:.2f}")
    r0 = measure.edges(t, w["d0"], half, "rise")
    r4 = measure.edges(t, w["d4"], half, "rise")
    r4 = r4[r4 > T_ON + 2 * period]
    if len(r0) < N_LOCK + 2 or len(r4) < N_LOCK + 2:
        # The simulation ran, but the line did not run: the loop is not locked, and the phase and duty
        # figures have nothing to measure (their rows then read "not measured").
        print("locked = 0")
        print(f"# not locked: {len(r0)} d0 and {len(r4)} d4 rising edges after arming", file=sys.stderr)
        return
    err = measure.phase_error(r0, r4)
    verdict = measure.lock_verdict(err, delta=DELTA, n=N_LOCK, drift_max=1e-12)
    t_from = r4[-N_LOCK - 1]
    duty_err = max(abs(measure.duty(t, w[n], half, t_from=t_from).mean - 0.5) for n in
                   ("r0", "r90", "r180", "r270"))
    pw = measure.power(t, w["idd"], vdd, t_from, t[-1])
    print(f"locked = {1 if verdict.locked else 0}")
    print(f"spe_ps = {abs(verdict.static_error) * 1e12:.3f}")
    print(f"duty_err_max_pct = {duty_err * 100:.3f}")
    print(f"power_mw = {pw * 1e3:.4f}")
    print(f"init_err_ps = {err[0] * 1e12:.2f}")
    print(f"drift_ps = {verdict.drift * 1e12:.3f}")
    print(f"err_max_last32_ps = {verdict.max_abs * 1e12:.2f}")
    if not verdict.locked:
        print(f"# not locked: {verdict.reason}", file=sys.stderr)


if __name__ == "__main__":
    main()
