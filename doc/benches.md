# gastrel — benches

What each bench runs and prints; built ones name their file, planned ones carry the rules they must keep.
Every figure a bench prints comes from the run that printed it (schematic unless a bench says model).

## Built (first release)

| bench | file | what it runs | prints |
|---|---|---|---|
| `loop` | `benches/loop.py` (command) | the model's fit and cold-start calibration at the corner, then the whole transistor deck (`blocks/gastrel.sp`, four 46 fF loads) from the calibration's band, DCC code and vctrl, vctrl offset for at least 10 % of T of phase error, woken as the logic wakes it; 3.2 GHz with 40 % input and 1.6 GHz with 60 % input, two runs in parallel | `locked spe_ps duty_err_max_pct power_mw`, `locked_1g6` and the same figures with `_1g6`, initial error, each output's duty beside the model's, settled vctrl, wall time, ms per time point |
| `dline` | `benches/dline.sp` | line + real bias, every tap loaded alike, 8 bands at the search thresholds and vdd/2 ± 25 mV; per band a locked-like duty run pair (T = the band's delay at vdd/2, d0 brought to 50 %) | `f_low_ghz f_high_ghz overlap_min_pct` at the search thresholds, `tune_min_pct`, K_DL and g per band, `g_min g_max` (at vdd/2) and `g_search_min g_search_max` (steepest and flattest slope between the search thresholds), `duty_shift_stage_pct` (worst band) and per band, delays at the thresholds, the loop's band and vctrl at 3.2 and 1.6 GHz |
| `bias` | `benches/bias.sp` | bias block: start-up, ibias, vbn/vbp against vctrl | bias figures |
| `rx` | `benches/rx.py` (command; fixture `benches/rx.sp`; two ngspice processes at once) | receiver with real bias, its line stage and divider as loads, vctrl held by the bench; every code -63..63 stepped in one transient at mid-window (40 % input at 3.2 GHz in band 0 and 1.6 GHz in band 7, every third code at 60 % input at 3.2 GHz); codes -63, 0, +63 at both window ends with band 0 at 3.2 GHz and band 7 at 1.6 GHz, 40 and 60 % input; band change 0 -> 7 while t1 rises, gate closed | `rx_range_min_pct rx_step_worst_pct rx_monotonic rx_dead_cases`, per-frequency range, steps and centring codes, the per-code duty tables, `rx_swing_min_pct`, `rx_power_uw`, `rx_ckf_extra_edges`, `rx_gate_runt` |
| `pdcp` | `benches/pdcp.sp` | PFD + pump + 500 fF, phase offsets of both signs, arm; up held on (ref stopped) and dn held on (fb stopped) for 60 ns at 1.6 GHz; static pumps swept over the window | pump currents and mismatch, static clamps, reset pulse, zero-charge offset, mask, held clamps and their distance outside the window's ends (`pdcp_clamp_hi_out_v`, `pdcp_clamp_lo_out_v`), leakage on vctrl at mid-window (`pdcp_leak_na`) |
| `samp` | `benches/samp.sp` | window and harmonic samplers | Δ each side, flags |
| `vmon` | `benches/vmon.sp` | window monitor on four rising vctrl ramps (±12 mV in 60 ns) through 2, 2.5, 4.5 and 5 sevenths of vdd, vctrl on a 500 fF node, 400 MHz clock | trip points `vmon_lo_v vmon_slo_v vmon_shi_v vmon_hi_v`, their offsets, `vmon_ok` (every flag at both ends of each ramp) |
| `regen` | `benches/regen.sp` | regenerator driven by a real line stage, 46 fF load, 3.2 and 1.6 GHz; a strike on the `cg` net through its real local driver | delay, slew, duty distortion, power, first pulse after enable, cg strike dip and edge shift |
| `enable` | `benches/enable.py` (command) | receiver, line with real bias and four regenerators with their 46 fF loads at 3.2 GHz, vctrl held at the line's lock point; rx_on, cg and rx_on again as the logic drives a drain and arm, once enabling (cg rises) and once disabling (cg falls), cg changing 2 ns after rx_on falls (the line is empty by then; the logic waits 2 lclk) | `enable_runts disable_runts enable_pulses_cg0 enable_missing enable_min_pulse_pct`, wall time |
| `div` | `benches/div.sp` | TSPC divide-by-8 at 3.2, 1.6 and 4 GHz | ratio, lclk duty |
| `dd` | `benches/dd.sp` | duty detector on four-phase clocks through regenerators into their loads, 48 % and 52 % at the source | decision right with chop 0 and 1 |
| `rxdd` | `benches/rxdd.py` (command) | at 1.6 and 3.2 GHz with 60 % input, in parallel: short line runs find the band and vctrl for one period; then receiver, line, four regenerators with 46 fF loads, divider and duty detector in one transient, which pauses after each deciding lclk edge while the control script sets the next trial code (7-bit search with chop 0, then chop 1; code = their mean) | `duty_err_pct` (worst output, worst frequency), codes found (plain, chopped, mean) and each output's duty per frequency, band, vctrl, wall times |
| `agree` | `benches/agree.py` (command) | the model's fit and calibration at 3.2 GHz, 40 % input; the transistor loop from the calibration's codes twice in parallel (a vctrl offset decaying with a steady input, and an input phase step of 10 % of T from lock); the model's `response()` the same | `step_err_pct` (the worse of `decay_err_pct` and `phase_step_err_pct`), both responses per cycle, wall time |
| `noise` | `benches/noise.py` (command, ss only) | lock point at 1.6 GHz; receiver, line and rclk0's regenerator noiseless and kicked (ISF); `.noise` at frozen operating points, of the bias and of the pump; the budget (`model/noise_budget.py`), as the user guide Random jitter describes | `rj_ps` (estimate) and its shares `rj_line_ps rj_regen_ps rj_rx_ps rj_bias_cp_ps`, lock point, gains, linearity |
| `quad` | `benches/quad.py` (command; `gastrel/mismatch.py`; two ngspice processes at once) | receiver (code 0, 50 % input), line with real bias and every tap loaded as in the top, four regenerators with their 46 fF loads, vctrl held; at 3.2 and 1.6 GHz, the band and vctrl from short line runs; the nominal line and seeds 1..`nseeds` of threshold mismatch, each seed run at two vctrl values and read at d0 → d4 = T ± 2 ps | `spacing_err_max_pct` with its seed, frequency and offset, the seeds' mean and standard deviation, the nominal figure at each frequency, each line stage's and regenerator's share, wall time |

## Planned, with the rules they must keep

- `logic` (second release): the band search judges bands against thresholds tighter than `vc_lo`/`vc_hi` by
  the simulated temperature and supply drift, so the band it keeps has room before the clamp; a drift case
  after lock (temperature or supply moving the line by the plan's range) must hold lock. The logic keeps a
  calibration-complete flag: on wake it relocks from the held values only if it is set, and otherwise restarts
  band search and DCC with `cg` = 0; the bench raises `stby` during each search.
- `strike` (third release): every node of one regenerator, eight times a cycle, both polarities its diffusions
  allow, including the `cg` net of the regenerator struck through its real local driver (`cgbuf`), never an
  ideal source.
- `flow`: as the plan's table of benches.

## The whole-loop benches

Both `loop` and `agree` build their transistor deck with `gastrel/loopdeck.py`. The deck starts as the logic
wakes the part: the codes are held, `cg` is high while the line is empty, `arm` rises at 1.6 ns and `rx_on` at
1.8 ns. The logic waits 2 `lclk` before it arms; the bench waits only until the one pulse that the gate can pass
from the operating point has left the longest line, to save simulated time.

The phase error of a reference cycle is the time of a rising edge of d4 minus that of the nearest rising edge of
d0 (positive: the line is longer than one period). The loop is locked when each of the last 32 reference cycles
lies within ±15 ps (the window samplers' Δ) and the mean of the last 16 errors differs from the mean of the 16
before by at most 1 ps. The static phase error is the mean of the last 32 errors, and the duty and power are
measured over the same cycles. The start value of vctrl is taken from the model's fitted line delay, so that
the line is 13 % of T from one period, below the calibration's vctrl where the window allows it (the first
pulse through the emptied line runs about 2 % of T closer). The run length follows from the fitted loop: the
cycles that it takes to settle to 2 ps (with a margin of 30 %), then the 32 judged cycles. The time step is
2 ps at tt and ss and 1.5 ps at ff, each checked against 1 ps (at ff a 2, 1.9 or 1.8 ps step stops on an inner
node of the host driver). The deck solves with KLU, which gives the same time points and waveforms as the default
Sparse solver (within 15 µV at tt, ss and ff over the first nanoseconds) with less time spent factoring. The two
transistor runs go as two ngspice processes at once; set `GASTREL_JOBS=1` to run them one after the other beside
another bench.

`agree` compares the per-cycle phase errors of the transistors and the model over 40 reference cycles:

| part | stimulus | compared | share of |
|---|---|---|---|
| decay | vctrl offset for 11 % of T, steady input | each cycle's error from the third cycle that the PFD compares (the first two pulses through the emptied line run short, 5.0 and 3.7 ps at ss with vctrl held, and are left out) | the transistors' error at that cycle |
| phase step | input 10 % of T later, from lock | each cycle's error from the step on, less the settled error of the 4 cycles before it | the step |

The model's `response()` holds its controls static from the start (`arm`, `rx_on` and `cg` high); the transistors
are woken as in `loop`, and the step run settles 24 cycles from the calibration's vctrl before the step. One run
with the step after the decay's 40 cycles does not serve: at ss the decay is still 3 ps from lock then
(see the note "Agreement in one transistor run").

A phase step alone reaches d0 and d4 alike and leaves an error of the step's size for one cycle whatever the loop
gain, so a model with no pump or half the gain would agree with it; the decay part sees the gain.

## The mismatch bench

ASAP7 has no mismatch model, so `quad` gives each transistor of the receiver, the bias, the line, the four
regenerators and the tap loads its own threshold offset, BSIM-CMG's `delvtrand`, drawn from a normal
distribution of sigma `sigvt`/sqrt(nfin·m). The draw for seed n is numpy's `default_rng(n)`, one standard
normal a device in netlist order, so a seed gives the same offsets on every machine. Each block instance then
gets its own copy of its subcircuit with the offsets on its device lines (`gastrel/mismatch.py`). The host's
driver and the pump's input device stand in for blocks outside the part and stay nominal.

The loop sets the line's delay d0 → d4 to one period for each seed's own mismatch, so the bench does the
same. Each seed runs twice at each frequency: once at the nominal line's vctrl for T, and once at the
vctrl that the nominal slope says brings that seed's line to T. Every pair's spacing error is then read on
the straight line between the two runs at d0 → d4 = T + 2 ps and T − 2 ps, the static phase error that the
plan allows. The second run mostly lands within 2 ps of T, so the reading is an interpolation or a short
extrapolation. Where it lands more than 6 ps from T (the line bends over a wide vctrl step), a third run one
secant step on takes the place of the farther of the first two. Spacings are read at the outputs (rising edges at vdd/2), over three periods from the third
rising edge at d4 on. In a noiseless run the spacing has settled to 0.04 ps by then.

The step is 2 ps. At tt, seed 10 at 2 ps and 1 ps gave the same spacing errors within 0.01 ps at both
frequencies. The deck solves with KLU, which gave the same figures as the default Sparse solver to 0.001 ps
(tt, seed 10) in about half the time.

Run it with `make bench B=quad CORNER=tt`. `QUAD_SEEDS=1,2` limits a run to those seeds while you work.
`make quad-sens` moves each device of line stage S2 and of rclk90's regenerator by its own +1 sigma, one at
a time, at 3.2 GHz, and prints each device's share of the stage's and the regenerator's delay variance.

## Run times

Wall times of one bench at one corner, on the 8-core machine shared with other runs (at most two of these
benches' ngspice processes at a time), before and after the cuts of this release's last stretch. "Fit" is the
model's block decks (`model/gastrel_model.py`), which `model`, `loop` and `agree` each run at the corner.

| bench, corner | before (s) | after (s) | what the time goes to, after | cut |
|---|---|---|---|---|
| `loop`, tt | 1531 | 1589 | fit 881, logic build 22, calibrations 87 (3.2 GHz) and 211 (1.6 GHz), transistor runs 319 (22.4 ns) and 471 (33.7 ns), the two inputs in parallel | KLU: transistor runs 319 and 471 s against 398 and 523 s, the same figures; the fit ran slower beside other runs |
| `agree`, tt | not run (1841–1901 in the last whole run) | not run in the kept two-run form; the one-run form took 1529: fit 870, logic build 20, calibration 81, model responses 13, transistor run 543 (29.6 ns) | KLU only; the one-run form was dropped |
| `loop`, tt, after the second cuts of receiver and bias | — | 2028 | two inputs one after the other (`GASTREL_JOBS=1`): fit 803, logic build 18, calibrations 98 and 246, transistor runs 404 (23.4 ns) and 454 (33.7 ns) | KLU |
| `enable`, ss | — | 181 | as at tt | as at tt |
| `vmon`, ss | — | 86 | as at tt (worst offset 0.888 mV; 0.89 mV in the last whole run) | as at tt |
| `dline`, tt | 491 | 373 | 32 sweep runs and 9 duty runs | no points at the window ends (no row reads them) |
| `dline`, ss | 458 | 320 | as at tt; every row's figure the same as the deck before the cut on the same blocks (before the bias's final vbp diode) but g_max, 0.24247 against 0.24208 | as at tt |
| `dline`, ff | — | 291 | as at tt | as at tt |
| `pdcp`, tt | 286 | unchanged | two 60 ns clamp holds (the clamp rows read them), five charge runs, three sweeps | none |
| `vmon`, tt | 160 | 85 | one 265 ns transient | ramps of ±12 mV in 60 ns for ±20 mV in 100 ns, at the same 0.4 mV a ns |
| `enable`, tt | 371 | 202 | one 11.6 ns transient at 1 ps | cg changes 2 ns after rx_on falls (the logic waits 5 ns), 11 enabled periods for 16; KLU |

The transistor runs of `loop` need what they run: the lock row judges the last 32 reference cycles, and the
fitted loop sets the settling before them (30 cycles at 3.2 GHz, 15 at 1.6 GHz at tt); at tt the
transistors settled within 2 ps in 26 cycles where the fitted loop predicted 23 (schematic, before the second
cuts). Of `loop`'s and `agree`'s time,
the fit is about 40 to 55 %, the model's two cold starts about 15 %, and the transistor runs the rest.

In the whole sign-off run of commit 3d6993c (every bench at tt, ss and ff at once on 8 cores), the runs took
(s, tt / ss / ff): `loop` 2001 / 2064 / 2167, `agree` 1657 / 1582 / 1667, `model` 1600 / 1573 / 1637, `rxdd`
1218 / 1190 / 1385, `rx` 790 / 833 / 808 (two processes), `dline` 393 / 411 / 350, `pdcp` 434 / 397 / 411,
`enable` 189 / 173 / 222, `vmon` 114 / 91 / 90, `regen` 45 / 41 / 49, `noise` 750 at ss and `logic` 14. The
spec group took 3669 s and the faults check 1540 s (5210 s in all). The bench-times note says what was tried to bring them under 12 minutes a corner.
