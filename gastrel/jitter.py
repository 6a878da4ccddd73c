"""Random-jitter estimate from impulse sensitivities and device noise"""
from __future__ import annotations

import numpy as np


def _finite(x, what):
    x = np.asarray(x, dtype=float)
    if x.size == 0:
        raise ValueError(f"{what} is empty")
    if not np.isfinite(x).all():
        raise ValueError(f"{what} holds NaN or infinity")
    return x


def cycle_edges(edges, t_first, period, count):
    """The crossing of each cycle k = 0..count-1: the edge within T/4 of t_first + k T.

    Raises ValueError if a cycle has no such edge (a missing or extra pulse voids the run)."""
    e = _finite(edges, "edges")
    expect = t_first + period * np.arange(count)
    j = np.clip(np.searchsorted(e, expect), 1, max(e.size - 1, 1))
    near = np.where(np.abs(e[j - 1] - expect) <= np.abs(e[np.minimum(j, e.size - 1)] - expect),
                    e[j - 1], e[np.minimum(j, e.size - 1)])
    bad = np.flatnonzero(np.abs(near - expect) > period / 4)
    if bad.size:
        k = int(bad[0])
        raise ValueError(f"cycle {k}: no edge within T/4 of {expect[k]:.6g} s")
    return near


def edge_shifts(cycle_times, clean, period):
    """Shift of each cycle's crossing from the noiseless one, drift taken from the clean cycles.

    cycle_times[k] is cycle k's crossing; clean lists the indices of cycles with no kick (two or more).

    The noiseless crossing of cycle k is t_0 + k T plus a drift read from the clean cycles by linear
    interpolation.
    """
    t = _finite(cycle_times, "cycle times")
    clean = np.asarray(sorted(set(int(c) for c in clean)))
    if clean.size < 2:
        raise ValueError("edge shifts need at least two clean cycles")
    if clean[0] < 0 or clean[-1] >= t.size:
        raise ValueError("a clean cycle index lies outside the record")
    k = np.arange(t.size)
    resid = t - period * k
    base = np.interp(k, clean, resid[clean])
    return resid - base


def isf(shifts, charge):
    """Edge shift per unit charge (s/C).

    Gamma(phi), phi the kick time within the cycle (mod T). A device's noise current flows from drain to
    source through its channel, so its ISF is Gamma_drain - Gamma_source (a supply net has none).
    """
    s = _finite(shifts, "shifts")
    if not (np.isfinite(charge) and charge != 0):
        raise ValueError(f"kick charge must be finite and non-zero, got {charge}")
    return s / charge


def periodic(phase, values, grid, period):
    """Samples at phases (any, taken mod T) interpolated linearly onto grid, wrapping around the cycle."""
    p = _finite(phase, "phases")
    v = _finite(values, "ISF samples")
    if p.size != v.size:
        raise ValueError(f"{p.size} phases for {v.size} samples")
    if p.size < 2:
        raise ValueError("a periodic ISF needs at least two samples")
    return np.interp(np.mod(grid, period), np.mod(p, period), v, period=period)


def cycle_psd(gamma, s_th, s_fl, dphi, period):
    """Per-cycle edge perturbation PSD of one device: (S_u,th, S_u,fl(f)).

    gamma, s_th: one value a phase step (P); s_fl: P x F (flicker PSD at each phase and frequency).

    S_u,th    = T * integral Gamma(phi)^2 S_th(phi) dphi          (white, independent each cycle)
    S_u,fl(f) = (integral Gamma(phi) sqrt(S_fl(phi, f)) dphi)^2   (slow, one noise source, modulated)
    PSDs are one-sided, in SI units.
    """
    g = _finite(gamma, "ISF")
    th = _finite(s_th, "thermal PSD")
    fl = _finite(s_fl, "flicker PSD")
    if fl.ndim != 2 or fl.shape[0] != g.size or th.size != g.size:
        raise ValueError(f"ISF has {g.size} phases, thermal {th.size}, flicker {fl.shape}")
    if (th < 0).any() or (fl < 0).any():
        raise ValueError("a noise PSD is negative")
    if not (dphi > 0 and period > 0):
        raise ValueError("phase step and period must be > 0")
    s_u_th = period * float(np.sum(g ** 2 * th) * dphi)
    s_u_fl = (np.sum(g[:, None] * np.sqrt(fl), axis=0) * dphi) ** 2
    return s_u_th, s_u_fl


def transfer(f, period, g, k_dl, k_common=0.0, tap_share=1.0, a=0.0, line=0.0, line_tap=0.0, out=0.0,
             w=0.0):
    """Complex gain from a per-cycle perturbation (a, line, line_tap, out in s; w in V) to the output edge.

    With z = exp(j 2 pi f T), g the per-cycle gain, K_DL the line's gain (s/V) and K_c that of the receiver
    and S0 together:
        dV  = (w - (g/K_DL) (L + (1 - z) a)) / (z - 1 + g + (g/K_DL) (1 - z) K_c)
        out = a + L_tap + r + (K_c + s K_DL) dV
    a is common to ref and fb (receiver, S0), L lies on the stages S1..S4, L_tap is the part of L before the
    output's tap, r lies after the tap (regenerator), w is the charge on vctrl a cycle over C_loop (V) and s is
    the tap's share of the line (1 for d4).
    """
    f = _finite(f, "frequencies")
    if not (0 < g < 2):
        raise ValueError(f"loop gain g = {g} lies outside the stable range (0, 2)")
    if not k_dl > 0:
        raise ValueError(f"K_DL must be > 0, got {k_dl}")
    z = np.exp(2j * np.pi * f * period)
    kappa = g / k_dl
    dv = (w - kappa * (line + (1 - z) * a)) / (z - 1 + g + kappa * (1 - z) * k_common)
    return a + line_tap + out + (k_common + tap_share * k_dl) * dv


def rms(f, psd, f_lo, f_hi, points=2000):
    """sqrt of the PSD integrated over [f_lo, f_hi] (log-log interpolation, trapezoid on a log grid)."""
    f = _finite(f, "frequencies")
    s = _finite(psd, "PSD")
    if f.size != s.size or f.size < 2:
        raise ValueError(f"{f.size} frequencies for {s.size} PSD values")
    if (np.diff(f) <= 0).any() or f[0] <= 0:
        raise ValueError("frequencies must be positive and rising")
    if not (f[0] <= f_lo < f_hi <= f[-1] * (1 + 1e-9)):
        raise ValueError(f"[{f_lo:.3g}, {f_hi:.3g}] Hz is not inside the PSD's [{f[0]:.3g}, {f[-1]:.3g}] Hz")
    if (s < 0).any():
        raise ValueError("the PSD is negative")
    fg = np.geomspace(f_lo, f_hi, points)
    ls = np.interp(np.log(fg), np.log(f), np.log(np.maximum(s, 1e-300)))
    sg = np.where(np.interp(np.log(fg), np.log(f), s) > 0, np.exp(ls), 0.0)
    return float(np.sqrt(np.trapezoid(sg, fg)))
