# Receiver and duty-detector bench: what failed on the way

## The first-cut receiver passes no clock at 60 % input
**Seen.** Bench `rxdd`, tt, schematic, code 0, with vctrl at the line's lock point (band 1, 0.407 V at
3.2 GHz; band 4, 0.427 V at 1.6 GHz). The trim stage's first node t1 swung only between 0.39 and 0.70 V
at 3.2 GHz and between 0.31 and 0.70 V at 1.6 GHz, so t2 and ckr never switched and no output pulsed.

**Cause.** With a 60 % input, the input inverter's output x is high for only 40 % of the period, and t1's
fall is pulled by the 2-fin starved foot on the line's vbn. At the lock point the foot current is too small
for t1 to cross before x turns back. The `rx` bench holds vctrl at vdd/2 with a 40 % input, where x is high
for 60 % of the period, so it did not show this.

**Fix.** The receiver's second cut (trim stage that passes the clock at every code, 40–60 % input, over the
whole window). The bench checks that every output has pulsed twice before the first decision and stops with
an error if one has not, so a receiver that stops the clock fails the row instead of running a search on
nothing.

**Still open.** With the receiver's second cut and the line's second cut (its bias with a vdd-referenced
floor) together, the trim stage still passes no clock at code 0 at the line's lock point: at tt, 3.2 GHz,
band 0, vctrl 0.361 V, vbn is 0.31 V, t1 falls only 0.45 V in the 125 ps that x is high, and t2 peaks at
0.23 V. The receiver's own bench on the same merged state (tt, 40 % input, vctrl = vdd/2) found 103 of 127
codes dead at 3.2 GHz. The receiver was sized on the first-cut bias; it needs resizing on the second-cut
bias before this bench can run its search.

## The detector's two poles were one slow pole
**Seen.** The first-cut detector was described as two 1 ns poles (200 k ×4 into 20 fF, then 50 k into 20 fF).

**Cause.** The second RC loads the first. An R-C-R-C ladder of equal sections has time constants of 2.6 RC
and 0.38 RC, so the slow one was 2.6 ns, not 1 ns. Fourteen decisions at that settling would not fit a
transistor run.

**Fix.** 100 k ×4 into 5 fF, then 50 k into 3 fF: time constants 0.28 and 0.07 ns. A code step settles to
0.5 % of its duty change in the 1.6 ns between the line's latency and the next lclk edge at 3.2 GHz, so the
search decides on every lclk edge.

## ngspice pauses look like failures
**Seen.** A transient that pauses at a `stop when time = t` breakpoint prints "simulation interrupted",
which the runner's log check treats as fatal. `stop when time > t` stays true after the first pause and
stops the run again at every step.

**Fix.** Breakpoints are set with `=`, after the probe pause, from the measured first lclk edge. The runner
takes the number of pauses that the control script expects and accepts exactly that many (a missing or an
extra pause still fails the run).

## The line swallows pulses far above one period
**Seen.** At 3.2 GHz in band 3 with vctrl at the upper search threshold, d0 swings only partly and d1 never
switches: the line's delay there is far above T.

**Fix.** The band bisection reads a line that passes no pulse as longer than T, and the vctrl search bisects
until both ends of its bracket pass pulses before it uses the secant method.

## The line's lock point moves with the input duty
**Seen.** With the host clock at 60 % driving the line runs, at ss band 4 at the lower search threshold
passed d4 pulses that swung only 0.29 to 0.67 V, and the rising-edge delay of band 3 at the upper threshold
read 618 ps; at 50 % it read 652 ps.

**Cause.** The starved stages narrow a short low pulse stage by stage (the duty spreads along the line), so
at 60 % the line's delay differs from the one it has once the search has brought ckr to 50 %.

**Fix.** The line runs use a 50 % clock, and a d4 that does not swing rail to rail counts as no pulse. At ss
the first-cut line has a gap at 3.2 GHz (band 0 reaches 304 ps at the upper threshold, band 1 starts at
363 ps at the lower), so the bench takes band 0 inside the window ends with low_margin, as the band search
does when it meets vc_lo.

## The detector bench passed on a transient
**Seen.** After the filter was resized, bench `dd` (tt, schematic) read 51 % as below 50 % with either chop.
With the first-cut filter the same bench had passed: its 2.6 ns pole was still settling from the operating
point when the last decision was taken, so the decision followed the start-up transient, not the duty.

**Cause.** The bench drove the detector from kit INVx4 cells into 46 fF, whose edges are slow against a
312.5 ps period. The sum path averages those edges, the complement path squares them at its inverters'
threshold, and the two disagreed by about 3 % of T. The 1-fin complement inverters also dropped their
levels against the 100 k sum resistors.

**Fix.** The bench drives each input through a split-output regenerator into its 64-flip-flop load, as in
the top, and the complement inverters have 3 fins. The detector's threshold then lies near 49.8 % output
duty at tt; the regenerators add about 0.8 % to the source's duty, so the bench checks 48 % and 52 % at the
source (about 48.8 and 52.8 % at the outputs).

## Step and run time
A 2 ps step was checked against 1 ps on the outputs' duty at a fixed code (bench `rxdd`'s deck, tt,
schematic, run outside the bench because the first-cut receiver passes no clock at 60 % input: its trim
feet were widened from 2 to 5 fins for this check only). At 3.2 GHz (band 1, code 60) the four outputs
differed by at most 0.027 % of T, at 1.6 GHz (band 4, code 63) by at most 0.004 %. The same modified deck
ran the whole search at tt: 653 s at 3.2 GHz and 880 s at 1.6 GHz (19 ms a time point) for the two
transients in parallel, plus 30 to 50 s of line runs, on a machine loaded with about ten simulations on
eight cores. The 1.6 GHz transient sets the bench's time: its 14 decisions need 14 lclk periods of 5 ns.

## The trim range does not reach 50 % from a 60 % input
**Seen.** Bench `rxdd`, tt, schematic, with the receiver's and the line's second cuts: the search ran on
transistors and every decision read dd_out = 0 (duty below 50 %), so both searches ended at code +63. At
+63 the outputs ran at 45.1 to 46.4 % (1.6 GHz, band 4, vctrl 0.443 V) and 45.9 to 47.0 % (3.2 GHz, band 0,
vctrl 0.361 V); duty_err_pct = 4.89 %. At code 0 the outputs ran near 31 % at 3.2 GHz.

**Cause.** The receiver inverts, so a 60 % input gives ckr about 40 %, and the starved line stages widen a
deviation from 50 % stage by stage; the trim's +63 end does not make up both at the lock point.

**Open.** The receiver's range toward trim_up at the line's lock point (or a code-0 balance nearer 50 % for
a 60 % input), and the line's duty spread, are for those blocks. Wall time of that run: 936 s (line runs
62 and 77 s, search transients 570 s at 3.2 GHz and 858 s at 1.6 GHz, 19 to 21 ms a time point, machine
load about 9 on 8 cores), over the 12 minutes a corner.

## The receiver's third cut reaches 50 % from a 60 % input
**Seen.** With the receiver's trim range widened to 14 % of T or more at every corner (note "Receiver trim:
range short at ff, and wider at ss than at ff"), bench `rxdd` at tt (schematic) found code 57 at 3.2 GHz
(band 0, vctrl 0.361 V) and 56 at 1.6 GHz (band 4, vctrl 0.443 V), plain and chopped alike, and the outputs
ran at 49.48 to 49.69 % and 49.89 to 50.17 %: duty_err_pct = 0.517 %, against 4.89 % before. That run was on
the first sizing of the third cut (trim_up N diode of 5 slvt and 17 lvt fins, second foot 11 fins).

**Open.** The code found lies near the trim's top, because code 0 sits about 6 % of T below the input's
inverted duty at 60 % input. At ss the `rx` bench's code for 50 % at 60 % input is 62 (mid-window, 3.2 GHz),
so the search may saturate there.

**Run time.** The outputs' duty is now measured over eight periods after the code found settles, instead of
6 ns. At tt the search transients took 983 s (1.6 GHz) and 528 s (3.2 GHz) in parallel, 22 ms a time point
at a machine load of 6 to 8 on 8 cores, and the line runs 61 and 40 s: 1044 s of wall time, over the 12
minutes. The 1.6 GHz search sets it: fourteen decisions at one a 5 ns lclk period are 70 ns of the 2 ps
transient, and no rate above one decision an lclk period is possible with the detector on lclk.

## The committed sizing passes no clock at code 0 at 3.2 GHz
**Seen.** Bench `rxdd` at tt (schematic) on the committed third cut (second foot 14 fins, leg diodes of 4
slvt and 19/30 lvt fins, after the bias's change to 4 x a stage's current): at 3.2 GHz (band 0, vctrl
0.3601 V) rclk0 had not pulsed twice by 3 ns at code 0, so the bench stopped before the search (exit 1). At
1.6 GHz the search ran and found 62 (plain and chopped); its outputs' duty was not printed because the bench
stops on the other frequency's failure. Wall time 935 s.

**Cause (not confirmed by a run).** The wider second foot lowered code 0's duty: the `rx` bench at tt puts
ckr at 34.5 % for a 60 % input at 3.2 GHz (mid-window), and the line narrows a short pulse stage by stage, so
at code 0 the pulse does not reach d4. The bench starts every search at code 0.

**To try.** Raise code 0's duty by about 4 % (the square-up inverter's threshold on t2), which also centres
the 40 % and 60 % inputs in the trim, then run `rx` and `rxdd` at the three corners again.

## Code 0 raised: the search runs again
**Seen.** With the receiver's square-up inverter on t2 at 2 P and 3 N fins (code 0's ckr duty about 38 %
instead of 34.5 % for a 60 % input; note "Receiver trim: range short at ff, and wider at ss than at ff",
section "Code 0's duty raised by the square-up's threshold"), bench `rxdd` at tt (schematic) ran both
searches: code 48 at 3.2 GHz and 51 at 1.6 GHz, plain and chopped alike, duty_err_pct = 0.179 % (0.065 % at
3.2 GHz). Wall time 1122 s on a machine carrying about ten simulations on eight cores, over the 12 minutes.
