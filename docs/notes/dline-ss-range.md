# dline: too little control range at ss, bands leave gaps

**Seen.** `signoff sim signoff/gastrel.toml dline --corner ss` (schematic): each band tunes only
about ±7.5 % over the window (band 0: 286–332 ps d0 → d4), so adjacent bands leave gaps
(overlap_min_pct = −111 %, limit ≥ 10 %; plan ≥ ±12 % a band). f_low_ghz = 0.80 and
f_high_ghz = 3.50 are met. At tt the same line tunes ±22 % a band with 45 % overlap.

**Cause.** The bias's control current is a degenerated pmos_lvt transconductor driven by
vdd − vctrl, which at ss (0.665 V, 125 °C) is at most 0.465 V less its IR drop: its current is small
beside the fixed floor I0 = 10 × Iref, which the β multiplier raises at 125 °C. bench bias, ss:
vbn spans 0.555 → 0.449 V over the window (tt: 0.562 → 0.397 V).

**Fix (not yet run through all corners).** Give the transconductor more drive at ss (slvt PMOS,
less degeneration) and lower the floor I0, so that (I0 + Ic,max)/I0 holds at ss; check the
band ratio at ss against the overlap condition 1 + Cu/C0 ≤ 0.8·r + 0.2 (r = a band's
longest/shortest delay), and K_DL at tt against the loop gain window.
