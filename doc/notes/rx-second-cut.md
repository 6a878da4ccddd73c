# Receiver second cut: a trim stage that keeps the clock

## First cut: the clock stopped at ss and at the top of the window
In the first cut each ckr edge crossed one starved fall (t1 for the rise, t2 for the fall) and one plain
rise, and the trim only added current to those falls. A code can then only shorten an edge, so code 0 had to
sit on the slowest edge: by the law 1/(I0 + c u), at least 0.27 T for +-13 % of range with a step of 0.4 %. At ss (slower devices,
less bias current at 125 C) and toward the window's top (less vbn current) that edge outlasted the input's
phase and t1 or t2 stopped switching: `rx` at ss lost ckr from code -16 up, and a closed-loop run at tt lost
it as vctrl rose.

**Fix.** Both inverters are starved both ways from the line's bias (head on vbp, foot on vbn), and every code
moves all four edges of the stage. A code c puts c units of NMOS legs on t1 and c units of PMOS legs on t2
when c > 0 (trim_up), and the reverse for c < 0 (trim_dn). The legs always pull, so a leg that helps one edge
of its node slows the other: each node's fall runs on I0 + c u and its rise on I0 - c u, and each ckr edge
carries half of the range on each of its two node edges. By that law the slowest edge for a given range
and step is about half as long as the first cut's.

## Attempts on the way
- **Two leg sets on the falling edges only** (t1's fall on 63 + c units, t2's on 63 - c, through 12 trim-word
  complements). `rx`-style runs at tt, 3.2 GHz, vctrl = vdd/2: range +37 / -21 % of T and t2 did not finish
  its fall at code +63: the node with no legs left was as slow as the first cut's. Dropped for the split over
  four edges.
- **Legs switched at the gate** (a pass device from the leg bias and a pull-down per leg, the leg's source
  on the rail). The step 31 -> 32 at tt was 6.6 % of T: each leg's gate node, isolated by a 1-fin pass device,
  was kicked by its own gate-drain capacitance on every edge, much more for the 32-fin leg than for the small
  ones, whose wire load diluted the kick. Dropped: legs are switched at the source again.
- **Legs switched at the source**: the step 31 -> 32 was 0.44 % against 0.22 % for its neighbours (tt,
  3.2 GHz). An off leg's source floats; on every cycle the leg charges it from its node and gives the charge
  back at the bottom of the swing, so an off leg loads its node by the capacitance of its source. That is
  the wire load (0.15 fF a net, the same for 1 and 32 fins) plus junctions in proportion to fins, so the
  five small off legs at code 32 loaded t1 more than the one 32-fin leg at code 31. **Fix:** each source
  carries wire load in proportion to its fins (`Cs...` = cwire x (2^k - 1) on bit k). The step 31 -> 32
  became 0.27 % against 0.25 and 0.24 % beside it.
- **Snap keepers** (a two-device stack on each trim node that completes its swing once the next stage has
  switched): at ss, codes +-63, the legs still held t2 at 0.14 V in a ratio fight, and with 6-fin keepers the
  stage latched at window top, 60 % input, code -63 (t2 stuck). Dropped.
- **Line-stage switches** (switches 3/4 of the foot, 1/2 of the head, as dl_stage): the step -1 -> 0 was
  1.04 % at tt (N and P unit legs no longer matched against a partly switch-limited edge), and the stage did
  not finish its swing at codes +-62, 63. Dropped: the switches stay wider than head and foot.

## Operating point at ss and ff
With the new stage, ngspice's direct operating point failed at ss and ff. Gmin stepping then passed through
singular matrices at ss (`gastrel/ngspice.py` rightly voids such a run), and with gmin stepping off, source
stepping did not converge at ff (the bias's reference node). **Fix:** the bench sets `.nodeset` on the bias's
reference nodes (0.28, 0.44 and 0.077 V) and turns gmin stepping off, so that source stepping starts near
the running point. On the line's second-cut bias, source stepping at ff then passed through a singular matrix
at a trim-word complement (`tub4`); the bench also sets each complement's nodeset from the run's first code.
The operating point then converges without a singular matrix at every corner for first codes -63, 0 and +63.

## Range and step at a fixed vctrl are not shares of T
With the first cut's line and bias, at vctrl = vdd/2 (3.2 GHz, band 0, 40 % input) the same circuit gave a range of about 15 % at tt, 21-25 % at
ss and 11.5 % at ff, with the largest step 0.35, 0.57 and 0.22 % (short runs of the ends, the carries and the
codes next to 0). The trim follows the line's current, and the line at mid-window is about 0.9 T at tt (band
0, 280 ps at 0.45 V), about T at ss and shorter at ff: only at the line's lock point is the trim a fixed share
of T. A version of the bench that first found the lock point (the lowest band whose loaded S1-S4 delay
reaches T with vctrl at the upper search threshold, then vctrl along a slow ramp in that band) gave band 1 at
0.384 V (3.2 GHz) and band 4 at 0.403 V (1.6 GHz) at tt, and at ss band 3 at 0.376 V (1.6 GHz); at 3.2 GHz
at ss band 0 stays short of T (306 ps at 0.428 V) and band 1 passes no edge through the line at all. At that
ss lock point codes 52 to 63 kept t2 from falling below 20 % of vdd (least swing 73 %). The search took 235 s
of the bench at this machine's load and the bench passed its time-out, so the bench sweeps at mid-window,
as the row's run is stated, and the lock-point figures stay a known limit of it.

## The line's second cut moved the bias
The line's second cut (low-density feet at about 3 uA a fin, a 3-fin vbp diode, band capacitors of 0.8,
1.6 and 3.2 fF) arrived while this cut was being sized. On the new bias the trim stage's feet, still hung on vbn,
would carry about an eighth of the current they were sized for (from the bias's currents; not simulated). **Fix:** the trim stage takes its
current from two local rails (vbnl, vbpl), each a mirror of the line's current scaled up (a vbnl fin carries
3 vbn fins), so that 130 fins of feet and heads do not load and kick the line's bias; the band capacitors
follow the line's, and the fixed load on t1 and t2 drops to 1.5 fF so that band 0 to band 7 still doubles
the edge. The rail's size was set from short runs (tt, 3.2 GHz, vctrl = vdd/2, 40 % input, codes at the
ends, the carries and next to 0):

| vbn fins of current into the vbnl diode | range +63 / -63 | largest step run | ss, window top |
|---|---|---|---|
| 9.3 | +9.5 / -10.4 % | 0.22 % | not run |
| 6 | +10.2 / -12.5 % | 0.30 % (-1 -> 0) | least swing 90 % |
| 4 | +11.9 / -16.2 % | 0.55 % (-1 -> 0) | least swing 86 % |

The 6-fin rail is committed: it keeps the clock with the widest margin at ss, and its range at tt is short of
the row's 13 % (see the bench's figures below).

## The bench
The first cut ran one transient a code from a `.control` loop and kept a failed `.meas`'s old value, so
ss printed stale duties. A sweep of 127 codes that way took 491 s at 1 ps for 3.2 GHz alone. `benches/rx.py`
now steps the code inside one transient (one period a code, applied a tenth of a period before the input
falls, when both trim nodes are still; holding 2 and 6 periods gave the same duties to 0.01 %), measures with
`gastrel/trim.py`, counts a window without a ckr pulse as a dead case and exits 1 when a sweep duty is
missing.

## Figures of this cut
Bench `rx`, schematic, vctrl = vdd/2 for the sweeps (3.2 GHz in band 0, 1.6 GHz in band 7, 40 % input):

| figure | tt | ss | ff |
|---|---|---|---|
| range +63 / -63, 3.2 GHz | +10.2 / -12.4 % of T | +12.9 / -16.5 % | +8.5 / -9.6 % |
| range +63 / -63, 1.6 GHz | +10.3 / -11.3 % | +14.4 / -15.9 % | +7.7 / -8.1 % |
| largest step, 3.2 / 1.6 GHz | 0.29 / 0.21 % | 0.39 / 0.30 % | 0.22 / 0.16 % |
| monotonic, both | yes | yes | yes |
| dead code windows | 0 | 0 | 0 |
| least swing of t1, t2 | 90.8 % of vdd | 86.8 % | 92.5 % |
| band-change case: extra ckf edges, ckr runts | 0, 0 | 0, 0 | 0, 0 |
| code nearest 50 %, 40 % input, 3.2 / 1.6 GHz | -39 / -46 | -29 / -32 | -52 / -63 |
| code nearest 50 %, 60 % input, 3.2 GHz | 63 (47.9 %) | 60 | 63 (46.6 %) |
| wall time, one process | 1317 s | 1265 s | stopped after 935 s |
| wall time, two processes | 382 s | not run | 576 s |

At ff the bench stopped at the window run of 1.6 GHz, band 7, vctrl = 2/7 vdd, 40 % input: the operating
point failed (source stepping, at the bias's reference node); its sweeps had run. The range misses 13 % at tt
and ff, and no code brings a 60 % input to 50 % at tt: code 0 sits 1.6 % below the input's
own duty at 40 % input and 4.6 % below it at 60 %. The bench takes about 21 minutes a corner at this machine's
load (two periods a code over 127 codes at each frequency), against 12 minutes planned. Two-picosecond steps
were checked against 1 ps at tt and ss (seven codes, 3.2 GHz, vctrl = vdd/2): the duties agree within 0.04 and
0.03 % of T, and at ff within 0.07 %.

## Operating point at ff, and the bench's run time
Seen: at ff the window run of 1.6 GHz, band 7, vctrl = 2/7 vdd, 40 % input stopped before its transient:
source stepping for the transient's operating point failed, and ngspice's fallback, a transient
operating point of 100 ns steps over 10 us, stopped on a too small step, with every node of the bias
undefined. A plain `.op` of the same deck converges by source stepping at every case and corner, to one
point of the bias (n1 = 0.292 V, n2 = 0.448 V, start-up node 0.016 V at ff; 0.287 / 0.438 V at tt,
0.282 / 0.437 V at ss), so the bias has its running point there; only the transient's source stepping is
erratic at ff (cases that converged with one nodeset failed with another, in both bands).
Fix (bench only): the control block sets that fallback to 10 ps steps over 5 ns (`optran 1 0 1 10p 5n 0`),
from the same nodeset of the bias's reference. With it the operating point is found in all ten window and
sweep cases at ff and ss that were tried.

The bench now runs as two parallel ngspice processes of about equal simulated time: one runs the 3.2 GHz
sweep at 40 % input, the band-change case and the 1.6 GHz sweep's codes 0..63; the other the 1.6 GHz
sweep's codes -63..-1, the 60 % input sweep and the eight window runs. Each code is still held two
periods and measured in its own window, at 2 ps. The figures at tt came out as in the one-process run, and
the ff sweeps' figures as in the ff run that stopped; the ff column above (dead windows, swing, band-change
case) is from the two-process run.
