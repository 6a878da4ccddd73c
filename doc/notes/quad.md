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
