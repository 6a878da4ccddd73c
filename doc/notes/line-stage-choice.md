# The line's third cut: choosing the stage

## Why the stage changed
In the second cut one starved foot at low current density set every edge of the line. Bench `quad` read
5.03 / 3.31 / 6.25 % of T at tt / ss / ff against the quadrature row's 1.5 %, and that foot carried 81 % of
a stage's variance (note quad). The line also missed its range with doubled wire loads and at both
crossings. The plan names two candidates for the third cut, and each was sized and measured alone before
the line was rebuilt.

## How they were measured
`make stage-study` (benches/stage_study.py) runs one candidate file, `benches/stage/NAME.sp`, which holds the
stage and the bias that maps vctrl onto its tuning nets. The host clock drives S0 through the kit's INVx4, S1
is measured, and S2 and S3 follow, each output loaded like a line tap. The period is four times the stage's
delay. The study prints the delay at seven vctrl points between the search thresholds, the loop gain, each
of S1's devices moved by its own +1 σ (rise, fall and pulse width), the delay moved by a supply step of 5 %
and a 50 °C step, and the stage's current. `benches/stage/second_cut.sp` is the second cut's stage and bias
in the same form, as a reference.

Every figure below is from the schematic, on the working tree before the line was rebuilt. Candidate B's
come from the study at tt, ss and ff (its first tuning pass at 1.25 ns, which the study now uses). Candidate
A's come from hand-run decks of the same chain, because A was sized before the study ran; the study's own
runs of A are in the last section.

## The candidates
**A** is four full-drive slvt inverters a stage, 32 fins each, about T/16 each at 3.2 GHz in band 0. Every
node carries a twin of the tap's load, a fixed 10.7 fF, a shunt pair and the band bank. The shunt pair is an
nmos_lvt switch on vtn into 36 fF to vss, which slows the node's rise, and a pmos_lvt switch on vtp into
36 fF to vdd, which slows its fall. Rise and fall cross the same nodes in turn, so both are tuned alike. The
band bank is binary over four bits, and each unit holds a plain capacitor and a small shunt pair, so the
tuning does not fall as bands add capacitance. The bias maps vctrl through current ratios onto a diode of
the shunt's own device (vtn) and a PMOS diode at the same density (vtp), with no resistor.

**B** is a starved inverter whose head (4 × 96 fins) and foot (4 × 64 fins) are stacks of four at gm/ID
about 8, then a 96/64-fin slvt restoring inverter, with binary band capacitors of 6.6 fF a unit on the
starved node and finishers that pull that node to the rail once the output has switched. Its bias is a
degenerated slvt transconductor and floor into stacked replica diodes.

| figure (schematic) | second cut | A | B | target |
|---|---|---|---|---|
| stage delay σ, % of T (tt / ss / ff) | 1.72 (tt, rise) | 0.23 / not run / 0.20 | 0.14 / 0.13 / 0.15 | 0.2 |
| pulse-width σ a stage, % of T (tt / ss / ff) | 2.43 (tt) | 0.37 / not run / 0.32 | 0.69 / 0.76 / 0.65 | about 0.2 |
| largest shares of the delay's variance | Mf1 (foot) 81 % | Mn1 22 %, Mp2 20 %, Mn3 18 % (tt) | Mf1 49 %, Mh1 21 % (tt) | |
| nominal duty shift a stage, % of T | 0.034 (tt) | +0.006 to +0.03 (band 15); band 0 not settled | +1.6 to +5.8 | 0.1 |
| tuning between the search thresholds, worst band | ±20 % (tt) | ±14.3 / ±15.0 / ±13.5 % | ±22.7 / ±13.8 / ±27.9 % (band 0) | ±12 % |
| loop gain g over bands 0 and 15 | 0.083 to 0.371 (tt) | 0.032 to 0.52 | 0.025 to 0.62 | 0.04 to 0.35 |
| supply step of 5 %, % of delay | +8.8 (tt) | +6.2 (tt), +5.1 (ff) | +10 to +16 | |
| 50 °C step, % of delay | +6.4 (tt) | +6.6 (tt), +7.5 (ff) | ±1.5 to ±4.4 | |
| both steps, vctrl to restore | 75 to 84 mV (tt, bands 0 and 7) | about 70 mV | 80 to 100 mV | 50 mV |
| f_high at ss −40 °C / f_low at ff 125 °C 0.665 V | 2.93 / 1.80 GHz | 5.75 / 1.10 GHz | 4.84 / 1.616 GHz | ≥ 3.2 / ≤ 1.6 |
| f_high / f_low with doubled wire loads, worst corner | 2.48 (ss) / 1.21 GHz | 3.80 (ss) / 1.53 GHz (ff) | 4.08 (ss) / 1.541 GHz (ff) | ≥ 3.2 / ≤ 1.6 |
| line and bias power at 3.2 GHz, tt | 0.44 mW | about 2.75 mW | about 1.0 mW | about 1.5 mW |

## The choice
A is taken. It is the only candidate whose duty holds: its nominal shift a stage stays within the row at
every band that settled, and its pulse-width σ is half of B's. B's starved node has not reached the rail
when the next edge comes at T = 4 × the delay, so its duty moves by 1.6 to 5.8 % of T a stage, and its head
and foot set the two edges, so their offsets move the duty directly. Matching B's pulse width to A's would
take every device about four times larger, near 4 mW for the line alone. B's better delay σ does not help
the four outputs' duty (design review R59). B also moves more with the supply than the plan expected,
because its transconductor follows vdd − vctrl.

A pays for its matching in power. At 32 fins the line and bias draw about 2.75 mW at 3.2 GHz, tt, so the
part runs near 3.7 mW, under the 4 mW row, and the 2.5 mW stretch row is given up. A's shunt capacitors
settle over about eight periods, so its delay depends on the recent period by up to 9 %, and the study now
reads its edges after ten periods. The loop gain and the drift miss with A as sized here. Both are set by
how the tuned share of each band unit and the bias's map scale across bands and corners, and they are
matters of the line's build, not of the choice.
