# Bench times over the plan's 12 minutes a corner

**Seen.** In the whole sign-off run of commit 3d6993c (`bash .ci/run` on a fresh clone, every bench at tt,
ss and ff on 8 shared cores), `loop` took 2001, 2064 and 2167 s, `model` 1600, 1367 and 1017 s, `rxdd` 1218,
1190 and 1385 s and `noise` 750 s at ss, `agree` 1582–1667 s and `rx` 790–833 s (two processes), against 12 minutes a
corner. The spec group of the sign-off took 3669 s and its faults check 1540 s (it reruns `agree` at every corner on
a patched copy), 5210 s in all against 30 minutes.

**Cause.** The run is bound by the machine's total CPU, not by one bench: the benches' single-process wall
times add up to about seven core-hours. Of `loop`'s and `agree`'s time the model's fit to the block decks is
40 to 55 % (1000–1160 s a corner in that run, on a loaded machine), and each of `model`, `loop` and `agree`
runs it again, since benches share no results. The transistor runs themselves are near what their rows need:
the 3.2 GHz loop run is 30 settling cycles and the 32 judged ones, and it settles within 2 ps in 26 cycles
where the fitted loop predicts 23.

**Attempts.**

1. The whole-loop deck solves with KLU: the same time points and waveforms within 15 µV, the loop's
   transistor runs at tt in 319 and 471 s against 398 and 523 s (`loop`, tt, schematic). Not at ff, where
   the agreement's step deck found no operating point with KLU; ff also stays at a 1.5 ps step, since 2, 1.9
   and 1.8 ps stop on the host driver's inner node with KLU as without it (`loop-time-step` note).
2. `agree` as one transistor run (the decay, then the phase step; 29.6 ns for 16.5 and 23.0 ns): 1529 s at
   tt against about 1900, but at ss the decay had not reached lock before the step and the step part read
   the rest of the decay as error (11.3 % against 5.8 %). Dropped (`agree-one-run` note).
3. Cheaper decks where no row reads the part cut: the model's pump fit at two offsets and its detector deck
   at 4.7 ns; `dline` without the sweep points at the window ends (373 s against 491 s at tt, every row's
   figure the same but g_max by 0.1 %); `vmon` ramps of ±12 mV (85 s against 160 s); `enable` with `cg`
   changing 2 ns after `rx_on` falls and 11 enabled periods (202 s against 371 s). In the whole run `dline`
   fell from 673–726 s to 393–411 s and `enable` from 308–329 s to 173–222 s; `model`'s fit itself did not
   get shorter, since its line deck now runs each band at the period that locks in it.
4. The model's block decks at once, and the runs that need no other run beside them: the receiver's deck
   split into one deck a vctrl value and the detector's into one a chop value, so that the fit runs six
   ngspice processes (line, pump, two receiver, two detector), with the logic built for `d_cosim` beside
   them; `model`'s two cold starts at once, as `loop`'s and `agree`'s runs already were. The fits are the
   same to the last printed digit, and `model` at tt and `agree` at ss print every figure as in the whole
   sign-off run of 951a48d. `model` at tt took 560 s (fit 268 s, cold starts 263 and 142 s at once) and
   `agree` at ss 840 s (fit 315 s, calibration 94 s, transistor runs 301 and 416 s at once), single-corner
   runs on the shared machine (load 4 to 9). This cuts the wall time, not the CPU time. The whole sign-off run of 5651048
   with these changes (`bash .ci/run` on a fresh clone, with four single-corner checks beside its last 45
   minutes) took 7104 s: spec 5230 s, now with `quad` run to its end (1752–2131 s a corner) and the new rows
   of four short benches, and faults 1844 s (`agree` 898–911 s a corner there, against 1263–1360 s before).
   `strike` passed its 15-minute time-out at ff there (895 s), so that run ended SIGNOFF FAIL; its time-out
   is now 30 minutes. The spec group is CPU-bound, so the line's deck
   (225–315 s, the fit's longest) was then split in two as well, bands 0–3 and 4–7: the second half starts
   from a probe run, which moves band 4's delay at vc_hi by 1.0 ps at tt. `quad` reading one period instead
   of three was tried and dropped: its nominal's phase-error reading then found no d4 edge paired with d0. It shortens the
   faults check most, which reruns `agree` two corners at a time on an otherwise idle machine, and the end of
   the spec group. `quad` reads each seed from one transistor run and the nominal's slopes (the quadrature
   note), and the receiver's rows lead the project's own, so that `rx`, the longest of its benches, starts
   before the short ones.

5. The agreement inside `loop`, and cheaper decks where the step cap or a second start binds. The 3.2 GHz
   transistor run of `loop` now ends in the input phase step (13.75 ns more), and the model's responses follow
   it, so `agree`, its fit, its calibration and its two transistor runs are gone (note "Agreement inside the
   loop bench"). The receiver's and the detector's fit decks each run in one transient,
   on KLU with a Sparse fallback: the seven fit decks took 509 CPU-s against 604 at tt, paired (note "Fit decks
   in one transient"). `rxdd`'s search runs at a 4 ps step cap at tt and ss and 3 ps at ff: 631 against 1030
   CPU-s at tt (note "Step caps of the receiver benches"). `quad` reads both vctrl points of a seed in one transient at a 3 ps cap (2.5 ps
   at ff): 760-795 CPU-s at tt, single-corner runs (note "The mismatch bench in one transient a seed"). The circuit
   fault moved from the loop capacitor, which reran `agree` at every corner, to the pump's dn mirror on the
   model bench's pump-offset row. `rx` stays at 2 ps: at 3 ps its 3.2 GHz trim step moves by 0.064 % of T,
   too much against its 0.4 % row.

   The whole sign-off run of ae483a9 (`bash .ci/run` on a fresh clone, nothing else on the machine) took
   3307 s, spec 2673 s and faults 633 s, with 23,479 CPU-s in all. Its `loop` run at tt stopped: the 1.6 GHz
   transistor deck found no operating point with KLU, since the new receiver fit moved that calibration's vctrl
   a little. Every deck that tries KLU now runs again on Sparse when KLU finds no operating point, through one
   function (`ngspice.run_klu`), as the fit and `rxdd` already did.

   The whole sign-off run of af4a533, with that fallback, took 3358 s: spec 2590 s and faults 767 s, with
   23,046 CPU-s, and ended SIGNOFF OPEN. Its `loop` ran each 1.6 GHz deck at tt and both decks at ff on
   Sparse.

   The whole sign-off run of fceefa2, after the logic's repairs and the receiver fit at three duties and two
   frequencies, took 2423 s: spec 1646 s and faults 777 s (five faults now), with 14,797 CPU-s, and ended
   SIGNOFF OPEN. The fit's two new receiver decks cost 0.90 of the two they replace (paired at tt, alone on
   the machine). Benches that did not change took 15-50 % less CPU than in the run of af4a533 (`quad` at tt
   554 against 915 s, `strike` 244 against 409 s), so the machine, not the change, accounts for most of the
   fall.

   The whole sign-off run of ca9a7b6 added the flow bench, the model's 10 µs standby and the enable bench's
   standby entry and wake. It took 2618 s: spec 1803 s and faults 815 s (six faults), with 16,468 CPU-s, and
   ended SIGNOFF OPEN. That is 195 s and 1,671 CPU-s more than the run of fceefa2: `flow` 602 CPU-s and its
   fault 450, the model's standby about 60 CPU-s a corner (the host clock as digital events, the step cap
   lifted while the line is empty, about 12,500 time points for the 10 µs) and the enable bench's new
   stretch about 60 a corner.

**Left.** In the run of ca9a7b6 `loop` took 939-1217 s a corner (wall, the spec group's runs side by side on 8
cores), against the plan's 12 minutes a corner; `quad`, `rxdd`, `flow` and `noise` ran under 12 minutes
there. The whole run takes 44 minutes against its aim of 30. The budget of 5,400 s with the flow and
standby is met. Listed in `signoff/pending`
as `bench-times`.
