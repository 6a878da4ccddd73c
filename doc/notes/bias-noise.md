# bias: its noise on vbn and vbp dominated the random jitter

**Seen.** `noise` bench, ss, schematic estimate, second cuts: 1.78 ps rms, of which the bias and the
pump gave 1.58 ps against their 0.3 ps budget (the line 0.49, the regenerator 0.34, the receiver
0.56). Taken apart from the same run's `.noise` files, the bias alone gave 1.57 ps (its noise on `vbp`
referred to `vctrl`, 1.4e-7 V/√Hz from 1 to 100 MHz) and the pump 0.15 ps.

**Cause.** A `.noise` of the bias at the lock point (ss, vctrl 0.352 V, the seven stages' gates on
`vbn` and `vbp`), each device's share of the power on `vbp`:

| device | 10 kHz | 1 MHz | 100 MHz |
|---|---|---|---|
| vbn diode Md1 | 0.33 | 0.30 | 0.28 |
| mirror Md2 | 0.42 | 0.37 | 0.34 |
| vbp diode Md3 | 0.25 | 0.26 | 0.28 |
| resistors R0, Rdg | 0.00 | 0.06 | 0.09 |
| floor Mi0, transconductor Mc1 | 0.00 | 0.01 | 0.01 |

The three diodes' channel noise is the whole of it: flicker below about 300 kHz, shot-like above.
It sits on the nodes that carry `vctrl`'s signal, so no filter can take it out without slowing the
`vctrl` to `vbp` path, and the loop corrects none of it on the receiver's trim stage and on S0 and
only the part below its bandwidth on S1–S4. The degenerated PMOS pair gives almost nothing. The
β-multiplier reference feeds only `ibias`, the pump's reference: the pump's noise power at 1 MHz is
76 % the 1 MΩ resistor on its `vbnm` gate and 20 % the one on `vbpu` (pump block), and the bias's
devices give 0.02 % of it at 10 kHz and 1.3 % at 1 MHz, so a filter on the reference would not move
the figure either.

**Fix.** The line's replica runs at 4 × a stage's current instead of 1/6 (every device of the
`vctrl` to `vbp` path 24 times wider, its resistors 24 times smaller): the relative current noise,
and with it the share, falls by √24 = 4.9, while `vbn` and `vbp` stay where they were over the
whole window (same current density), so the line's tuning, bands, loop gain and duty shift do not
move. The bias draws 0.22, 0.26 and 0.34 mW at ss, tt and ff (`bias` bench, schematic), up from
0.02 mW.

| step | bias share (ss) | bias and pump (ss) | run |
|---|---|---|---|
| replica at 1/6 of a stage | 1.57 ps | 1.58 ps | `noise` bench, ss, schematic estimate |
| replica at 4 × a stage, offline | 0.32 ps | 0.35 ps | `.noise` of the new bias in the same run's budget |
| replica at 4 × a stage | 0.31 ps | 0.34 ps | `noise` bench, ss, schematic estimate |

The `dline` bench at tt with the new bias gives the same rows as before (overlap 71.7 %, g 0.126–0.269,
duty shift 0.013 % of T, tuning 20.2 %; schematic).

**Attempts on the row.** `random_jitter` (≤ 0.8 ps, ss) stays missed after these:

1. Replica at 4 × a stage's current (above): 0.879 ps (`noise` bench, ss, schematic estimate), from
   1.78 ps; line 0.52, regenerator 0.40, receiver 0.48, bias 0.31, pump 0.15 ps.
2. A filter on the reference: the β-multiplier feeds only `ibias`, and the bias's devices give at most
   1.3 % of the pump's noise power below 1 MHz (`.noise` of the pump with the bias at the lock point,
   ss, schematic), so it would not move the figure. Not built.
3. The replica at 8 × a stage's current: the bias's part would fall by √2 more, to about 0.22 ps, and
   the row to about 0.85 ps (scaled from attempt 1's run, not run), for about another 0.25 mW at tt.
   Not taken: the other shares keep the row above 0.8 ps in any case.

**What remains.** The row stays missed without the bias: the other blocks' shares alone make
√(0.52² + 0.40² + 0.48²) = 0.81 ps in the same run. The receiver is 0.18 ps over its 0.3 ps budget,
the regenerator 0.10 ps over its own and the line 0.02 ps over its 0.5 ps. These three shares move by
up to ±16 % when a tenth of the kicks is left out of the budget (see the noise bench's user guide), so
the receiver and the regenerator are over their budgets beyond that spread. The row needs the three
shares down to 0.72 ps together (with the bias and pump at 0.34 ps). The pump's 0.15 ps comes from
its 1 MΩ gate resistors.
