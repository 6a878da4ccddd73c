# Agreement in one transistor run

**Tried.** To cut the `agree` bench's simulated time, the decay and the phase step ran as one transistor run:
the vctrl offset decaying over its 40 compared cycles, 4 cycles more, then the input phase step and its 40
cycles (29.6 ns at 3.2 GHz, for 16.5 and 23.0 ns in two runs).

**Seen.** At tt (before the model's second fits, schematic): decay 5.2 %, phase step 11.4 %, step_err_pct
11.4 %; the decay had settled to −0.74 ps before the step, and the transistor run took 543 s. At ss (after
the model's second fits, schematic): decay 7.1 %, phase step 11.3 %; the decay stood at 2.01 ps before the
step, about 3 ps from the lock it reached (−0.7 ps), and went on settling after the step, which the step
part read as a response error. The two-run form gave 4.7 % and 5.8 % at ss with the model's second fits (the
model's note on loop and agree at ss); the one run's decay part (7.1 %) differs from it only in the host clock,
written as a PWL for the step, and in the run, so that 2.4-point gap is not explained here.

**Cause.** At ss the loop gain in band 0 is low (the transistors' decay shrinks by 0.937 a cycle), so 44
cycles from an 11 % offset do not reach lock; another 35 cycles would, which costs as much as the second run.

**Fix.** `agree` keeps the two runs in parallel; its deck gains only the KLU solver of the whole-loop deck.

**Later.** The comparison now runs inside the `loop` bench, whose 3.2 GHz run takes the input phase step only
after the settling and the 32 judged cycles, so the decay has reached lock before the step.
