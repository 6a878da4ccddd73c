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
| replica at 4 × a stage (final vbp diode, receiver's later cut) | 0.31 ps | 0.35 ps | `noise` bench, ss, schematic estimate |

## The stiffer bias moved the line's duty shift

**Seen.** `dline` bench (schematic) with the replica at 4 × a stage and the same 1.5 ratio of the vbp
diode to the mirror (72 fins to 48): the worst duty shift a stage rose to +0.108 % of T at ss (band 0)
and −0.067 % at ff, from 0.097 % and 0.050 % in size; the row is 0.1 %. The other rows held (ss: 1.08–3.24 GHz,
overlap 53 %, tuning 14.7 %).

**Cause.** The bias at 1/6 of a stage let `vbn` and `vbp` move with the stages' switching (pole 0.45 GHz
at ss), and that movement had been part of the heads' and feet's balance; the stiff bias keeps them
still, and the shift now spans 0.175 % of T over the corners (ss positive, ff negative). The
shift is steep in the heads' current: one fin of the vbp diode (1.4 % of the heads' current) moves it by
about 0.067 % of T at ss, 0.065 % at tt and 0.052 % at ff (`dline` bench, schematic: 72 fins gave +0.108,
+0.013 and −0.067 % at ss, tt and ff; 71 fins +0.041, −0.060 and −0.119 %).

**Fix.** The vbp diode is 71 fins and a stacked pair (2 fins on `vdd`, 1 fin below), about 71.64 fins in
all, which puts ss and ff about equally inside the row: band 0 of the bench's deck at ss gave +0.084 %
(schematic). Full `dline` runs with it (schematic): ff −0.087 % (band 0), 1.45–4.46 GHz, overlap 79.8 %,
tuning 23.4 %, g 0.153–0.290; tt −0.019 %, 1.21–3.80 GHz, overlap 71.6 %, tuning 20.2 %, g 0.126–0.268;
ss +0.084 %, 1.08–3.25 GHz, overlap 53.3 %, tuning 14.7 %, g 0.107–0.241. The row's margin at the
corners is now small (about 0.015 % of T); a line stage whose shift moves less with the corner would
widen it.

**Attempts on the row.** `random_jitter` (≤ 0.8 ps, ss) stays missed after these:

1. Replica at 4 × a stage's current (above): 0.877 ps with the vbp diode at 71 fins (`noise` bench,
   ss, schematic estimate), from 1.78 ps; line 0.51, regenerator 0.40, receiver 0.48, bias 0.31,
   pump 0.15 ps. With the final vbp diode and the receiver's later cut (its trim legs on slvt), the
   same bench gives 0.941 ps: line 0.59, regenerator 0.34, receiver 0.55, bias 0.31, pump 0.15 ps.
2. A filter on the reference: the β-multiplier feeds only `ibias`, and the bias's devices give at most
   1.3 % of the pump's noise power below 1 MHz (`.noise` of the pump with the bias at the lock point,
   ss, schematic), so it would not move the figure. Not built.
3. The replica at 8 × a stage's current: the bias's part would fall by √2 more, to about 0.22 ps, and
   the row to about 0.85 ps (scaled from attempt 1's run, not run), for about another 0.25 mW at tt.
   Not taken: the other shares keep the row above 0.8 ps in any case.

**What remains.** The row stays missed without the bias: the other blocks' shares alone make
√(0.59² + 0.34² + 0.55²) = 0.87 ps in the last run. The receiver is 0.25 ps over its 0.3 ps budget,
the line 0.09 ps over its 0.5 ps and the regenerator 0.04 ps over its own. These shares move by up to
±21 % when a tenth of the kicks is left out of the budget (see the noise bench's user guide); the
receiver is over its budget beyond that spread. The row needs the three shares down to 0.72 ps
together (with the bias and pump at 0.35 ps). The pump's 0.15 ps comes from its 1 MΩ gate resistors.

**Whole run.** With the receiver's third cut (its square-up inverter at 2 P / 3 N fins and the leg diodes
retuned), the whole sign-off run of commit 3d6993c gives 0.797 ps at ss (noise bench, schematic estimate):
line 0.59, regenerator 0.35, receiver 0.22, bias 0.31, pump 0.15 ps. The row is met by 0.003 ps, inside
the estimate's spread with the kicks chosen, so it stands at its limit; the line is the share to cut next.
