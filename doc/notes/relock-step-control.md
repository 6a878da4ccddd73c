# Step control of the model's standby

**Seen.** The behavioural loop ran its cold start with the transient's step capped at 5 ps for the whole
run, because the phase detector's flip-flops see the taps at the next time point and the pump's charge is
rounded to the step. A 10 µs standby at that cap costs about 2.2 million time points, over 300 s a case. A
cap set on the `tran` line can't change during the run, and an `option` given while the run is paused
has no effect on it.

Two ways to let the step grow in standby failed on a small deck (a capacitor charged by 1 nA, 30 ns, no
cap on the `tran` line):

| tried | time points in the 10 ns where it is on |
|---|---|
| none | 16 |
| a gated `d_nand` ring of 6 ps period, digital only | 10 |
| the same ring through a `dac_bridge` (1 ps edges) into 1 kΩ | 6565 |
| a `step_cap` instance (Verilog-A `$bound_step(5p)`) enabled by a node | 1998 |

XSPICE events alone force no analog time point, since the analog step is cut only where an analog
node changes. Through a `dac_bridge`, each event forces the ramp's two breakpoints and the short steps
after them. `$bound_step` through OSDI binds exactly, 5 ps a point, and lets go when its enable falls.

The host clock was the second cost. An analog `pulse` source at 3.2 GHz with 20 ps edges (the input's
`adc_bridge` and the divider behind it) took 692,453 time points over 10 µs with no cap. The same
divider fed by a `d_source` of the same edges took 34.

**Fix.** The host clock is a `d_source` of its edges, written into the run's folder, and `ckr` is the
gate's digital AND of it and the retimed `rx_on`, through a `dac_bridge` with 20 ps edges. The step cap is a
Verilog-A `step_cap` instance, 5 ps while `rx_on`, its retimed gate, `arm` or `cg` is high or `stby` is low,
and a second one at 1 ps for the relock's judged cycles. The `tran` line's own cap is 2.5 ns. A whole
standby of 10 µs then costs 8,469 time points at 3.2 GHz and 12,452 at 1.6 GHz (tt, model).

The cold start moved with the new placement of its time points. The figures below are bench `model` at
tt, from the whole sign-off run of fceefa2 (old deck) and from commit 8647736 (new deck, with the standby
and the relock after the cold start). The two runs printed the same `fit_` lines.

| figure | 3.2 GHz, old | 3.2 GHz, new | 1.6 GHz, old | 1.6 GHz, new |
|---|---|---|---|---|
| band, code | 0, −49 | 0, −49 | 4, −49 | 4, −49 |
| `vctrl` | 0.3505 V | 0.3524 V | 0.4379 V | 0.4349 V |
| lock, `cal_done` | 325.4, 762.9 ns | 325.4, 762.9 ns | 965.8, 2490.8 ns | 965.7, 2490.7 ns |
| predicted duty error | 1.155 % | 1.226 % | 0.935 % | 0.851 % |
| duty error of the run's taps | 1.264 % | 1.490 % | 0.901 % | 0.827 % |
| static phase error (1 ps run) | 0.923 ps | 0.921 ps | 0.634 ps | 0.635 ps |
| mean phase error of the cold run, last 32 cycles | 1.60 ps | 3.09 ps | 4.27 ps | 0.29 ps |
| run (wall) | 117.6 s | 88.0 s | 210.3 s | 155.9 s |

The tolerance set for the cold start was the band and the code exactly, lock and `cal_done` within one
`lclk`, `vctrl` within 5 mV and the predicted duty within 0.1 % of T. All of them hold. The duty of the
run's taps moved by more, 0.23 % of T at 3.2 GHz (0.7 ps of d4's high time), and it is the 5 ps step's
error and not the model's: a 1 ps run of the same state holds d4 at 48.30 %, where the old cold run read
48.17 % and the new one 47.95 %, and the shift grows by about 0.05 % a stage from d1 to d4. The mean phase
error of the cold run is the 5 ps step's rounding of the pump's charge, and the lock point's `vctrl` follows
it (650 ps/V at band 0, so 1.5 ps is 2 mV). The static phase error, which comes from a 1 ps run, is the same.
No bench limit reads the taps' duty of the cold run. The new runs' wall times include the standby and
the relock, and both runs shared the machine with other benches.

At ss and ff the same change moved the DCC search's result at 3.2 GHz, whose decisions read the taps'
duty: ss from −62 to −60 and ff from −40 to −39 (the runs of fceefa2 and 8647736, model). The code at
1.6 GHz and the band at both frequencies stayed. At ff the static phase error at 3.2 GHz moved from −1.349
to −0.910 ps, and that follows the start of its 1 ps run and not the deck. The 1 ps run of the old deck and
of the new one from the same state agree within 0.01 ps, and both end flat at −1.32 ps from 0.4127 V
and at −0.86 ps from 0.4170 V, at code −39 and −40 alike. The model's phase detector therefore has a dead
band of at least 0.46 ps at a 1 ps step, and the static phase error keeps the place in it where its run
starts.

Bench `loop` starts its transistor runs from the model's cold start, so it was run again at tt with the model of commit
8647736 (`signoff sim`, `GASTREL_JOBS=3`). The model's codes stayed (−49 at 3.2 GHz, 48 at 1.6 GHz) and
every row it judges held:

| figure (tt) | fceefa2 | 8647736 |
|---|---|---|
| model's `vctrl` at 3.2 and 1.6 GHz | 0.3506, 0.4376 V | 0.3524, 0.4349 V |
| static phase error, 3.2 GHz (schematic) | 0.927 ps | 0.903 ps |
| worst output duty error, 3.2 GHz (schematic) | 0.193 % | 0.193 % |
| worst output duty error, 1.6 GHz (schematic) | 1.132 % | 1.132 % |
| power, 3.2 GHz (schematic) | 1.0661 mW | 1.0659 mW |
| model against transistors, decay and step | 5.1 %, 5.1 % | 5.1 %, 5.1 % |
| bench CPU | 1052.6 s | 1072.7 s |
