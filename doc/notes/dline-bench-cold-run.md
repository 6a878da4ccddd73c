# dline bench: band 7 outlasted its run at ss −40 °C

**Seen.** `signoff sim signoff/gastrel.toml dline --corner ss --at temp=-40` (schematic): ngspice stopped
on `alterparam tper=` after the measure of band 7's first delay failed (`meas dd ... out of interval`), and
signoff voided the run, so none of the line's rows had a figure at that crossing.

**Cause.** Every band's sweep started from a delay of 0.48 ns: the first point ran at T = 625 ps and
stopped at 0.2 ns + T + 1.6 × 0.48 ns. At ss −40 °C band 7 is 775 ps long at vs_lo, so d4's second edge
had not come when the transient ended. The bench's rule (each point under 1.6 × the point before) held
within a band, not from 0.48 ns to band 7's first point.

**Fix (`benches/dline.sp`).** A band's first point takes its period (T = max(625 ps, 1.3 × d)) and its
stop time from the first point of the band before, band 0 still from 0.48 ns. A band is at most about
1.15 × the band before at the same vctrl, so every first delay fits its run.

**Runs (`dline`, schematic).** ss −40 °C now runs through in 479 s: f_low 0.776 GHz, f_high 2.925 GHz
(lock_range_high still missed: the line's own finding in the margins note), overlap 74.0 %, tuning
24.1 %, duty shift 0.021 % of T a stage, g 0.115–0.271 at vdd/2, g_search_max 0.361. At tt, ss and ff,
against the whole sign-off run of 951a48d:
- ff: every printed figure the same (every band's first point still runs at 625 ps).
- tt: only band 7 moves (its first point now runs at 664 ps, not 625): delay at vs_lo 547.983 →
  548.093 ps, K_DL 1354.04 → 1354.02 ps/V, g_max 0.268318 → 0.268314, its duty shift −0.011262 →
  −0.011266 % of T. No row moves past its fourth digit.
- ss: bands 5–7's first points run at 687, 752 and 829 ps instead of 625 ps, shorter than their delays
  (577–680 ps) before; the line's delay grows with its period (as the model's line deck notes), so
  their delays at vs_lo grow by 1.26, 4.11 and 8.30 ps, the next point by 0.02–0.10 ps. K_DL of band 7
  1238.86 → 1236.92 ps/V, g_max 0.241841 → 0.241462 (limit 0.35), g_search_max 0.317073 → 0.317070, duty
  shifts of bands 5–7 by under 0.00003 % of T. f_low, f_high, overlap, tuning, duty shift and g_min read
  the same.
