# dd bench: the duty was judged at the source, not at the detector's inputs

**Seen.** `signoff sim signoff/gastrel.toml dd --corner ss --at temp=-40` (schematic): dd_out = 1 at 48 % and
at 52 % source duty with chop 0 and 1, so dd_ok = 0.

**Cause.** The bench, not the detector. The kit inverter and the regenerator in front of each input add their
own duty distortion, +0.8 % at tt and about +3 % at ss −40 °C, so a 48 % source gave 50.9 % at the outputs,
and the detector read that right (the margins note has the copy of the deck that measured it). The bench
judged dd_out against the source's duty.

**Fix (`benches/dd.sp`).** The duty is set and judged at the regenerators' outputs, dd's inputs, as the
model's detector deck reads it at a0: a first 4.2 ns run at 50 % measures the chain's shift (mean of the
four outputs' duty), the sources are set to put the outputs at 48 and 52 %, and each run measures the four
outputs' duty again. dd_ok is 1 when dd_out matches the measured duty's side of 50 % in all four runs and
each measured duty lies 1 % or more from 50 %. New figures: dd_regen_shift_pct and dd_in_48_c0 ...
dd_in_52_c1 (% at the outputs). One run more than before (five).

**Runs (`dd`, schematic; shift of the chain, outputs' duty for 48 and 52 %, dd_out at both chops, wall).**

| case | shift | outputs | dd_out | dd_ok | wall |
|---|---|---|---|---|---|
| tt | +0.78 % | 47.97 / 52.02 % | 0 / 1 | 1 | 155 s |
| ss | −0.58 % | 47.96 / 52.06 % | 0 / 1 | 1 | 180 s |
| ff | +1.00 % | 47.98 / 51.97 % | 0 / 1 | 1 | 156 s |
| ss −40 °C | +3.12 % | 47.94 / 51.99 % | 0 / 1 | 1 | 164 s |

Before, at ss −40 °C, the same sources gave dd_out 1 at 48 and 52 % at both chops (dd_ok 0).

With every wire load doubled at ff (`--at wscale=2`) the chain adds +1.71 %, the outputs run at 47.96 and
51.99 % and dd_ok is 1 (186 s); before, 48 % at the source gave 49.6 % at the outputs, read as above 50 %.
The detector's own threshold there (between 48.9 and 49.6 % output duty, margins note) lies inside the
±2 % that the bench checks, so the bench does not show it.
