# Quadrature under threshold mismatch

## The line's stages miss the quadrature row two to four times over
**Seen.** Bench `quad` (schematic, seeds 1 to 10, sigvt 25 mV a fin), worst |spacing − T/4| over the seeds,
both offsets and both frequencies:

| corner | `spacing_err_max_pct` | where | seeds' mean, sd | nominal 3.2 / 1.6 GHz | wall time |
|---|---|---|---|---|---|
| tt | 5.02 % | seed 10, 1.6 GHz, 0 → 90 +31.4 ps at T − 2 ps | 3.10 %, 1.23 % | 0.72 %, 0.42 % | 889 s |
| ss | 3.31 % | seed 9, 1.6 GHz, 90 → 180 +20.7 ps at T + 2 ps | 2.14 %, 0.78 % | 0.72 %, 0.41 % | 946 s |
| ff | 6.25 % | seed 10, 1.6 GHz, 0 → 90 +39.1 ps at T − 2 ps | 3.78 %, 1.51 % | 0.74 %, 0.41 % | 1010 s |

The nominal figures are mostly the static error's ¾ share on 0 → 90 at T ± 2 ps. The bench's shares
(standard deviation over the seeds at T, % of T, 3.2 GHz) are 1.1 to 2.2 % for each stage's delay against a
quarter of the line's (tt), 0.8 to 1.4 % (ss) and 1.5 to 2.9 % (ff), and 0.29 to 0.52 % for each
regenerator's delay at every corner. The line stages dominate everywhere; ff (cold) is worst.

**Cause.** `make quad-sens` at tt (3.2 GHz, band 0, vctrl 0.3608 V) moved each device of line stage S2 and
of rclk90's regenerator by its own +1 sigma, one at a time:

| block | rms delay from its own devices | largest parts of the variance |
|---|---|---|
| line stage S2 | 5.65 ps, 1.81 % of T | first inverter's foot `Mf1` (12 fins, 7.2 mV) 81 %, 5.07 ps; second inverter's head `Mh2` (18 fins, 5.9 mV) 11 %, 1.87 ps; the four switches 8 % |
| regenerator rclk90 | 1.03 ps, 0.33 % of T | the NANDs' clock inputs `Mna` (3 fins, 14.4 mV) 53 % over both chains; the split inverters' `Mp` (5 fins rvt) 17 % |

The output's rising edge follows the first inverter's starved fall, and that foot runs at a low current
density: its current moves by about 1.8 % a millivolt. The band capacitors' switches and the twin loads
carry no share.

**What would close it.** The plan gives the stages 0.6 % of T and the regenerators 0.3 %. The row is the
worst of four pairs, ten seeds and both offsets, about 2.5 sigma, and a pair's error carries √¾ of a stage's
spread. The stage's spread must then fall to about 0.28 % of T (0.87 ps at 3.2 GHz), a fortieth of its
variance today, and each regenerator's to about 0.085 % (0.27 ps), a fourteenth of its variance. With the
sensitivities above, that needs about 40 times the fins on every device of `dl_stage` at the same current
density, so 40 times the line's current and band capacitance for the same delay, and about 14 times the fins
on the regenerator's `Mna` and `Mp`. Growing the foot alone leaves 6.2 ps² from the head and switches, still
eight times too much. These sizes are for the owners of `dl_stage` and `regen`; this bench did not resize
either block. At the line's present power the first is not a sizing step but a change of how the stage sets its
delay (less starving, or a control that does not set the delay through one low-density device).

**Still open.** The row stays pending, worst at ff with 6.25 % (schematic).

## KLU found no operating point for one set of offsets
**Seen.** `make quad-sens` at tt: with stage S2's head `Mh1` at +1 sigma and every other device nominal, the
deck with KLU and 10 GΩ node shunts stopped at its operating point (singular matrix at the receiver's `Mp2`
and at S1's middle node, then gmin and source stepping failed). The same deck found its operating point on
the default Sparse solver, and with KLU and 1 GΩ shunts.

**Cause.** Nodes between off devices (band capacitors behind open switches, the receiver's trim legs) have
no DC path but the shunt, and KLU's pivoting fails on the weakest of them.

**Fix.** 1 GΩ shunts, as the receiver's bench uses. The figures moved by 0.02 ps or less against Sparse with
10 GΩ (tt). A deck whose operating point KLU still does not find runs again on Sparse, and the bench says so:
three runs at ff did, at about twice the run's time.

## A seed's first pulse can come a period late
**Seen.** Bench `quad` at ss, seeds 3 and 7: d0's first rising edge came one period after the nominal's
(0.58 ns against 0.28 ns at 3.2 GHz), so the run, sized from the nominal's first d4 edge, ended before the
last 270 → 0 spacing could be read, and the bench stopped.

**Cause.** At ss the receiver's trim stage takes about 0.43 ns to pass its first edge after the operating
point at 1.6 GHz, and with some seeds' offsets the first input pulse does not pass at all. Later pulses
pass, and the spacing read from the third d4 edge on is unaffected.

**Fix.** A run whose record ends less than half a period after the last read spacing runs again 1.5 periods
longer, and the seed's other runs keep that length.

## One run a seed reads the spacing low
**Seen.** In the whole sign-off run of 951a48d the bench reached its 25-minute time-out at every corner
(alone it took 889 to 1010 s a corner): each seed runs two or three times at each frequency to bring its line
to T. As a cut, each seed ran once at each frequency, at the nominal line's vctrl for T, and its pair errors,
stage and regenerator delays were read at T ± 2 ps on the straight line through that run, with the slopes
against the line's delay that the nominal's two runs give. At tt, 3.2 GHz, seeds 1 to 4 also ran the second
run near T (schematic). The worst pair error read along the nominal's slopes was smaller than the two-run
reading for all four seeds:

| seed | one run | two runs | difference |
|---|---|---|---|
| 1 | −8.97 ps, 2.869 % | −9.65 ps, 3.086 % | 0.68 ps, 0.217 % of T |
| 2 | −7.44 ps, 2.379 % | −7.64 ps, 2.443 % | 0.20 ps, 0.064 % of T |
| 3 | −6.67 ps, 2.133 % | −7.15 ps, 2.287 % | 0.48 ps, 0.154 % of T |
| 4 | +6.95 ps, 2.225 % | +8.61 ps, 2.754 % | 1.65 ps, 0.529 % of T |

The whole bench in that form took 548 s at tt (two processes beside other runs) and read 4.886 % against the
two-run form's 5.02 %.

**Cause.** A seed's one run lands 5 to 37 ps short of T at 3.2 GHz and 12 to 88 ps either side of it at
1.6 GHz, and its own slopes differ from the nominal's by up to 0.06 ps a ps of line delay (about twice its own
pair error over the line's delay): over such distances the difference is not small. Adding that term to each
nominal slope brought all four seeds within 0.12 ps of the two-run reading, but its factor was fitted on the
same four runs.

**Fix.** None: the bench keeps two runs a seed, and its time-out is 40 minutes. The lock point now comes from
`gastrel/lockpoint.py`, which bench `rxdd` uses too (its decks are the same text as before), and the
spacing is read from the waveforms already read for the run's other figures.

## Attempt 2: the stage scaled k times
**Tried.** A variant of `dl_stage` with every device's fins and every capacitor inside the stage k times,
at the same vbn/vbp from the unchanged bias: the same current density and k times the current. The
stage's fixed external load (on out: two tap-buffer inputs, two regenerator NAND inputs, 1 fF of tap
wire) does not scale, so with nothing else the delay drops by that load's share of each node. To keep
the delay, out gets a second twin of the tap's load with k − 1 times its fins, and mid's twin scales by
k: each node then carries k times its capacitance at k times the current. The band capacitors and
their switches scale by k, the leakers by 1/k (same RC), the internal wire loads by k. The variant at
k = 4, in the block's own words (the rest of the block follows the same rule):

```
Mh1 s1p vbp vdd vdd pmos_lvt l=20n nfin=72  ; head, 4 x 18: same 2.6 uA a fin at tt, 4 x the current
Mf1 s1n vbn vss vss nmos_lvt l=20n nfin=48  ; foot, 4 x 12: offset sigma 1/2 of the 12-fin foot's
Mdp2 dm2 mid vdd vdd pmos_slvt l=20n nfin=40 ; 4 x two NAND inputs
Mep2 de2 out vdd vdd pmos_slvt l=20n nfin=30 ; 3 x two NAND inputs (fixed load on out)
Cba2 mid ca2 {12.8f*cscale}                  ; 4 x 3.2 fF band unit
Rla2 mid ca2 {5meg*rscale}                   ; 20 Mohm / 4, same RC
Cm2 mid vss {6f*cscale}                      ; 4 x the balance trim (wrong, see below)
```

The seeds' offsets are not those of the 1 × runs: the variant has 7 more devices a stage, which moves
every later device's draw. Each seed is still a fixed draw.

**Figures at k = 4** (tt, schematic). Bench `quad` (`--out build/q2-k4`) found band 0 at vctrl 0.3449 V
for 3.2 GHz (0.3608 V at 1 ×) and band 4 at 0.4355 V for 1.6 GHz, then stopped after 19.2 min: seed 4 at
1.6 GHz found no operating point on KLU or on Sparse (gmin and source stepping failed, at the host's
driver), so the bench gave no figure. Seeds 3, 5 and 8 found theirs on Sparse. The nine seeds that
finished (1 to 3, 5 to 10, both frequencies, both runs each), read from that run's records with the
bench's own reading and report:

| figure | k = 4, nine seeds | 1 ×, ten seeds |
|---|---|---|
| worst spacing error | 3.34 % (seed 9, 1.6 GHz, 270 → 0 +20.9 ps at T + 2 ps) | 5.02 % |
| seeds' mean, sd | 1.91 %, 0.68 % | 3.10 %, 1.23 % |
| nominal 3.2 / 1.6 GHz | 0.66 %, 0.39 % | 0.72 %, 0.42 % |
| stage shares, 3.2 GHz (S1..S4) | 0.72, 0.79, 0.63, 1.31 % | 1.1 to 2.2 % |
| regenerator shares, 3.2 GHz | 0.27 to 0.46 % | 0.29 to 0.52 % |

The stage shares fell by about 1.7 (2 expected from √4); the regenerators' did not move, as expected.

Bench `dline` at k = 4 (tt, schematic, `--out build/d-k4`, 463 s): band 0 reaches 3.76 GHz and band 7
1.21 GHz between the search thresholds (1 ×: 3.80, 1.21), least overlap 72.3 % (72 %), least tuning
20.0 %, g 0.123 to 0.267 over the bands at vdd/2 (0.13 to 0.27): the range holds 3.2 and 1.6 GHz
without new band capacitors. Its duty shift a stage is 0.210 % at band 0, falling to 0.105 % at band 7
(1 ×: 0.019 %, limit 0.1): the row `dline_duty_shift` is missed.

**Likely cause of the duty shift.** `Cm2` trims the real tap (outside, once on out) against its twin on
mid. That difference does not scale, so `Cm2` should stay 1.5 fF; at 4 × 1.5 fF mid carries 4.5 fF too
much, and its share falls as the band capacitors grow, as seen. This is not confirmed: `dline` was not run
again at k = 4 with 1.5 fF. The k = 16 run below has `Cm2` at 1.5 fF.

**Figures at k = 16** (tt, schematic, `--out build/q2-k16`, 897 s on two processes), `Cm2` at 1.5 fF,
the fixed load on out 15 times the tap's, the bands 16 times: band 0 at 0.4179 V for 3.2 GHz, band 5 at
0.4377 V for 1.6 GHz (band 0 spans 225 to 338 ps between the search thresholds). All ten seeds ran
(none needed Sparse).

| figure | k = 16, ten seeds |
|---|---|
| worst spacing error | 1.756 % (seed 9, 1.6 GHz, 270 → 0 +10.97 ps at T + 2 ps); row missed (at most 1.5) |
| seeds' mean, sd | 1.29 %, 0.37 % |
| nominal 3.2 / 1.6 GHz | 0.73 %, 0.53 % |
| stage shares, 3.2 GHz (S1..S4) | 0.40, 0.42, 0.43, 0.66 % (1.6 GHz: 0.37 to 0.66 %) |
| regenerator shares, 3.2 GHz | 0.32 to 0.50 % (1.6 GHz: 0.29 to 0.41 %) |

The stage shares fell by 2.8 to 3.3 against 1 × (4 expected); S4 stays the largest at every k, and the
regenerators now carry as much as a stage. Bench `dline` was not run at k = 16.

**Current and power.** A short transient of the line alone (kit INVx4 drive, real bias, taps loaded as
in bench `dline`, band 0, 3.2 GHz, tt, six periods, schematic; not a bench) read the line's own supply:

| k | `Cm2` | vctrl | line current | line power | d0 → d4 |
|---|---|---|---|---|---|
| 1 | 1.5 fF | 0.3608 V | 0.250 mA | 0.175 mW, 16 % of the 1.07 mW at tt (`loop`) | 322 ps |
| 4 | 6 fF | 0.3608 V | 1.25 mA | 0.875 mW | 325 ps |
| 16 | 24 fF | 0.3608 V | 5.27 mA | 3.69 mW | 328 ps |
| 16 | 1.5 fF | 0.4179 V | 4.91 mA | 3.44 mW | 313 ps |

The bias's own current stayed at 0.364 mA (0.317 mA at 0.4179 V). The current grows faster than k because
the twins are inverters with their own supply current: from the first three rows, the 1 × stage's core
takes about 28 µA and one twin about 14 µA, and the variant has k − 1 twins more on out. The whole part
would draw about 1.8 mW at k = 4 and about 4.3 mW at k = 16 as run by `quad` (above the 4 mW row; with
plain capacitors for the fixed load on out, about 3.5 mW). These are estimates from the line's current,
not runs of `loop`. Each short run took about 25 s.

**Not kept.** The block stays at 1 ×. At k = 16 the row is still missed at tt (1.756 %), and the price
falls on other rows: the part's power about four times (4.3 mW against 1.07 mW, over the 4 mW row);
the bias drives 16 times the gates on vbn and vbp (2304 and 3456 fins over the six stages), so its
vctrl → vbp pole (8.8 GHz at 1 ×) falls to roughly a sixteenth wherever the line's gates are its load,
which the loop's margin and the noise bench would have to prove again; the receiver drives 144 fins at
S0's input instead of 9; the line's area grows more than 16 times. The line's own device noise would fall (16 times
the capacitance at 16 times the current), which was not run either. `dline`'s duty shift at k = 4 was
missed through `Cm2` (above) and was not run again. ss and ff were not run: at 1 × they were 0.66 and 1.25
times tt, so ff at k = 16 would be about 2.2 %.

**What a third attempt should try.** Scaling alone does not close the row at this power: the stage
shares fall as √k only, and at k = 16 the regenerators' 0.32 to 0.50 % already exceed their plan of 0.3 %.
Two changes together: a stage whose edge is not set by a starved foot at low current density (full-swing
inverters at full gate drive, with the delay tuned by a load from vctrl, so that a millivolt of offset
moves the edge far less than the foot's 1.8 % a millivolt), and the regenerator's `Mna` and `Mp` at about 14 times the fins,
as this note's first section gives.

## A step of vctrl read too early
**Seen.** Bench `quad` with both points of a seed in one transient (tt, schematic, seeds 1 to 3, 2 ps): with
the second point read from edges that entered the line 0.15 ns after the step of vctrl, the 0 → 90 pair at
1.6 GHz read 0.80 to 0.93 ps away from the same seed's separate run (seed 1 +4.78 ps against +3.86 ps), while
the line's delay agreed within 0.3 ps. A fresh run and a stepped run at the same vctrl (seed 1, 1.6 GHz,
0.4594 V) read 3.709 and 4.770 ps.

**Cause.** The receiver's delay follows a step of vctrl with a time constant of about 0.15 ns through vbn and
vbp. After a 22 mV step d0's period was 6.8 ps long in the first cycle and 4.1 ps in the second, and within
0.05 ps from 0.8 ns after the step. A pair that spans a long d0 period (0 → 90 and 270 → 0 take d0's period
between their edges) reads it as spacing error.

**Fix.** The second and third points are read from edges that enter the line 1 ns after the step. In the
same comparison the stepped run then read 3.720 ps against the fresh run's 3.720 ps, and d0's period was
within 0.003 ps of T from 0.9 ns after the step at every seed and both frequencies (tt).

## A stop was missed at 1 ps and 2.5 ps
**Seen.** Bench `quad` at 1 ps (tt): the nominal line's run at 1.6 GHz ran on to its stop time after the
step instead of pausing for the second point, and the bench stopped ("0 stop conditions met, 1 expected").
At 2.5 ps (ff) the nominal line's run at 3.2 GHz missed its first pause the same way.

**Cause.** `stop when time = t` is met only when a time point falls on t. The 2 ps and 3 ps runs hit every
stop time, the 1 ps run missed one set at a pause, and the 2.5 ps run missed one set before the transient.

**Fix.** Every stop is `stop when time >= t`, met at the first time point at or past t (at most one step
late). The bench reads each point from the time at which the run really paused. Where a time point falls on
t, as in every run at 2 and 3 ps in the note on the mismatch bench in one transient a seed, the run pauses
at the same point as before.

## The third point's pause read as missed
**Seen.** Bench `quad` at tt, all ten seeds in one transient each: seed 4 at 1.6 GHz took a third point, and
the bench stopped with "the transient paused at 1.252e-08 s, not 1.252e-08 s".

**Cause.** The stop time goes to ngspice with seven digits, and the bench compared the pause with the
unrounded time, 4 fs later.

**Fix.** Every stop time is rounded to the digits that ngspice is given before the run pauses there and the
pause is checked. The next run of all ten seeds read 5.032 % with seed 4's third point in its transient.
