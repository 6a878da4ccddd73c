"""Random-jitter budget of gastrel"""
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from gastrel import jitter

BLOCKS = ("line", "regen", "rx", "bias_cp")


@dataclass
class Inputs:
    period: float
    phase_step: float
    freq: np.ndarray            # frequencies of the device noise (Hz)
    devices: list               # dicts: name, block (rx, stage, regen), weight, isf, s_th, s_fl
    g: float
    k_dl: float
    k_s0: float
    k_rx: float
    tap_k: dict                 # m -> d0 -> dm gain (s/V)
    c_loop: float
    t_on: float
    cp_freq: np.ndarray
    cp_psd: np.ndarray          # pump current noise into vctrl, both switches on (A^2/Hz)
    bias_freq: np.ndarray
    bias_psd: np.ndarray        # bias noise referred to vctrl (V^2/Hz)
    line_stages: int = 4


def _thermal_split(freq, psd):
    """White floor (the PSD at the highest frequency) and the rest (flicker) at each frequency."""
    floor = float(psd[-1])
    return floor, np.maximum(psd - floor, 0.0)


def source_psds(x: Inputs, f):
    """Per-cycle PSD of each device (one-sided, s^2/Hz) at frequencies f, grouped by block."""
    out = {"rx": [], "stage": [], "s0": [], "regen": []}
    for d in x.devices:
        fl = np.array([np.interp(np.log(f), np.log(x.freq), row) for row in d["s_fl"]])
        th, fl_u = jitter.cycle_psd(d["isf"], d["s_th"], fl, x.phase_step, x.period)
        psd = d["weight"] * (th + fl_u)
        out[d["block"]].append((d["name"], psd))
    return out


def budget(x: Inputs, f_lo, f_hi, points=400):
    """rms jitter at the worst output tap and each block's share; PSDs by block at that tap.

    Sources and how they enter the loop (jitter.transfer's symbols):
      receiver, S0   per-cycle edge perturbation common to ref and fb (a)
      line S1..S4    on the line (L); at output tap m, stages 1..m are before the tap
      regenerator    after the tap (r); the duplicate chain's devices count twice
      bias           vbn/vbp noise referred to vctrl: a = (K_rx + K_S0) v, L = K_DL v, L_tap = K_0m v
      pump           its noise while the PFD's reset pulse holds both switches on: charge on C_loop (w)
    An edge crosses the line in about one period, so the line averages the bias over a cycle and the sampled
    noise keeps its baseband density. Each block's share is its own rms at the worst output, with the bias's
    and the pump's parts given apart.
    """
    if not x.devices:
        raise ValueError("no device noise given")
    f = np.geomspace(f_lo, f_hi, points)
    src = source_psds(x, f)
    if not src["stage"] or not src["rx"] or not src["regen"]:
        raise ValueError("device noise is missing for a block: " + ", ".join(k for k in ("rx", "stage", "regen")
                                                                            if not src[k]))
    k_c = x.k_rx + x.k_s0
    tf = lambda **kw: np.abs(jitter.transfer(f, x.period, x.g, x.k_dl, k_c, **kw)) ** 2
    cp_th, cp_fl = _thermal_split(x.cp_freq, x.cp_psd)
    cp_fl_f = np.interp(np.log(f), np.log(x.cp_freq), cp_fl)
    s_w = x.period * x.t_on * cp_th / x.c_loop ** 2 + (x.t_on / x.c_loop) ** 2 * cp_fl_f
    s_v = np.interp(np.log(f), np.log(x.bias_freq), x.bias_psd)

    results = []
    for m in range(1, x.line_stages + 1):
        share = x.tap_k[m] / x.k_dl
        h_common = tf(a=1.0, tap_share=share)
        gain = {
            "rx": h_common,
            "stage": (m * tf(line=1.0, line_tap=1.0, tap_share=share)
                      + (x.line_stages - m) * tf(line=1.0, tap_share=share) + h_common),
            "regen": tf(out=1.0, tap_share=share),
        }
        psd_part = {"bias": s_v * tf(a=k_c, line=x.k_dl, line_tap=x.tap_k[m], tap_share=share),
                    "cp": s_w * tf(w=1.0, tap_share=share)}
        psd = {"rx": sum(p for _, p in src["rx"]) * gain["rx"],
               "line": sum(p for _, p in src["stage"]) * gain["stage"],
               "regen": sum(p for _, p in src["regen"]) * gain["regen"],
               "bias_cp": psd_part["cp"] + psd_part["bias"]}
        share_rms = {b: jitter.rms(f, psd[b], f_lo, f_hi) for b in BLOCKS}
        parts = {b: jitter.rms(f, p, f_lo, f_hi) for b, p in psd_part.items()}
        total = float(np.sqrt(sum(v ** 2 for v in share_rms.values())))
        results.append({"tap": m, "rj": total, "share": share_rms, "parts": parts, "psd": psd, "gain": gain})
    worst = max(results, key=lambda r: r["rj"])
    worst["freq"] = f
    worst["all_taps"] = {r["tap"]: r["rj"] for r in results}
    worst["devices"] = {name: jitter.rms(f, p * worst["gain"][blk], f_lo, f_hi)
                        for blk in ("rx", "stage", "regen") for name, p in src[blk]}
    return worst


def to_json(result):
    """The budget as plain numbers (seconds, s^2/Hz, Hz) for the plot."""
    return {
        "tap": result["tap"], "rj_s": result["rj"], "share_s": result["share"], "parts_s": result["parts"],
        "all_taps_s": {str(k): v for k, v in result["all_taps"].items()},
        "freq_hz": list(map(float, result["freq"])),
        "psd_s2_per_hz": {b: list(map(float, v)) for b, v in result["psd"].items()},
        "devices_s": result["devices"],
    }
