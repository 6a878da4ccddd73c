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
