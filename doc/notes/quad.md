# Quadrature under threshold mismatch

## The line's stages miss the quadrature row by about three times
**Seen.** Bench `quad` at tt (schematic, seeds 1 to 10, sigvt 25 mV a fin): `spacing_err_max_pct` 5.02 % of
T, at seed 10, 1.6 GHz, with the line at T − 2 ps (0 → 90 spacing 31.4 ps over T/4). The seeds' worst errors
average 3.10 % with a standard deviation of 1.23 %, and no seed meets 1.5 % at 3.2 GHz except seed 8 (0.96 %).
The nominal line (no offsets) gives 0.72 % at 3.2 GHz and 0.42 % at 1.6 GHz, most of it the static error's
¾ share on 0 → 90 at T ± 2 ps. The bench's shares (standard deviation over the seeds, % of T, 3.2 GHz):
stage delays 2.12, 2.15, 1.55 and 1.14 against a quarter of the line's delay, regenerators 0.30 to 0.44.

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

**Still open.** The row stays pending with 5.02 % at tt (schematic).

## KLU found no operating point for one set of offsets
**Seen.** `make quad-sens` at tt: with stage S2's head `Mh1` at +1 sigma and every other device nominal, the
deck with KLU and 10 GΩ node shunts stopped at its operating point (singular matrix at the receiver's `Mp2`
and at S1's middle node, then gmin and source stepping failed). The same deck found its operating point on
the default Sparse solver, and with KLU and 1 GΩ shunts.

**Cause.** Nodes between off devices (band capacitors behind open switches, the receiver's trim legs) have
no DC path but the shunt, and KLU's pivoting fails on the weakest of them.

**Fix.** 1 GΩ shunts, as the receiver's bench uses. The figures moved by 0.02 ps or less against Sparse with
10 GΩ (tt). A deck whose operating point KLU still does not find runs again on Sparse, and the bench says so.
