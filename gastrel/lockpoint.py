"""The line's lock point: band and vctrl at which the line delays one period."""
import os

from gastrel import benchdeck, dcc, measure, ngspice

STEP = 2e-12                # transient step (R15: confirmed against 1 ps)
T_ON = 0.3e-9               # rx_on and rst_n rise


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


def netlist(vdd, f_in, full, band, vc, duty):
    """Receiver, bias, line and tap loads; with full, the regenerators, their loads, divider and detector."""
    parents = ("dline", "regen", "ckload") if full else ("dline",)
    inc = benchdeck.includes(*parents)
    taps = benchdeck.tap_loads()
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
