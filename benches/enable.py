"""Bench `enable`: drain-and-arm enable, standby entry, wake and disable on transistors."""
import os

import numpy as np

from gastrel import benchdeck, cputime, measure, ngspice

F_IN = 3.2e9
DUTY_IN = 0.40
# Operating point at 3.2 GHz, 40 % input: the band and vctrl at which the line delays one period (dline
# bench, op_band_3g2 and op_vctrl_3g2, schematic) and the code nearest 50 % at the receiver's output (rx bench,
# mid-window, band 0, schematic). The cases do not depend on them beyond keeping every tap swinging.
OPERATING = {
    "tt": {"band": 0, "vctrl": 0.346, "trim": -39},
    "ss": {"band": 0, "vctrl": 0.249, "trim": -29},
    "ff": {"band": 0, "vctrl": 0.416, "trim": -52},
}
PERIOD = 1 / F_IN

# The logic waits 2 lclk (5 ns at 3.2 GHz) between rx_on low and a cg change. The bench waits 2 ns, by
# when the last pulse has left the line and its regenerator (about 1.2 ns), so that cg changes on the same
# empty line in less simulated time. The pump is not in this deck, so arm has no node. The logic lowers it
# one lclk before rx_on and raises it one lclk after cg, and neither edge reaches an output.
T_DRAIN = 2.0e-9
T_ARM = 0.3e-9               # cg to rx_on on a wake or an enable

# Enable: the line starts with cg = 0, drains, cg rises, rx_on again
T_ON1 = 0.6e-9
T_OFF1 = 2.0e-9
T_CG_UP = T_OFF1 + T_DRAIN
T_ON2 = T_CG_UP + T_ARM
# Standby entry after 11 periods enabled: rx_on low, cg falls, rx_on stays low
T_STBY = T_ON2 + 3.5e-9
T_STBY_CG = T_STBY + T_DRAIN
# Standby with the line empty: vctrl moves by the standby drift, then holds for the bias to follow
T_DRIFT0 = T_STBY_CG + 0.3e-9
T_DRIFT1 = T_DRIFT0 + 1.0e-9
# Wake on the same host-clock phase as the enable, so each output's pulses fall on the enable's grid
T_WAKE_ON = T_ON2 + np.ceil((T_DRIFT1 + 0.7e-9 + T_ARM - T_ON2) / PERIOD) * PERIOD
T_WAKE_CG = T_WAKE_ON - T_ARM
# Disable after 11 periods awake: rx_on low, cg falls, rx_on high with cg = 0
T_OFF2 = T_WAKE_ON + 3.5e-9
T_CG_DN = T_OFF2 + T_DRAIN
T_ON3 = T_CG_DN + T_ARM
TSTOP = T_ON3 + 1.5e-9

# Standby drift of the held vctrl: the plan's 30 mV at 125 C. The pump's idle leakage flows into vctrl
# (pdcp bench, pdcp_leak_na > 0 at ss and ff), so vctrl rises and the line lengthens.
STBY_DRIFT_V = +0.030


def step(name, times_levels, vdd):
    """A PWL control source from (time, level 0/1) pairs, 20 ps edges."""
    pts = ["0 0"]
    level = 0
    for t, lv in times_levels:
        pts.append(f"{t:.5g} {level * vdd}")
        pts.append(f"{t + 20e-12:.5g} {lv * vdd}")
        level = lv
    return f"v{name} {name} 0 pwl({' '.join(pts)})"


def deck(corner, vdd):
    p = OPERATING[corner]
    v0, v1 = p["vctrl"], p["vctrl"] + STBY_DRIFT_V
    parents = benchdeck.includes("dline", "regen", "ckload")
    taps = benchdeck.tap_loads()
    vecs = ["v(rclk0)", "v(rclk90)", "v(rclk180)", "v(rclk270)", "v(cg)"]
    ctl = ngspice.control_block(f"tran 1p {TSTOP:.5g}", "enable.dat", vecs)
    return f"""* gastrel enable bench
.include {os.environ['SIGNOFF_HEADER']}
.include {os.environ['SIGNOFF_NETLIST']}
{parents}
.option rshunt=1e10
* KLU: the same waveforms as the default Sparse solver, in less time (whole-loop deck)
.option klu
vdd vdd 0 {vdd}
{benchdeck.host_clock(vdd, F_IN, DUTY_IN, "0")}
{step('rx_on', [(T_ON1, 1), (T_OFF1, 0), (T_ON2, 1), (T_STBY, 0), (T_WAKE_ON, 1), (T_OFF2, 0), (T_ON3, 1)], vdd)}
{step('cg', [(T_CG_UP, 1), (T_STBY_CG, 0), (T_WAKE_CG, 1), (T_CG_DN, 0)], vdd)}
vctrl vctrl 0 pwl(0 {v0} {T_DRIFT0:.5g} {v0} {T_DRIFT1:.5g} {v1:.4f})
{benchdeck.code_sources(p, vdd)}
xrx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn5 trim_dn4 trim_dn3 trim_dn2
+ trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd 0 rx
xbias vctrl vbn vbp ibias vdd 0 bias
* the pump's diode-connected input device, which takes the bias's ibias (OSDI instances are N...)
Nibias ibias ibias 0 0 nmos_lvt l=20n nfin=2
xdl ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd 0 dline
xr0 d4 cg rclk0 vdd 0 regen
xr90 d1 cg rclk90 vdd 0 regen
xr180 d2 cg rclk180 vdd 0 regen
xr270 d3 cg rclk270 vdd 0 regen
xrd1 d0 0 rdp1 rdn1 vdd 0 sonand2
xrd2 d0 0 rdp2 rdn2 vdd 0 sonand2
{taps}
{benchdeck.output_loads("0")}
{ctl}
.end
"""


def wake_periods(rises, first_enabled, t_from, t_to):
    """Periods of one output after the wake, on the grid of its first pulse after the enable: the count of
    periods without a rising edge and of periods with two or more. The wake's first period is left out."""
    grid0 = first_enabled + (T_WAKE_ON - T_ON2)
    k_last = int(np.floor((t_to - grid0 - PERIOD / 2) / PERIOD))
    missing = extra = 0
    for k in range(1, k_last + 1):
        centre = grid0 + k * PERIOD
        if centre - PERIOD / 2 < t_from:
            continue
        n = int(((rises >= centre - PERIOD / 2) & (rises < centre + PERIOD / 2)).sum())
        missing += n == 0
        extra += n >= 2
    return missing, extra, max(0, k_last)


def main():
    corner, vdd, work = benchdeck.command_env()
    print(f"enable {corner}: enable at {T_CG_UP * 1e9:.2f} ns, standby at {T_STBY * 1e9:.2f} ns, wake at "
          f"{T_WAKE_CG * 1e9:.2f} ns with vctrl {STBY_DRIFT_V * 1e3:+.0f} mV, disable at {T_CG_DN * 1e9:.2f} ns, "
          f"stop {TSTOP * 1e9:.2f} ns", flush=True)
    log, wall = ngspice.run(deck(corner, vdd), work, "enable", timeout_s=1500)
    w = measure.read_wrdata(work / "enable.dat", ["r0", "r90", "r180", "r270", "cg"])
    t = w["time"]
    ngspice.check_reached(t[-1], TSTOP, "enable")
    half = vdd / 2

    # every output must pulse once in each whole period of the enabled stretch, or the run shows nothing
    # (a line that stopped would pass the runt test)
    expected = int((T_STBY - T_ON2) / PERIOD) - 2
    runts_en = runts_dis = quiet = missing = 0
    stby_runts = stby_pulses = wake_missing = wake_extra = wake_judged = 0
    shortest = float("inf")
    for n in ("r0", "r90", "r180", "r270"):
        e = measure.edges(t, w[n], half, "rise")

        # cg = 0 before the enable and after the disable: no pulse at all
        quiet += int(((e > 0) & (e < T_CG_UP)).sum())
        quiet += int((e > T_CG_DN + 20e-12).sum())
        # standby: from cg falling to rx_on rising at the wake
        stby_pulses += int(((e > T_STBY_CG + 20e-12) & (e < T_WAKE_ON + 20e-12)).sum())

        # whole pulses from the enable to the end: none under 40 % of T
        p = measure.pulse_widths(t, w[n], half, period=PERIOD, min_share=0.4, t_from=T_CG_UP, t_to=TSTOP)
        widths, starts = p.widths, p.starts
        missing += max(0, expected - int(((starts > T_ON2) & (starts < T_STBY)).sum()))
        runts_en += int((widths[starts < T_STBY] < 0.4 * PERIOD).sum())
        stby_runts += int((widths[starts >= T_STBY] < 0.4 * PERIOD).sum())
        runts_dis += int((widths[starts >= T_OFF2] < 0.4 * PERIOD).sum())
        if len(widths):
            shortest = min(shortest, float(widths.min()))

        # after the wake, one pulse a period on the enable's grid up to the disable's drain
        first = e[e > T_ON2]
        if not first.size:
            raise ngspice.SimulationError(f"enable: {n} never pulsed after the enable")
        m, x, k = wake_periods(e, first[0], T_WAKE_ON, T_OFF2)
        wake_missing += m
        wake_extra += x
        wake_judged += k
        print(f"  {n}: first pulse {first[0] * 1e9:.3f} ns after the enable; after the wake {k} periods judged, "
              f"{m} without a pulse, {x} with two", flush=True)

    print(f"enable_runts = {runts_en}")
    print(f"disable_runts = {runts_dis}")
    print(f"enable_pulses_cg0 = {quiet}")
    print(f"enable_missing = {missing}")
    print(f"enable_min_pulse_pct = {shortest / PERIOD * 100:.2f}")
    print(f"stby_runts = {stby_runts}")
    print(f"stby_pulses = {stby_pulses}")
    print(f"wake_missing = {wake_missing}")
    print(f"wake_extra = {wake_extra}")
    print(f"wake_periods_judged = {wake_judged}")
    print(f"stby_drift_mv = {STBY_DRIFT_V * 1e3:+.0f}")
    print(f"wall_s = {wall:.1f}")
    cputime.print_cpu()


if __name__ == "__main__":
    main()
