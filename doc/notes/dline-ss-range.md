# dline: too little control range at ss, bands leave gaps

**Seen.** `signoff sim signoff/gastrel.toml dline --corner ss` (schematic): each band tunes only
about ±7.5 % over the window (band 0: 286–332 ps d0 → d4), so adjacent bands leave gaps
(overlap_min_pct = −111 %, limit ≥ 10 %; plan ≥ ±12 % a band). f_low_ghz = 0.80 and
f_high_ghz = 3.50 are met. At tt the same line tunes ±22 % a band with 45 % overlap.

**Cause.** At ss (0.665 V, 125 °C) the stage is switch-limited: its starving devices are too
strong for the bias's current to set the delay. The bias does narrow too (bench bias, ss: vbn
0.555 → 0.449 V over the window; tt 0.562 → 0.397 V), but a hand-run deck (six stages with the real
bias, band 0, ss models, 125 °C, schematic) gave the same 265 → 308 ps over the window with the
present bias and with a stronger control (slvt transconductor, I0 cut from 10 to 7 × Iref): more
control current barely moves the delay there.

**Fix (not yet made).** Starve harder in the stage: feet and heads with fewer fins against the
switches (or a larger replica ratio), so the starving devices set the delay at ss as well, with
the band capacitors rescaled for the same centre delays; then check the band ratio r at every
corner against the overlap condition 1 + Cu/C0 ≤ 0.8·r + 0.2, the flicker cost of harder
starving, and K_DL against the loop gain window (K_DL now spans 158–578 ps/V at ss, 420–1400 at tt,
589–1821 at ff, bench dline, schematic).

**Fixed in the line's second cut** (see the note on the second cut of the stage and the bias): at ss
each band now tunes at least ±14.6 % between the search thresholds and adjacent bands overlap by
52 % there (bench dline, ss, schematic).
