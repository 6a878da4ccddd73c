# model: behavioural loop, phase detector and time step

**Seen.** The first behavioural loop (`model/gastrel_model.py`, synthetic fits, 3.2 GHz, controls
held static) settled with d0→d4 errors that came in whole steps of the transient's time step: with a
10 ps step the error jumped by ±5 ps from cycle to cycle, with 1 ps it read −1.00, 0.00, −1.00 ps.

**Cause.** XSPICE's `adc_bridge` reports a crossing at the first time point after it, so the
phase detector's up and dn pulses, and with them the pump's charge, are rounded to the step. A
delay cell whose timers switch on a hard comparison of the input (`v(in) > vdd/2 ? ...`) rounds its
start in the same way.

**Fix.** The delay cells take the input's state as a smooth step (tanh over 2 % of vdd), so that a
timer starts at the crossing wherever the time points fall. The phase detector stays digital: an
analog latch version (set and reset by edge pulses of RC copies of d0 and d4) lost edges that came
within its reset pulse, slipped into pairing a ref edge with the fb edge of the cycle before, and ran
`vctrl` into the clamp; it was dropped. The cold start runs with a 5 ps step (errors within about
±5 ps at lock, inside the window samplers' ±15 ps), and the static phase error comes from a second,
short run of the found state with a 1 ps step (errors within ±0.5 ps).

# model: receiver deck passed no clock

**Seen.** The receiver's deck (trim code sweep at 3.2 GHz, band 0, vctrl = vdd/2, tt) found no
ckr edge at code 0: the trimmed node t2 swung only from 0 to 0.32 V.

**Cause.** The host clock's source was written with the input's high time where the kit INVx4
(which inverts) needs the low time, so ckin ran at 60 % instead of 40 %; with that duty the trim
stage's starved node did not recover between edges.

**Fix.** The source is low for the input's high time, as in the receiver's own bench, and rx_on
rises after the start as the logic drives it; ckr then runs at 62.4 % at code 0 (rx deck of the
model, tt, schematic).

# model: tap duty drifted with the time step

**Seen.** With the controls held (synthetic fits, 3.2 GHz, code 0) the taps' duty matched the fitted
stage shift to 0.01 % with a 1 ps step, but with the cold start's 5 ps step d4 read 2 % low.

**Cause.** The delay cell's smooth input step was 2 % of vdd wide, far narrower than the previous
cell's output edge, so the timers still switched within one time point and their start was rounded.

**Fix.** The input step is 15 % of vdd and the output edge 0.1 V of timer: with a 5 ps step every tap
is within 0.2 % of the fitted duty (same case), with 1 ps within 0.01 %.

# model: the duty detector turns below 50 % at its input

**Seen.** The detector deck of the model (`dd` on four-phase clocks through kit INVx4 into 46 fF,
bisection of the source duty, tt, schematic) turns at a source duty of 50.81 % with chop 0 and with
chop 1, which is 47.85 % of the duty measured on a0 itself. The first detector deck read the
decision at 7.8 ns and reported the span's end (49.06 %) as a threshold.

**Cause.** The decision read at 7.8 ns came before the two 1 ns poles had settled from the operating
point. The offset is the same with either chop, so it comes before the chopper (the local
complements on 46 fF edges), and chopping can't cancel it.

**Fix.** Decisions are read at 12 ns as in the detector's own bench, the threshold is expressed in
the duty of the detector's input, and a bisection that never turns fails the fit. The detector's
offset is not fixed here: with it the model's DCC search centres the outputs near 47.9 %
(bench `model`, tt).

# model: the block decks did not reach an operating point on the second cuts

**Seen.** On the second cuts every fit stopped before the loop ran (bench `loop`, schematic). At tt the
pump deck's first point (static pumps at vctrl = 0.05 V) failed gmin and source stepping (singular
matrix in the idle pump's clamp amplifier and in the up switch's drive); at ss it passed a singular
matrix in the replica's source without a completed gmin stepping. At ff the detector deck's measures
failed. The receiver deck, run at ss with the bench's own operating-point help, met a singular matrix
in the bias at codes 48 and 63 on its direct Newton attempt, before source stepping completed.

**Cause.** The pump's clamps now have full-swing inverters and bleeds: at the sweep's end, outside the
window, both clamps and their drives switch, and the deck started there, from no solution, with a
1 Tohm shunt that the pump's own bench doesn't use. The detector deck drove the resized detector with
kit INVx4 into 46 fF and decided on the start-up transient, where the detector's bench drives it
through the regenerators into their flip-flop loads with clk's first edge at 1.9 ns.

**Fix.** The pump deck uses the shunt of the pump's bench (none at tt and ss, 10 Gohm at −40 °C) and
sweeps the static pumps from mid-window up and from mid-window down, as that bench does; the two
sweeps are joined in rising vctrl. The detector deck drives the detector as its bench does (INVx4,
regenerator with cg high, flip-flop load), clk's first edge at 1.9 ns, the decision read at 6 ns.
The receiver and line decks take the operating-point help of the receiver's bench (source stepping from a
nodeset of the bias and of the trim word's complements at each code, no gmin stepping) and skips the
direct Newton attempt. Each deck then ran at tt, ss and ff (fit decks alone, schematic): pump 128 s,
97 s, 141 s; receiver 141 s (tt), 95 s (ss); detector 432 s (ff), with its threshold at a source
duty of 48.44 % with either chop, 49.43 % on a0 (ff). The line deck with that help ran at tt (249 s,
delays as before to 1 fs), ss (284 s) and ff (249 s), where it had met a singular matrix in the bias
at ss.
