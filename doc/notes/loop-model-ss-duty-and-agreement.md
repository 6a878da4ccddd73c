# Loop and agree at ss: the model's delay cell, line period, regenerator and trim

**Seen.** Whole sign-off run on the second cuts, ss, codes from the model's calibration (band 0, code −38,
vctrl 0.2545 V). `loop`: the transistor outputs ran 46.85–47.26 % while the model predicted 49.43–49.94 %
(duty error 3.15 % against 1.5 %). `agree`: the transistors' vctrl-offset decay (from 0.3313 V) started at
23.8 ps, the model's at 35.4 ps (decay error 49.0 %); the phase step agreed (8.3 %).

**Cause.** Four model errors and one bench effect, each measured on transistors or on the model alone:

1. The model's delay cell ran long. Its timers were cleared in proportion to the input's state, so the
   clearing went on through the input's edge and ate part of the timer's start: four cells of 78 ps gave
   314.9 ps (+2.9 ps), four of 250 ps +32 ps (cell chain alone, 1 ps step). In the loop (ss, band 0) the
   model's static error was 2.84 ps at 0.2545 V where its fitted line put −0.1 ps.
2. The line deck clocked each point at max(625 ps, 1.3 × delay). The line's delay depends on its
   clock's period: band 0, ss, 0.19 V: 294.3 ps at 312.5 ps, 296.3 ps at 625 ps, 293.1 ps at 296 ps.
   The transistor top with vctrl held (arm low, band 0, code −38, 3.2 GHz) ran 309.6, 313.8 and 342.7 ps
   at 0.2545, 0.2664 and 0.3313 V, where the old fit gave 312.4, 316.6 and 346.9 ps.
3. The model took the taps d1…d4 for the outputs. The regenerator narrows the pulse at ss by 3.9 ps in
   band 0 (−1.2 % at 3.2 GHz; the regenerator bench gives −1.22 %), and dd senses the outputs, so the
   model's DCC search centred the taps where the transistors centre the outputs.
4. The receiver's trim was fitted at vdd/2 and scaled with the line's delay. At ss the trim's reach
   shrinks by 8 % from vdd/2 to vc_lo (receiver bench) while the line's delay shrinks by 15 %, so the
   model under-rated the trim at the lock point (0.26 V) by about 1 %.
5. The transistors' first two pulses through the emptied line run short by 5.0 and 3.7 ps (the third
   by 0.5 ps) at every vctrl held (0.2545, 0.2664, 0.3313 V), and d0's period runs 310.5, 314.1,
   313.2 ps on the receiver's first pulses. The model has no such memory. `agree` left out one pulse.

**Fix.** Model: a timer is cleared only while its input is within 10 % of vdd of the opposite rail
(cell chain: +0.27 ps at 4 × 78 ps, +0.93 ps at 4 × 250 ps); the line deck clocks each band at the
period of the input that locks in it (312.5 ps where the delay at vc_lo is under 375 ps, else 625 ps),
reads the third pulse, and drives d4 into a whole regenerator and its load, whose pulse-width change ρ
is fitted per band and added to the outputs and to the detector's sum; the receiver deck runs at the
two search thresholds and the trim is straight in vctrl between them. Bench `agree` (smallest change):
the decay is compared from the third pulse (FIRST = 2).

Offline check of the new fits (ss; line and receiver decks of this change, pump and detector decks of
the whole run; model): the outputs at code −38 and 0.2664 V are predicted at 47.21–47.61 % against the
transistors' 46.85–47.26 %; the model's decay from 0.3313 V reads 31.0, 28.8, 25.8, 23.3 ps against the
transistors' 27.7, 23.8, 26.2, 25.1 ps of the whole run, which gives 21.2 % from the second pulse and
7.7 % from the third.

**Detector.** Read after clk's first edge (2.6 ns) the detector turned at a0 = 48.45 %; after the
second edge of a 0.6 ns clock at 49.23 %; after the second edge of the 2.5 ns clock (4.4 ns) at 49.49 %
(ss, schematic). The first decision is not the steady one, so the deck keeps the second edge of the
loop's lclk and only ends its runs sooner (4.7 ns for 6 ns). Its threshold is the same at either chop
(offset before the chopper), so chopping can't move it.

**Result (ss, this change).** `loop` (schematic, codes from the model's calibration: band 0, code −29,
vctrl 0.2642 V): locked, static error 1.41 ps, outputs 49.04, 49.33, 49.66 and 50.03 % against the
model's 49.27, 49.41, 49.56 and 49.70 %, duty error 0.96 %. `agree`: decay 4.7 %, phase step 5.8 %,
step_err_pct 5.8 %.

**Deck times (ss, one process each, a machine shared with other runs).** pump 57–59 s (two fb offsets
for three; 120–188 s in the whole run), receiver 196–209 s (two biases of 9 codes for one of 11;
156–209 s), detector 304–327 s (runs end at 4.7 ns for 6 ns; 392–610 s), line 316–328 s (270–404 s).
The four decks take about 15 minutes, so `model` stays over 12 minutes a corner; the receiver deck at a
2 ps step and a detector that checks chop 1 at chop 0's threshold instead of bisecting it again are the
next cuts, each to be checked against the present deck at every corner.
