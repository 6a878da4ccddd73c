# gastrel — fitted behavioural model

The model runs gastrel's loop in ngspice with the analog blocks replaced by behavioural sources whose
parameters come from short transistor decks at the same corner, and with the control logic itself
(`rtl/ctrl_cosim.sv`) running through `d_cosim` and Verilator. You use it for what a transistor run
can't hold in CI time: cold start, band search, lock qualification, the DCC search, drift, and a
standby with the relock after it.
Every figure it gives is a model figure and is printed as such by bench `model`.

## Block decks and fits

`fit(workdir, corner, vdd)` in `gastrel/model.py` runs four decks through the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and fits them. They run as up to seven ngspice processes at once
(`GASTREL_JOBS` sets fewer): the line's deck as two, bands 0–3 and bands 4–7, the detector's as two, one for
each chop value, the pump's as one, and the receiver's as two, one for each input frequency. The receiver's
decks start when the line's have ended, since each runs at the band and vctrl where the fitted line locks at
its frequency. The line's points take their run length and period from the points before them, and the
second half starts from a probe run of band 4, so a point of bands 4–7 whose delay exceeds 1.15 periods runs
at a slightly different period: band 4 at vc_hi read 731.83 ps against 732.87 ps from one deck, and bands 5–7
within 0.05 ps (tt, schematic). Those bands serve the 1.6 GHz cases.

The receiver's and the detector's sweeps run inside one transient each: the receiver's codes and input
duties step on PWL sources, and the detector's bisection sets each trial's duty while the run is paused at
its decision. The line keeps a run a point, because a step between its points must wait as long as a run
from the operating point takes. The receiver's, the detector's and the pump's decks solve with KLU and run
again on the default Sparse solver where KLU finds no operating point. The line runs on Sparse: KLU found no
operating point for some of its points at 5/7 of vdd at ss and ff, and gained 3 % at tt. The fit's log names
each deck's solver. The note "Fit decks in one transient" compares the fit with decks of one run a point at
three corners.

| deck | what it runs | fit |
|---|---|---|
| line | `dline` with its real bias and every tap loaded as in the loop (d4 into a whole regenerator and its flip-flop load), 8 bands at vctrl = 2/7, 1/2 and 5/7 of vdd, clocked at the period of the input that locks in the band (312.5 ps where the delay at 2/7 of vdd is under 375 ps, else 625 ps), a run a point from its operating point, read on the third pulse, 2 ps step | S1–S4 delay D(band, vctrl) as a quadratic per band; pulse-width change a stage ε(band, vctrl) and the regenerator's ρ(band, vctrl) as straight lines |
| pump | `pfd` + `cp` into 500 fF·cscale: static up, dn and preset currents and the idle leakage over vctrl (DC), charge per cycle at fb offsets of −10 and +10 ps (3.2 GHz) | tables over vctrl; I_CP = −dQ/dt_off and the zero-charge offset t₀ from a straight line; the reset pulse |
| rx | `rx` on the line's bias driving S0, at 3.2 and 1.6 GHz, one deck each, at the band and vctrl where the fitted line delays one period (the shortest band that locks between the search thresholds, as the band search keeps it); in one transient, 40, 50 and 60 % input, 9 trim codes at each, each code held two periods and read on the ckr and d0 pulses that start in its second; step cap 2.5 ps at 3.2 GHz and 3 ps at 1.6 GHz | d0's high-time change Δt(code, input duty) at each frequency (the receiver and S0) |
| dd | `dd` on four-phase clocks through regenerators into their flip-flop loads, bisection of the input duty in one transient, chop 0 and 1, each trial decided on a clk edge 2.5 ns after its duty was set and after a decision of 1 | the duty at which `dd_out` turns, per chop |

The detector's decision leans to the one before it: at tt, a source duty of 48.75 % turned `dd_out` high
after a decision of 1 and low after a decision of 0. Its deck therefore reads every trial after a decision of 1, as
the second decision of a run of its own does, and where a trial read 0 the next clk edge decides at 52 %
first. The threshold the fit gives is the one after a decision of 1.

The fits are printed as `fit_...` lines: delay at the window ends, K_DL and the loop gain g per band,
pump currents, offset, leakage, the regenerator's pulse-width change, the receiver's band and vctrl at
each frequency with d0's duty at code 0 and its range each way and ckr's duty at code 0, at each input duty,
and the detector's thresholds.

## The receiver's fit

The receiver's trim moves ckr's high time by an amount that depends on the code, on the band and bias of
the trim stage and on the input's own duty: at 3.2 GHz, band 0, 4.5/7 of vdd and tt, code 0 leaves ckr 2 %
of T longer than the inverted input at 40 % input and 3 % shorter at 60 %. The fit is therefore made at the input's duty and at
the band and bias where the loop runs. Each frequency has its own deck. Its band and vctrl come from the
line's fit: the band search keeps the shortest band whose lock point lies between the search thresholds
(else the first that locks inside the window's ends), and the deck runs there, at the vctrl where that band
delays one period. Inside one transient the input runs at 40 % with the codes going up, at 50 % with
them going down and at 60 % going up again, so a duty change keeps the code. A code steps a tenth of a
period before the input falls and holds two periods, and its duty is read on the second pulse at ckr and at
d0: a code read on its first pulse was up to 1.3 % of T off at 3.2 GHz and 0.9 % at 1.6 GHz (tt, schematic),
two pulses within 0.06 % of eight.

The fit is read at d0, the output of the first line stage S0, which the receiver's ckr drives: S0 shifts
the duty by more than a line stage does, since its input comes from the trim stage and not from another line
stage. At tt, 1.6 GHz, band 4, 0.4373 V, 60 % input and code 46, ckr ran at 49.50 % and d0 at 48.70 %, where
the line's fit gives −0.12 % a stage (schematic, the fit's deck). The model therefore carries the fit's
change on S0 and gives S0 no stage shift of its own. The deck loads d0 with 1 fF, where the top loads it
with S1, the phase detector and the samplers; there d0 ran 0.3 % of T shorter than in the deck (tt, 1.6 GHz,
code 48, vctrl held, schematic).

The model uses the fit at the input's own duty and at the nearer frequency (by ratio):

- in duty, straight between the deck's three duties, held at 40 or 60 % outside them;
- in frequency, the nearer fit and not a blend of the two. The two fits are made at different bands, and
  the part of the trim that follows the band is carried by the line's delay, below; a blend would count the
  band's share twice. The benches run the model at the two fitted frequencies only;
- at another band or vctrl the change is scaled by the line's delay there against the delay at the fit's
  band and vctrl, since the trim stage is biased and loaded like a line stage. Across bands this holds to a
  few per cent of the trim: at ff, 1.6 GHz, 2.5/7 of vdd and 60 % input, code 63 lengthened ckr by 10.1 % of
  T in band 6 and 8.8 % in band 4, a ratio of 1.15 where the line's delay grows by 1.18. Across frequency
  and input duty it does not: at tt, band 4, 0.4373 V, 60 % input and code 46 the fit made at 3.2 GHz,
  band 0 and 40 % input put ckr at 50.96 % where the receiver ran 49.51 %. The deck therefore runs at
  the band that the loop keeps.

Step caps: 2 ps read within 0.05 % of T of 1 ps at 1.6 and 3.2 GHz; 2.5 ps at 3.2 GHz within 0.048 % of
2 ps and 3 ps at 1.6 GHz within 0.038 % (tt, schematic). At ff the 1.6 GHz deck stopped on a too small time
step at 3 ps, so a deck that stops so runs again at 2 ps. The two decks cost less than the single-duty decks at
3.2 GHz before them: 54.9 against 60.9 CPU seconds, the four decks run side by side at tt with nothing
else on the machine (105.3 against 107.3 beside a `model` run; the note "Loop at 1.6 GHz: the outputs'
duty from the model's code"). They start when the line's decks end, which adds their
wall time to the fit's where it runs seven decks at once.

The line's delay depends on its clock's period, not only on vctrl and the band: at band 0, ss and
vctrl = 0.19 V it is 294.3 ps at 312.5 ps, 296.3 ps at 625 ps and 293.1 ps at 296 ps. The loop runs the
line at its input's period, so each band is fitted at the period that locks in it. Against the
transistor top with vctrl held (band 0, code −38, ss, 3.2 GHz), the fit is 0.5–0.6 ps long at 0.2545,
0.2664 and 0.3313 V.

## The behavioural loop

The loop reads like its equations:

- each line stage S0…S4 is a delay cell with rise delay D/4 and fall delay D/4 + ε (S0: D/4 + Δt,
  below), both evaluated at `vctrl` (plus the drift term) and the band from the logic;
- the host clock is a list of digital events (`d_source`, written into the run's folder), and the gate
  passes it to `ckr` with 20 ps edges while the retimed `rx_on` is high, so that no analog node moves
  while the gate is shut. The divider counts the same events;
- the receiver inverts the input; d0's high time is the inverted input's plus
  Δt(code, duty)·D(band, vctrl)/D(band_fit, vctrl_fit), from the fit at the input's duty and nearer
  frequency, scaled from the fit's band and vctrl since the trim stage is biased and loaded like a line
  stage; the change is carried on S0's fall, so code changes move falling edges only, and S1…S4 each add
  ε. The duty detector's input and `Fits.output_duty` both see this change;
- the phase detector is a reset PFD (XSPICE flip-flops) with the first ref edge after `arm` masked;
- the pump sources k·(I_up(vctrl)·up − I_dn(vctrl)·dn) − I_pre(vctrl)·vc_preset + I_leak(vctrl), with k
  scaling the static currents to the measured charge per cycle, plus a steady I_CP·t₀/T while armed
  that puts the lock point at the measured offset. I_leak is the idle pump's leakage from a DC deck
  without shunts (below);
- the loop capacitor is `model/loop_filter.va`, compiled by OpenVAF into the run's own folder and
  loaded with `pre_osdi`;
- window samplers (d4 against d0 ± 15 ps), harmonic samplers (d1, d3 at d0), the window monitor
  (2/7, 2.5/7, 4.5/7 and 5/7 of vdd, sampled by lclk) and the duty detector (the mean of the outputs,
  d1…d4 each widened by ρ, gated by cg through two 1 ns poles, compared with the fitted threshold of
  the chop state) are behavioural.

The delay cell is a pair of timers: one charges while the input is high and reaches 1 V at the rise
delay, the other while it is low and reaches 1 V at the fall delay. A delay must stay shorter than the
input's pulse, which holds for a quarter of the line. A timer is cleared only while its input sits
within 10 % of vdd of the opposite rail; cleared through the input's edge, it lost part of its start
and each cell ran 0.7 ps long at 78 ps (8 ps at 250 ps). Four cells now run within 0.3 ps of 4 × 78 ps
and 0.9 ps of 4 × 250 ps.

The phase detector's flip-flops see the taps through `adc_bridge`s, which report a crossing at the
next time point, so the pump's charge is rounded to the time step. The cold start therefore runs
with a 5 ps step (cycle-to-cycle error within about ±5 ps at lock), and the static phase error comes
from a short run of the found state with a 1 ps step.

The step cap is set by two instances of a Verilog-A module (`model/step_cap.va`, `$bound_step`), compiled into the
run's folder beside the loop filter. The first caps the step at 5 ps while `rx_on`, the gate's retimed
`rx_on`, `arm` or `cg` is high or `stby` is low. The second caps it at 1 ps while its enable source is
high, which the static phase error's runs hold from the start and the relock places on its judged
cycles. Where neither binds, the transient's own cap is 2.5 ns, about one `lclk` at 3.2 GHz, so the window
monitor still sees `vctrl`. A cap on the `tran` line can't change during the run, which is why the caps
are instances. The note "Step control of the model's standby" gives the trials behind this and the cold
start's figures before and after it.

## Standby and relock

Bench `model` puts each case into standby once its cold start is done. At 1.6 GHz `stby` rises 100 `lclk`
after `cal_done`, and at 3.2 GHz 100 `lclk` after the drift case has ended. It stays high for 10 µs and then
falls. The logic drains with `cg` = 0 and `arm` low and holds the band, the trim code and `vctrl`, and on the
wake it arms from them with `cg` = 1 (the logic guide, Standby and wake). The pin is a pulse source that the
run's control script places while the run is paused at `cal_done`.

In standby nothing drives `vctrl` but the idle pump's leakage and the loop filter's 100 GΩ hold resistor.
The leakage comes from a DC deck of the idle pump with no shunts (`fit_leak`). The pump deck's 10 GΩ shunts
at −40 °C would read 339 pA at ff and mid-window where the pump leaks 21 pA (the note "Leakage on vctrl in
the model's standby"). A leakage sweep that does not converge fails the fit.

The relock is judged on the phase error of each d4 rise against the nearest d0 rise, over the 128
reference cycles that follow 100 ns after `stby` falls. The step is capped at 1 ps from 50 ns before those
cycles to their end, as in the static phase error's runs, because at 5 ps the pump's charge rounding alone
moves the lock point by up to 4 ps (tt, 1.6 GHz, the cold start's mean error was 4.27 ps where the 1 ps run
of its state gives 0.63 ps, model). The run goes on for 100 `lclk` after the wake, so the lock detector's
flag is read after the relock.

The host clock is digital and the step is free while the line is drained, so the standby's 10 µs take
about 10,000 time points, where the 5 ps cap would take 2 million. The bench prints, for each case:

| figure | meaning |
|---|---|
| `c16_stby_vctrl_entry_v`, `c16_stby_vctrl_wake_v`, `c16_stby_drift_mv` | `vctrl` as `stby` rises and as it falls, and the change between them |
| `c16_stby_leak_pa` | the idle pump's leakage without shunts at the entry `vctrl`, which the standby uses |
| `c16_stby_points` | time points while `stby` is high |
| `c16_wake_to_arm_cycles`, `c16_wake_to_lock_ns` | from the fall of `stby` to `arm` (reference cycles) and to the lock flag |
| `c16_relock_err_ps`, `c16_relock_mean_ps` | worst and mean phase error of the 128 judged cycles |
| `c16_relock_locked`, `c16_relock_loss` | the lock and loss flags at the run's end |
| `relock_err_ps` | the worse of `c16_relock_err_ps` and `c32_relock_err_ps`, judged against 5 ps |

The figures below come from bench `model` of commit 8647736, `signoff sim` with `GASTREL_JOBS=3` (model),
beside other benches on the machine:

| figure | tt | ss | ff |
|---|---|---|---|
| worst phase error after the wake, either frequency (≤ 5 ps) | 0.984 ps | 1.714 ps | 1.261 ps |
| 1.6 GHz: `vctrl` at standby entry | 0.4349 V | 0.3600 V | 0.4563 V |
| 1.6 GHz: `vctrl` change over the standby | −3.122 mV | −7.292 mV | −0.661 mV |
| 1.6 GHz: leakage used at entry | −172.25 pA | −456.89 pA | −33.64 pA |
| 1.6 GHz: time points in standby | 12452 | 12459 | 12450 |
| 1.6 GHz: wake to `arm` | 46.8 cycles | 46.8 cycles | 46.8 cycles |
| 1.6 GHz: wake to the lock flag | 359.2 ns | 359.2 ns | 359.2 ns |
| 1.6 GHz: worst phase error, 128 cycles | 0.780 ps | 0.779 ps | 1.261 ps |
| 1.6 GHz: mean phase error, 128 cycles | 0.631 ps | 0.688 ps | −1.077 ps |
| 1.6 GHz: locked at the run's end | 1 | 1 | 1 |
| 1.6 GHz: the case's run (cold start, standby, relock), wall | 155.9 s | 160.0 s | 199.6 s |
| 3.2 GHz: `vctrl` at standby entry | 0.4025 V | 0.2238 V | 0.4698 V |
| 3.2 GHz: `vctrl` change over the standby | −3.025 mV | 11.849 mV | −0.859 mV |
| 3.2 GHz: leakage used at entry | −165.49 pA | 724.86 pA | −37.67 pA |
| 3.2 GHz: time points in standby | 8469 | 8496 | 8484 |
| 3.2 GHz: wake to `arm` | 45.5 cycles | 45.5 cycles | 45.5 cycles |
| 3.2 GHz: wake to the lock flag | 219.2 ns | 179.2 ns | 219.2 ns |
| 3.2 GHz: worst phase error, 128 cycles | 0.984 ps | 1.714 ps | 0.817 ps |
| 3.2 GHz: mean phase error, 128 cycles | 0.923 ps | 1.683 ps | −0.739 ps |
| 3.2 GHz: locked at the run's end | 1 | 1 | 1 |
| 3.2 GHz: the case's run (cold start, standby, relock), wall | 88.0 s | 88.1 s | 92.9 s |
| bench, wall | 283.2 s | 291.3 s | 347.8 s |
| bench, CPU | 575.3 s | 587.1 s | 639.8 s |

At every corner the relock has settled before its judged cycles. Its mean error lies within 0.2 ps of the
case's static phase error (`c16_spe_ps`, `c32_spe_ps`), and its worst lies within 0.2 ps of its mean. The
standby's change of `vctrl` is the leakage over the loop capacitor's 500 fF (−165 pA for 10 µs is
−3.3 mV). At ss and 3.2 GHz the drift case leaves `vctrl` at 0.224 V, where the idle pump leaks 725 pA into
it, so `vctrl` rises 11.8 mV. `arm` rises 45.5 reference cycles (5.7 `lclk`) after `stby` falls at 3.2 GHz
and 46.8 (5.9 `lclk`) at 1.6 GHz. In the
tt run the 10 µs of standby cost 8,469 and 12,452 time points, and the bench took 575 CPU seconds, where the
whole sign-off run of fceefa2 took 553 without the standby.

## Using it from a bench

```python
from gastrel import model as gm
fits = gm.fit(workdir, corner, vdd)
cal = gm.calibrate(fits, 3.2e9, 0.40, workdir / "cal")         # band, code, vctrl, flags, duty_pred
err = gm.response(fits, cal.band, cal.code, cal.vctrl + 0.05, 3.2e9, 0.40, workdir / "resp")
```

`calibrate` releases `rst_n` after four input cycles and runs until 100 lclk after `cal_done`
(1000 lclk at most). With `standby=True` that is where `stby` rises, and the run goes on through the
standby and the relock; `cal.relock` then holds their figures, and the cold start's are read where
`stby` rises. It reads the band and the trim code at `cal_done`, the searches' result: after it the
logic's duty tracking may apply short trial codes between the applied code. vctrl and the outputs' duty are
read at the end of the run; with `drift=True` the line then drifts by the drift margin's worth of vctrl
(vdd/14) over 300 ns, towards the nearer end of the window, and `drift_held` says whether lock held.
`response` holds the controls static (arm = rx_on = cg = 1) and returns the phase error of each
reference cycle, d4 rise minus the nearest d0 rise, from `vctrl0` or after an input phase step.
