"""Bench `enable`: the line and the four regenerators through a drain-and-arm enable and disable.

Command bench. The receiver, the line with its bias and the four regenerators with their 46 fF loads run at
3.2 GHz with vctrl held at the loop's lock value (the bench's stimulus: the pump and loop capacitor are not
part of this run); each tap carries its PFD and sampler inputs as tap-buffer inputs. The bench drives the
controls as the logic does on every discontinuity (drain and arm):
  rx_on low (the gate closes at the trimmed clock's low) -> wait (line empty) -> cg changes -> rx_on high.
The logic waits 2 lclk (5 ns); the bench waits 2 ns, by when the last pulse has left the line and its
regenerator (about 1.2 ns), so that cg changes on the same empty line in less simulated time.
It does this once with cg rising (enable) and once with cg falling (disable), and checks every output for a
pulse shorter than 40 % of T (a runt), and that the outputs are quiet while cg = 0.
Band and vctrl put the line at one period of 3.2 GHz (OPERATING below); the trim code centres the receiver.
Prints: enable_runts (count of pulses under 40 % of T at any output), enable_min_pulse_pct (shortest output
pulse, % of T), enable_pulses_cg0 (pulses while cg = 0), enable_missing (periods of the enabled stretch in
which an output did not pulse), disable_runts.
"""
import os

from gastrel import benchdeck, cputime, measure, ngspice

F_IN = 3.2e9
DUTY_IN = 0.40
# Operating point at 3.2 GHz, 40 % input: the band and vctrl at which the line delays one period (dline
# bench, op_band_3g2 and op_vctrl_3g2, schematic) and the code nearest 50 % at the receiver's output (rx bench,
# mid-window, band 0, schematic). The enable case does not depend on them beyond keeping every tap swinging.
OPERATING = {
    "tt": {"band": 0, "vctrl": 0.346, "trim": -39},
    "ss": {"band": 0, "vctrl": 0.249, "trim": -29},
    "ff": {"band": 0, "vctrl": 0.416, "trim": -52},
}
T_DRAIN = 2.0e-9             # rx_on low to cg: the line and the regenerators are empty
T_ON1 = 0.6e-9               # the line starts (cg = 0)
T_OFF1 = 2.0e-9              # drain before the enable
T_CG_UP = T_OFF1 + T_DRAIN   # line empty, cg rises
T_ON2 = T_CG_UP + 0.3e-9     # rx_on again
T_OFF2 = T_ON2 + 3.5e-9      # drain before the disable (11 periods enabled)
T_CG_DN = T_OFF2 + T_DRAIN
T_ON3 = T_CG_DN + 0.3e-9
TSTOP = T_ON3 + 1.5e-9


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
{step('rx_on', [(T_ON1, 1), (T_OFF1, 0), (T_ON2, 1), (T_OFF2, 0), (T_ON3, 1)], vdd)}
{step('cg', [(T_CG_UP, 1), (T_CG_DN, 0)], vdd)}
vctrl vctrl 0 {p['vctrl']}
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


def main():
    corner, vdd, work = benchdeck.command_env()
    log, wall = ngspice.run(deck(corner, vdd), work, "enable", timeout_s=1500)
    w = measure.read_wrdata(work / "enable.dat", ["r0", "r90", "r180", "r270", "cg"])
    t = w["time"]
    ngspice.check_reached(t[-1], TSTOP, "enable")
    period = 1 / F_IN
    half = vdd / 2
    # whole periods between the enable (line refilled) and the drain before the disable: every output must
    # pulse once in each, or the run shows nothing (a line that stopped would pass the runt test)
    expected = int((T_OFF2 - T_ON2) / period) - 2
    runts_en = runts_dis = quiet = missing = 0
    shortest = float("inf")
    for n in ("r0", "r90", "r180", "r270"):
        # cg = 0 before the enable: no pulse at all
        e = measure.edges(t, w[n], half, "rise")
        quiet += int(((e > 0) & (e < T_CG_UP)).sum())
        quiet += int((e > T_CG_DN + 20e-12).sum())
        # every whole pulse between the enable and the end: none under 40 % of T
        p = measure.pulse_widths(t, w[n], half, period=period, min_share=0.4, t_from=T_CG_UP, t_to=TSTOP)
        widths = p.widths
        missing += max(0, expected - int(((p.starts > T_ON2) & (p.starts < T_OFF2)).sum()))
        runts_en += int((widths[(p.starts < T_CG_DN)] < 0.4 * period).sum())
        runts_dis += int((widths[(p.starts >= T_OFF2)] < 0.4 * period).sum())
        if len(widths):
            shortest = min(shortest, float(widths.min()))
    print(f"enable_runts = {runts_en}")
    print(f"disable_runts = {runts_dis}")
    print(f"enable_pulses_cg0 = {quiet}")
    print(f"enable_missing = {missing}")
    print(f"enable_min_pulse_pct = {shortest / period * 100:.2f}")
    print(f"wall_s = {wall:.1f}")
    cputime.print_cpu()


if __name__ == "__main__":
    main()
