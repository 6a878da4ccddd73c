# dline: second cut of the stage and the bias

The first cut tuned only about ±7 % a band at ss and lost about 0.4 % of T of duty a stage
(see the notes on the slow corner's range and on the duty spread along the line). These are the
failures met while the second cut was made, each from hand-run decks of the line with the real
bias and the dline bench's tap loads (schematic).

## Stacked feet put the stage into the switch's region

**Seen.** Feet and heads as two stacked 2-fin devices, mirrored 1:1 from a stacked bias diode:
the line ran 560–610 ps in band 0 at tt (three times the first cut) and tuned ±3 % at ss.

**Cause.** The stacked diode needed vbn ≈ 0.6 V for its 20–40 µA, so the stacked foot had no
headroom left below vdd/2 and ran in triode. A stack wide enough to stay in saturation puts a
large drain capacitance on the starved node, whose charge sharing with the output is not
controlled by the bias.

**Fix.** Single feet and heads at low current density (12-fin foot and 18-fin head at about
3 µA a fin, 6 × the bias's diodes), so that vbn sits near 0.3 V and the foot stays saturated down
to the tap's mid-swing. The flicker noise of the starving devices is larger than a stack's would
be; the noise bench has to confirm it against the line's share of the jitter budget.

## lvt switches still set the delay at ss

**Seen.** With the lower current, the stage still tuned only ±5.5 % in band 0 at ss.

**Cause.** An lvt switch of 3 fins at 0.665 V and 125 °C has about 2.5 kΩ on: in series with the
foot it set a large part of the edge.

**Fix.** slvt switches (5 fins PMOS, 4 NMOS) and the foot at 3 µA a fin. Band 0 then tunes
±13 % at ss between the search thresholds.

## A PTAT floor narrows the range at hot corners

**Seen.** With the floor current mirrored from the β multiplier, the bias's current ratio over the
search range (the quantity that sets a band's range) was 1.21 at ss and at ff 125 °C 0.665 V, and
1.47 at ss −40 °C (DC sweeps of the bias).

**Cause.** The β multiplier's current rises with temperature while the transconductor's falls with
the supply, so the floor swamps the control current when hot and at low supply.

**Fix.** The floor is a copy of the transconductor (slvt PMOS degenerated from vdd) with its gate
on vss: both move alike with the threshold, and the window scales with vdd. The ratio is then
1.48–1.76 over the three corners and the two crossings.

## A stage's duty shift depends on the duty it is given

**Seen.** With heads trimmed for zero shift at tt (9-fin heads, against 12 for equal currents)
the shift a stage was +0.30 % of T at ss and −0.19 % at ff. About two thirds of it followed d0's
own duty (50.96 % at ss, 48.87 % at ff).

**Cause.** The starved edges stretch a duty error along the line, so the shift depends on the
duty entering it. The part that remains with d0 at 50 % came from the loads: the tap carries gate
loads (tap buffers, regenerator NANDs) whose capacitance differs between the edges, while mid
carried only a linear capacitor, so the head-foot trim that cancelled it at tt moved with the
corner.

**Fix.** The bench reads the shift with d0 brought to 50 % (two runs a band, interpolated). Mid
carries a twin of the tap's load (two inverter gates of the same kinds and the same wire), and
the heads carry the same current as the feet. The shift then stays within ±0.1 % of T a stage at
the corners without a current trim.

## The bias pole fell to 0.45–0.82 GHz

**Seen.** `signoff sim ... bias` after the second cut (schematic): vctrl → vbp pole 0.61 GHz at tt,
0.45 GHz at ss and 0.82 GHz at ff, against 1.77 GHz for the first cut and the plan's 1 GHz. The
start-up, ibias (2.06 µA at tt) and the bias power (16.5 µW at tt) are fine.

**Cause.** The vbn diode now carries 5–10 µA instead of 20–60 µA, while the stages' gates on vbn
and vbp grew (12-fin feet and 18-fin heads on seven stages), so the diodes' gm works into more
capacitance.

**Fix.** The 5 fF decoupling stays; the replica runs at 4 × a stage's current instead of 1/6 (made
for the bias's noise, note "bias: its noise on vbn and vbp dominated the random jitter"): 8.8, 6.6
and 11.3 GHz at tt, ss and ff (`bias` bench, schematic), and the `dline` rows at tt unchanged.

# Drift margin of the search thresholds

The search thresholds sit 50 mV (vdd/14) inside the window ends. The vctrl at which a band delays
one period moves with temperature and supply after lock; the figures below are from the dline
bench (schematic), read at the operating points of the loop (3.2 GHz in band 0, 1.6 GHz in the
band that the search keeps).

| drift | runs | vctrl moves |
|---|---|---|
| temperature 25 → 125 °C at tt, 0.7 V | tt and tt at 125 °C | +55 … +76 mV (0.55–0.76 mV/°C, toward the high end) |
| temperature −40 → 125 °C at ss, 0.665 V | ss at −40 °C and ss | +103 … +114 mV (0.62–0.69 mV/°C) |
| supply 0.700 → 0.665 V at tt, 25 °C | tt and tt at 0.665 V | −38 … −42 mV, of which the window end follows 10 mV: 28–32 mV toward the low end |

So the 50 mV margin holds lock for a temperature change of 65 °C after lock at a steady supply, or
for a 5 % supply step together with a temperature change of 25 °C. A host that lets the part drift
further must allow a relock (a new band search) within that range.
