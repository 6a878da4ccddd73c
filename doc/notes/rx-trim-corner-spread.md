# Receiver trim: range short at ff, and wider at ss than at ff

## What was seen
The whole sign-off run on the receiver's second cut gave a trim range (code ±63 against 0, vctrl at
mid-window, 40 % input) of 10.2 % of T at tt, 12.9 % at ss and 7.7 % at ff against the row's 13 %, with
the worst step 0.29, 0.39 and 0.22 % (bench `rx`, schematic). At 60 % input the `rxdd` bench ran its
search to +63 and stopped there (tt, 4.89 % duty error).

## Cause
The trim moves ckr's edges by a time that scales with the line's current, while the row holds T fixed and
vctrl at vdd/2. At vdd/2 the line's current is highest at ff (cold, fast) and lowest at ss (hot, slow): the
line's delay there was 269, 305 and 335 ps in band 0 and 517, 647 and 753 ps in band 7 (ff, tt, ss; short
line runs of the `rxdd` bench's deck). The all-lvt legs and diodes of the second cut kept a fixed share of
the line's current at every corner (1.06 against 11.4 uA a fin at tt, 0.91 against 9.8 uA at ss, both
9.3 %), and the receiver's own edges spread more than the line's: its range at ss came out 1.6 to 1.9 times
its range at ff. Stronger legs alone could not meet both rows: 13 % at ff would have put ss near 25 %, with
steps of 0.5 % and more.

## Fix
The legs are slvt and each leg set's diode is mostly lvt with a few slvt fins. The slvt-to-lvt current
ratio rises as the temperature falls, so a leg carries a larger share of the line's current at ff than at
ss; the slvt fins in the diode set how large (at vdd/2, from operating points: a trim_up N leg fin carries
12.0, 10.1 and 13.9 % of a foot fin at tt, ss and ff with 4 slvt and 19 lvt diode fins). Each of the four leg sets
(trim_up and trim_dn, N and P) has its own diode, so that the +63 side, which fell 15 % short of the -63
side at 3.2 GHz, gets a stronger bias than the -63 side. The second inverter's foot is 14 fins instead of 11
(see below). The square-up inverter on t2 and the diodes' lvt fins were changed once more after this; the
last section gives the sizing that stands. The receiver's band capacitors are 1.4 times the
line's units: the leg drains load t1 and t2 more than a line node, and with the line's units band 7 gave the
1.6 GHz sweep a narrower range than band 0 gave the 3.2 GHz sweep.

## Attempts on the way
Short runs (the `rx` bench's deck with a few codes each: the ends, the carries and the codes next to 0),
vctrl = vdd/2, 40 % input, schematic:

| change | range, least of ±63 (3.2 / 1.6 GHz) | worst step run |
|---|---|---|
| second cut | tt 10.2 / 10.3, ss 12.9 / 14.4, ff 8.5 / 7.7 % | 0.29 / 0.39 / 0.20 % |
| slvt switches in both inverters | tt 9.9 / 9.8, ss 12.5 / 13.6, ff run failed / 7.4 % | no change to the spread; dropped |
| slvt legs, 8-fin lvt diodes | legs five times stronger, steps near 0 of 0.55 to 1.1 % | ss/ff spread of steps 1.4 (was 2) |
| slvt legs, 28-fin lvt diodes | tt 21.7 / 20.6, ss 17.4 / 18.8, ff 29.6 / 24.6 % | ff ends 1.7 %, dead windows at ff: spread reversed |
| 2 slvt + 28 lvt diode fins | tt 14.2 / 14.0, ss 12.8 / 14.2, ff 15.8 / 14.0 % | 0.47 % (ff, -63) |
| as above, separate up and down diodes, no fixed 1.5 fF | ss 11.9 % at 3.2 GHz, ff 18.4 % | 0.63 % (ff, 3.2 GHz ends); the fixed load kept |
| 4 slvt + 14/17 lvt, 1.5 x band units | tt 13.7, ss 13.9, ff 14.2 % at 3.2 GHz | 0.42 % (ss, 1.6 GHz, +61 to +63) |
| 5 slvt + 17/24 lvt, 1.4 x band units | tt 13.9 / 15.6, ss 14.4 / 18.1, ff 14.4 / 13.5 % | 0.37 %; one dead case at ss (below) |
| t2's foot 13 fins, trim_up N diode 15 lvt | tt 13.6 / 14.3, ss 14.1 / 16.5, ff 13.6 / 12.8 % | 0.35 %; t2 reaches 18 % of vdd |
| t2's foot 14 fins, 4 slvt + 19/30 lvt fins | tt 14.3 / 14.2, ss 14.0 / 15.6, ff 14.4 / 13.3 % | 0.37 %; t2 reaches 17 % of vdd |

## A dead case at the window's top
The first whole `rx` run of this cut at ss met range and step (14.36 and 0.363 %) but counted one dead case:
1.6 GHz, band 7, vctrl at 5/7 vdd, 40 % input, code +63, where t2 fell only to 26 % of vdd. There the line's
current is lowest, the slvt legs carry their largest share of it, and ckr runs near 80 % duty, so t2 has a
short low phase and falls on its foot less the trim_up P legs. A wider foot on the second inverter (14 fins
against the first's 11) brings t2 to 17 % there; it costs about 8 % of the range, which the diodes' lvt fins
give back.

A code held one period instead of two at 1.6 GHz (to shorten the bench) moved the duty after the carries
15 -> 16 and 31 -> 32 by up to 0.12 %: the sources of the legs that have just turned off need about two
periods to reach their cycle. The bench keeps two periods a code.

## Figures
Of the sizing before the last section's change (square-up 4 P / 1 N, diodes 19/30 lvt fins). Bench `rx`, schematic, vctrl = vdd/2, 3.2 GHz in band 0 and 1.6 GHz in band 7, 40 % input, after the line's
and the bias's merged changes:

| figure | tt | ss | ff |
|---|---|---|---|
| range +63 / -63, 3.2 GHz | +14.33 / -14.42 % | +14.04 / -14.47 % | +14.96 / -14.48 % |
| range +63 / -63, 1.6 GHz | +15.74 / -14.19 % | +17.78 / -15.60 % | +13.73 / -13.31 % |
| worst step, 3.2 / 1.6 GHz | 0.348 / 0.309 % | 0.301 / 0.348 % | 0.373 / 0.309 % |
| monotonic, dead cases | yes, 0 | yes, 0 | yes, 0 |
| least swing of t1, t2 | 88.2 % of vdd | 83.9 % of vdd | 89.0 % |
| code nearest 50 %, 40 % input, 3.2 / 1.6 GHz | -32 / -33 | -32 / -28 | -35 / -40 |
| code nearest 50 %, 60 % input, 3.2 GHz | 60 | 62 | 57 |
| band-change case: extra ckf edges, ckr runts | 0, 0 | 0, 0 | 0, 0 |
| receiver power, 3.2 GHz, code 0 | 113 uW | 95 uW | 143 uW |
| wall time, two processes | 513 s | 595 s | 569 s |

The code that brings a 60 % input to 50 % lies near the top of the trim (62 at ss): code 0 sits about 6 % of
T below the input's inverted duty at 60 % input and 2 % below it at 40 %. Raising code 0's duty by about 4 %
(the square-up inverter's threshold on t2) would centre the two input duties in the trim; it was not tried,
because it moves every code's edges and the three corners would need running again.

## Code 0's duty raised by the square-up's threshold
**Seen.** Bench `rxdd` at tt (schematic) on the sizing above stopped before its search: at 3.2 GHz rclk0 did
not pulse at code 0. Code 0 put ckr at 34.5 % for a 60 % input (bench `rx`, tt, 3.2 GHz, mid-window), and the
line narrows a short pulse stage by stage.

**Fix.** The square-up inverter on t2 is 2 P and 3 N fins instead of 4 and 1: a lower threshold, the same
load on t2. Short runs of the `rx` bench's deck (codes 0 and +63, tt, 3.2 GHz, mid-window, 60 % input,
schematic) gave code 0's duty as follows:

| square-up P / N fins | 4 / 1 | 2 / 1 | 1 / 1 | 2 / 3 | 1 / 2 |
|---|---|---|---|---|---|
| ckr duty at code 0 | 34.5 % | 36.0 % | 37.8 % | 38.4 % | 39.5 % |

The lower threshold widens the +63 side and narrows the -63 side: with the leg diodes unchanged the -63 range
at ff, 1.6 GHz fell from 13.3 to 12.4 % (short run). Each attempt below therefore also moves the leg diodes'
lvt fins. Whole `rx` runs at three corners and `rxdd` at tt, schematic:

| attempt | rx ss | rx ff | rx tt | rxdd tt |
|---|---|---|---|---|
| 1: 2/3 square-up, trim_dn diodes 25/50 lvt fins (N/P) | range 14.58 %, step 0.381 %, 0 dead, 577 s | range 13.55 %, step 0.401 % (3.2 GHz, 62 -> 63), 1 dead, 585 s | stopped after ff failed | search ran: codes 47 / 48 (3.2 / 1.6 GHz), duty error 0.491 %, 952 s |
| 2 (kept): 2/3 square-up, trim_dn diodes 27/54, trim_up diodes 21/42 lvt fins | range 13.79 %, step 0.342 %, 0 dead, 772 s | range 13.06 %, step 0.358 %, 0 dead, 805 s | range 13.96 %, step 0.315 %, 0 dead, 578 s | search ran: codes 48 / 51 (3.2 / 1.6 GHz), duty error 0.179 %, 1122 s |

All rows monotonic. Attempt 1's dead case was ff, 3.2 GHz, vctrl at 5/7 vdd, 60 % input, code -63: the
stronger trim_dn legs left ckr a pulse of about 14.6 % of T (short run); with 27/54 fins it is 15.8 % (bench
`rx`, ff). Attempt 2's weaker trim_up legs bring the +63 step at ff, 3.2 GHz back under 0.4 %. Attempt 2's
ranges, +63 / -63, 3.2 and 1.6 GHz: tt 14.04 / 14.02 and 15.53 / 13.96 %, ss 13.79 / 13.91 and 17.59 / 15.13 %,
ff 14.67 / 14.05 and 13.62 / 13.06 %; the ff, 1.6 GHz, -63 side is 0.06 % above the row. The code for 50 % at
60 % input (3.2 GHz, mid-window) is now 45, 39 and 48 at tt, ss and ff, against 60, 62 and 57 before.
The `rx` runs at ss and ff took longer than before (772 and 805 s against 595 and 569 s) on a machine
carrying about ten simulations on eight cores; at tt 578 s.
