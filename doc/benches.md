# gastrel benches

Each bench below is run by the sign-off at its corners, and you can run one at one corner with
`make bench B=NAME CORNER=tt`. Every figure a bench prints comes from the run that printed it, from the
schematic unless the bench says model.

## The benches

| bench | file | what it runs | prints |
|---|---|---|---|
| `loop` | `benches/loop.py` (command) | the model's fit and cold-start calibration at the corner, then the whole transistor deck (`blocks/gastrel.sp`, four 46 fF loads) from the calibration's band, DCC code and vctrl, vctrl offset for at least 10 % of T of phase error, woken as the logic wakes it; 3.2 GHz with 40 % input and 1.6 GHz with 60 % input, two runs in parallel; the 3.2 GHz run ends in an input phase step of 10 % of T, and the model's `response()` runs the same decay and step | `locked spe_ps duty_err_max_pct power_mw`, `locked_1g6` and the same figures with `_1g6`, initial error, each output's duty beside the model's, settled vctrl, `step_err_pct` (the worse of `decay_err_pct` and `phase_step_err_pct`) with both responses per cycle, wall time, ms per time point |
| `model` | `benches/model.py` (command) | the model's fit at the corner (model), then two cold starts of the model through the logic, 40 % input at 1.6 and 3.2 GHz, the second followed by the drift case, and a short run of each found state for its static phase error | `model_g_min model_g_max model_pump_offset_ps` (the fitted line and pump over the bands at vdd/2), `model_cold_start_ok` (rows `model_cold_start`, `model_drift`), each case's band, code, vctrl, predicted and run duty error, lock and calibration flags, loop gain and static phase error, `fit_...` lines, `cpu_s` |
| `dline` | `benches/dline.sp` | line + real bias, every tap loaded alike, 8 bands at the search thresholds and vdd/2 ± 25 mV; per band a locked-like duty run pair (T = the band's delay at vdd/2, d0 brought to 50 %) | `f_low_ghz f_high_ghz overlap_min_pct` at the search thresholds, `tune_min_pct`, K_DL and g per band, `g_min g_max` (at vdd/2) and `g_search_min g_search_max` (steepest and flattest slope between the search thresholds), `duty_shift_stage_pct` (worst band) and per band, delays at the thresholds, the loop's band and vctrl at 3.2 and 1.6 GHz |
| `bias` | `benches/bias.sp` | bias with its loads in the loop (seven `dl_stage`, the line's six and the receiver's trim stage); a second copy on a supply ramped from 0 V with every node at 0 V | `bias_ibias_ua bias_power_uw`, vbn and vbp at mid-window and at the window's ends, `bias_pole_ghz bias_settle_ps` after a 50 mV step of vctrl, `bias_start_ok` (row `bias_start`) and `bias_start_ns`, `cpu_s` |
| `rx` | `benches/rx.py` (command; fixture `benches/rx.sp`; two ngspice processes at once) | receiver with real bias, its line stage and divider as loads, vctrl held by the bench; every code -63..63 stepped in one transient at mid-window (40 % input at 3.2 GHz in band 0 and 1.6 GHz in band 7, every third code at 60 % input at 3.2 GHz); codes -63, 0, +63 at both window ends with band 0 at 3.2 GHz and band 7 at 1.6 GHz, 40 and 60 % input; band change 0 -> 7 while t1 rises, gate closed | `rx_range_min_pct rx_step_worst_pct rx_monotonic rx_dead_cases`, per-frequency range, steps and centring codes, the per-code duty tables, `rx_swing_min_pct`, `rx_power_uw`, `rx_ckf_extra_edges`, `rx_gate_runt` |
| `pdcp` | `benches/pdcp.sp` | PFD + pump + 500 fF, phase offsets of both signs, arm; up held on (ref stopped) and dn held on (fb stopped) for 60 ns at 1.6 GHz; static pumps swept over the window | pump currents and mismatch, static clamps, reset pulse, zero-charge offset, mask, held clamps and their distance outside the window's ends (`pdcp_clamp_hi_out_v`, `pdcp_clamp_lo_out_v`), leakage on vctrl at mid-window (`pdcp_leak_na`) |
| `samp` | `benches/samp.sp` | window and harmonic samplers at 3.2 GHz, d4 stepped against d0 by 1 ps a cycle from −28 to +28 ps, d1 and d3 a quarter and three quarters of a period after d0 | `samp_delta_early_ps samp_delta_late_ps` (rows `samp_delta_early`, `samp_delta_late`), `samp_flags_ok` at −20, −10, 0, 10 and 20 ps (row `samp_flags`), `samp_h1 samp_h3` (rows `samp_h1`, `samp_h3`), `cpu_s` |
| `vmon` | `benches/vmon.sp` | window monitor on four rising vctrl ramps (±12 mV in 60 ns) through 2, 2.5, 4.5 and 5 sevenths of vdd, vctrl on a 500 fF node, 400 MHz clock | trip points `vmon_lo_v vmon_slo_v vmon_shi_v vmon_hi_v`, their offsets, `vmon_ok` (every flag at both ends of each ramp) |
| `regen` | `benches/regen.sp` | regenerator driven by a real line stage, 46 fF load, 3.2 and 1.6 GHz; a strike on the `cg` net through its real local driver; 5 fC strikes on chain 1's nets between leaves (p1 up and on down while rclk is high, n1 down and op up while it is low), each net clamped by its junction | delay, slew, duty distortion, power, first pulse after enable, cg strike dip and edge shift, `regen_strike_bad` (rclk edges of cycles 10–14 more than T/10 from their places) and `regen_strike_shift_ps` |
| `strike` | `benches/strike.py` (command; measurement in `gastrel/strike.py`; two ngspice processes at once) | one regenerator driven by a line stage at the lock point, into its 46 fF load; every drain or source net of the regenerator struck at eight times a cycle with each polarity its diffusions allow, 3.2 and 1.6 GHz, judged against one unstruck reference run | `bad_pulses edge_shift_max_ps` and the same per frequency, the shortest high and low times, the worst node, polarity and time, every node's peak, `strike_unsettled`, wall time |
| `enable` | `benches/enable.py` (command) | receiver, line with real bias and four regenerators with their 46 fF loads at 3.2 GHz, vctrl held at the line's lock point; rx_on, cg and rx_on again as the logic drives a drain and arm, once enabling (cg rises) and once disabling (cg falls), cg changing 2 ns after rx_on falls (the line is empty by then; the logic waits 2 lclk) | `enable_runts disable_runts enable_pulses_cg0 enable_missing enable_min_pulse_pct`, wall time |
| `div` | `benches/div.sp` | TSPC divide-by-8 from reset at 3.2, 1.6 and 4 GHz, behind a kit inverter as the receiver's `ckf` drives it | `div_ratio_32 div_ratio_16` (rows `div_ratio_3g2`, `div_ratio_1g6`) and `div_ratio_40`, lclk duty and the first lclk edge after reset at each frequency, `cpu_s` |
| `dd` | `benches/dd.sp` | duty detector on four-phase clocks through regenerators into their loads, 48 % and 52 % at the regenerators' outputs (the sources set from a first run at 50 %) | the chain's duty shift `dd_regen_shift_pct`, the outputs' measured duty each run, decision right against it with chop 0 and 1, `dd_ok` (row `dd_decision`), `cpu_s` |
| `rxdd` | `benches/rxdd.py` (command) | at 1.6 and 3.2 GHz with 60 % input, in parallel: short line runs find the band and vctrl for one period; then receiver, line, four regenerators with 46 fF loads, divider and duty detector in one transient, which pauses after each deciding lclk edge while the control script sets the next trial code (7-bit search with chop 0, then chop 1; code = their mean); the search transient runs at a 4 ps step cap at tt and ss and 3 ps at ff (4 ps stops on the host driver's inner node at ff, 3.2 GHz), solved with KLU and with Sparse where KLU finds no operating point, the same codes as at 0.99 ps at every corner and each output's duty within 0.094 % of T (the step-caps note) | `duty_err_pct` (worst output, worst frequency), codes found (plain, chopped, mean) and each output's duty per frequency, band, vctrl, wall times |
| `noise` | `benches/noise.py` (command, ss only) | lock point at 1.6 GHz; receiver, line and rclk0's regenerator noiseless and kicked (ISF); `.noise` at frozen operating points, of the bias and of the pump; the budget (`gastrel/noise_budget.py`), as the user guide Random jitter describes | `rj_ps` (estimate) and its shares `rj_line_ps rj_regen_ps rj_rx_ps rj_bias_cp_ps`, lock point, gains, linearity |
| `quad` | `benches/quad.py` (command; `gastrel/mismatch.py`, `gastrel/lockpoint.py`; two ngspice processes at once) | receiver (code 0, 50 % input), line with real bias and every tap loaded as in the top, four regenerators with their 46 fF loads, vctrl held; at 3.2 and 1.6 GHz, the band and vctrl from short line runs; the nominal line at two vctrl values, and seeds 1..`nseeds` of threshold mismatch, each seed run at two vctrl values and read at d0 → d4 = T ± 2 ps | `spacing_err_max_pct` with its seed, frequency and offset, the seeds' mean and standard deviation, the nominal figure at each frequency, each line stage's and regenerator's share, wall time |

The logic bench `logic` is described in the logic guide (section Verification), and the bench `flow`, which
takes the logic through the kit's stock OpenROAD flow, in the flow guide.

## The whole-loop benches

`loop` builds its transistor deck with `gastrel/loopdeck.py`. The deck starts as the logic wakes the part: the
codes are held, `cg` is high while the line is empty, `arm` rises at 1.6 ns and `rx_on` at 1.8 ns. The logic
waits 2 `lclk` before it arms; the bench waits only until the one pulse that the gate can pass from the
operating point has left the longest line, to save simulated time.

The phase error of a reference cycle is the time of a rising edge of d4 minus that of the nearest rising edge of
d0 (positive: the line is longer than one period). The loop is locked when each of the last 32 reference cycles
before the end of the run, or before the phase step at 3.2 GHz, lies within ±15 ps (the window samplers' Δ)
and the mean of the last 16 errors differs from the mean of the 16 before by at most 1 ps. The static phase
error is the mean of those 32 errors, and the duty and power are measured over the same cycles. The start value
of vctrl is taken from the model's fitted line delay, so that the line is 13 % of T from one period, below the
calibration's vctrl where the window allows it (the first pulse through the emptied line runs about 2 % of T
closer). The run length follows from the fitted loop: the cycles that it takes to settle to 2 ps (with a margin
of 30 %), then the 32 judged cycles. The time step is 2 ps at tt and ss and 1.5 ps at ff, each checked against
1 ps (at ff a 2, 1.9 or 1.8 ps step stops on an inner node of the host driver). The deck solves with KLU, which
gives the same time points and waveforms as the default Sparse solver (within 15 µV at tt, ss and ff over the
first nanoseconds) with less time spent factoring. The two transistor runs go as two ngspice processes at once;
set `GASTREL_JOBS=1` to run them one after the other beside another bench.

At 3.2 GHz the host clock moves 10 % of T later right after the judged cycles, so that the lock verdict, static
error, duty and power read the same cycles as a run without the step. The run then goes on for 40 cycles, or for
the cycles that the fitted loop takes to settle from the step (with a margin of 30 %) where that is longer, and 4
more. The model's `response()` runs from the same band, code and start vctrl with its controls static from the
start (`arm`, `rx_on` and `cg` high), once without the step for the decay and once with the same step at the same
reference cycle. The model's two runs follow the 3.2 GHz transistor run, whose errors give the step's cycle. The
bench compares the per-cycle phase errors of the transistors and the model over 40 reference cycles:

| part | stimulus | compared | share of |
|---|---|---|---|
| decay | vctrl offset for 13 % of T, steady input | each cycle's error from the third cycle that the PFD compares (the first two pulses through the emptied line run short, 5.0 and 3.7 ps at ss with vctrl held, and are left out) | the transistors' error at that cycle |
| phase step | input 10 % of T later, after the judged cycles | each cycle's error from the step on, less the settled error of the 4 cycles before it (for the model, those of its decay run) | the step |

The model's settled error before the step is read from its decay run, because `response()` returns the step run's
errors from the step on. The step run's switched input source puts the model's error 0.15 to 0.19 ps higher
before the step (0.32 against 0.13 ps at tt, 1.77 against 1.61 ps at ss, −1.03 against −1.18 ps at ff, model, in
the single-corner `loop` runs that brought the comparison into the bench), about 0.6 % of the step.
`step_err_pct` is the worse of the two parts (row `model_agreement`). Because the step comes after the settling
and the 32 judged cycles, the decay has reached lock before it. A step after only the decay's 40 compared cycles
would not serve, because at ss the decay is still 3 ps from lock then (see the note "Agreement in one transistor
run").

At 1.6 GHz the input runs at 60 % and the row `duty_loop_1g6` judges `duty_err_max_1g6_pct`, the worst output's
distance from 50 % over the judged cycles, at the band and DCC code that the model's calibration found. That
code depends on how well the model predicts the outputs' duty at the input's own duty and frequency, which the
model's receiver fit provides (fitted behavioural model, section The receiver's fit). The bench prints each output's duty beside
the model's (`duty_rclk90_1g6_pct`, `duty_rclk90_model_1g6_pct` ...), so a miss can be split between the
model and the transistors; the note "Loop at 1.6 GHz: the outputs' duty from the model's code" does that
code by code. With the receiver fit at the input's duty and frequency, single-corner `loop` runs (three corners
at once, `GASTREL_JOBS=2`, schematic from the model's codes) read:

| figure | tt | ss | ff |
|---|---|---|---|
| `duty_err_max_1g6_pct` (row `duty_loop_1g6`, ≤ 1.5) | 1.132 | 0.476 | 1.284 |
| band and code at 1.6 GHz, model | 4, +48 | 4, +48 | 6, +46 |
| outputs at 1.6 GHz, schematic / model (%) | 48.87–49.11 / 49.03–49.39 | 49.52–49.65 / 49.39–49.51 | 48.72–49.03 / 48.96–49.41 |
| `duty_err_max_pct` at 3.2 GHz (≤ 1.5) | 0.193 | 1.037 | 0.725 |
| `spe_ps`, `power_mw`, `step_err_pct` | 0.927, 1.0661, 5.1 | 1.487, 0.9584, 10.0 | 1.430, 1.2754, 6.2 |
| bench CPU / wall (s) | 1494 / 776 | 1552 / 808 | 1688 / 907 |

A phase step alone reaches d0 and d4 alike and leaves an error of the step's size for one cycle whatever the loop
gain, so a model with no pump or half the gain would agree with it; the decay part sees the gain.

## The strike campaign

The `strike` bench strikes one regenerator, driven as in lock: the host clock feeds a line stage biased by
the real bias block at the band and vctrl where the line delays one period (`dline` bench, this release's
line), the tap carries the next stage and two tap-buffer inputs, and rclk drives its 46 fF load (`ckload`).
The struck nodes are read from the netlist, so they follow the blocks: every net on which a transistor of
the regenerator has its drain or source, that is the nets between its leaves, the nets inside them and the
local cg net that `cgbuf` drives (25 nets). A net with PMOS diffusions only is struck up, one with NMOS
diffusions only down, and one with both in both directions, 37 cases in all. Each case is struck at eight
times a cycle, k/8 of T after the tap's rising edge, at 3.2 and 1.6 GHz: 592 strikes a corner.

A strike is the double exponential of 5 fC with τα = 20 ps and τβ = 5 ps (157 µA peak at 9.2 ps), written
as a PWL current source whose charge is exactly 5 fC: from vdd into the net for an up strike, from the net
to vss for a down strike. The bench reads its own deck back before each run and stops if a pulse's
direction is one that the net's diffusions don't allow or its charge is not 5 fC. Each struck diffusion has
a junction diode to its well or substrate, with the saturation current and area given in the note
"Strike campaign: node peaks without junctions", and the bench prints every node's peak.

For each frequency one unstruck run gives the reference cycle: after 3 ns its rclk edges repeat every
period within 0.02 ps. Three struck runs a frequency then take the cases in turn, each case's eight strikes
one after another, 9/8 of T apart at 3.2 GHz (352 ps) and 7/8 of T at 1.6 GHz (547 ps). Because 9 and 7
have no common factor with 8, eight consecutive strikes fall at all eight times. Before the next strike the
struck node must be back within 30 mV of its reference waveform (`strike_unsettled`, which fails the bench
when not 0), and before the first strike the struck run's edges must agree with the reference within
0.5 ps. A strike owns the rclk edges from its own time to the next strike's, and they are compared with the
reference cycle's edges moved on by whole periods:

| outcome | counted as |
|---|---|
| more rising or falling edges than the reference | extra pulse |
| fewer | missing pulse |
| a high or a low time under 40 % of T that starts there | runt |
| the edges, paired in order when the counts agree | shift: the largest \|edge − reference\| |

`bad_pulses` counts extra, missing and runt pulses; a short low time counts too, which is stricter than the
row. The bench prints `bad_pulses`, `edge_shift_max_ps`, both per frequency (`_3g2`, `_1g6`), the shortest
high and low times at rclk (`min_high_pct_3g2` ...), the worst node, polarity and time, every node's peak
(`node_peak_max_v`, `node_peak_min_v`), and writes every strike's shift to `strike_map.csv` in its run
folder. Run it with `signoff sim signoff/gastrel.toml strike --corner tt`; it runs two ngspice processes at
once (`GASTREL_JOBS=1` runs one). The time step is 2 ps, checked against 1 ps at tt, ss and ff (every strike's
shift within 0.13 ps, the same bad-pulse counts; note "Strike bench: a floating NAND node not settled before
the next strike at ff"). `make plots` draws the map from the tt run's `strike_map.csv`
(`benches/plot_strike.py CSV PNG CORNER` for another run).

| corner | bad pulses | worst edge shift | where | shortest high time | node peaks | wall time |
|---|---|---|---|---|---|---|
| tt | 0 | 9.74 ps (9.52 at 1.6 GHz) | n1 down at 4/8 T, 3.2 GHz | 48.1 % of T | 1.604 / −0.905 V | 265 s |
| ss | 0 | 15.87 ps (11.70 at 1.6 GHz) | the recombiner's n5 up at 1/8 T, 3.2 GHz | 43.8 % | 1.481 / −0.815 V | 264 s |
| ff | 0 | 8.28 ps (8.08 at 3.2 GHz) | chain 1's NAND node xn up at 0/8 T, 1.6 GHz | 47.9 % | 1.692 / −0.963 V | 302 s |

These are `signoff sim` runs of the bench, one corner at a time on the shared machine (schematic). The 15 ps
edge shift is a stretch row: it is missed at ss by 0.87 ps, by a strike that raises n5 as rclk rises and
moves that edge, leaving the shortest high time of the campaign, 43.8 % of T. At tt the worst shifts gather on chain 1's n1 and op and on the nodes beside them, struck
while ck falls (the map below, from the tt run above, `benches/plot_strike.py`).

![strike map](strike_map_tt.png)

The regen bench keeps a short form of the campaign for the nets between chain 1's leaves, whose flips the
hardening must leave to the recombiner and which lead the campaign's map (n1 and op at tt). Each is struck
once with 5 fC in the direction its diffusions allow, while it sits at the level that the strike would flip:
p1 up and on down while rclk is high, n1 down and op up while it is low, with the same junction diodes. Every
rclk edge of enabled cycles 10 to 14 must stay within T/10 of its place (the eighth cycle's edge moved on by
whole periods), since an edge moved further leaves a high or a low time under 40 % of T; `regen_strike_bad`
counts the edges that don't, at 3.2 and 1.6 GHz (row `regen_strike_bad`, 0). The bench took 65 s at tt with
these strikes. The circuit fault `regen_chain_p_side` feeds both split-output inverters from the NAND's p-side
output; the strike on p1 then drops rclk, and the row reads 1 / 2 / 1 at tt / ss / ff (worst shifts 149, 313
and 130 ps), where the design reads 0 at each corner. That fault also moves rclk's duty by −24 % of T at
3.2 GHz, tt (`regen_duty_dist_pct`), which no row of the regen bench judges.

## The mismatch bench

ASAP7 has no mismatch model, so `quad` gives each transistor of the receiver, the bias, the line, the four
regenerators and the tap loads its own threshold offset, BSIM-CMG's `delvtrand`, drawn from a normal
distribution of sigma `sigvt`/sqrt(nfin·m). The draw for seed n is numpy's `default_rng(n)`, one standard
normal a device in netlist order, so a seed gives the same offsets on every machine. Each block instance then
gets its own copy of its subcircuit with the offsets on its device lines (`gastrel/mismatch.py`). The host's
driver and the pump's input device stand in for blocks outside the part and stay nominal.

The loop sets the line's delay d0 → d4 to one period for each seed's own mismatch, so the bench does the
same. Each seed is read at two vctrl values at each frequency, in one transient: first at the nominal line's
vctrl for T, then at the vctrl that the nominal slope says brings that seed's line to T. The bench drives
ngspice through a pipe (`ngspice -p`), so the transient pauses at the end of the first point, the bench reads
its waveforms and works out the second vctrl, and vctrl steps to it before the transient resumes. Every
pair's spacing error is then read on the straight line between the two points at d0 → d4 = T + 2 ps and
T − 2 ps, the static phase error that the plan allows. The second point mostly lands within 2 ps of T, so
the reading is an interpolation or a short extrapolation. Where it lands more than 6 ps from T (the line
bends over a wide vctrl step), a third point one secant step on, one more step in the same transient, takes
the place of the farther of the first two. The nominal line's two points are read the same way. One run a
seed, read along the nominal's slopes, was tried and read low (the quadrature note).

Spacings are read at the outputs (rising edges at vdd/2) over three periods. The first point is read from
the third rising edge at d4 on, where in a noiseless run the spacing has settled to 0.04 ps. A later point
is read from 1 ns and one period after the step. The receiver's delay follows vctrl with a time constant of
about 0.15 ns, and a reading that started 0.15 ns and one period after the step moved a pair by up to 0.9 ps
(the quadrature note). A seed thus pays one operating point at each frequency instead of two. The 1 ns
wait costs about as much simulated time as a second run's start-up did.

The step cap is 3 ps at tt and ss and 2.5 ps at ff. On seeds 1 to 3, each seed's worst spacing error and
the nominal's stayed within 0.010 % of T of the same bench at 1 ps at tt and ss, and within 0.015 % at ff.
At ff, where the edges are faster, 3 ps moved them by up to 0.027 %, and at tt 4 ps moved them by up to
0.026 %, so neither was kept.
The note on the mismatch bench in one transient a seed gives these checks and the run times. The deck
solves with KLU, which gave the same figures as the default Sparse solver to 0.001 ps (tt, seed 10) in
about half the time.

Run it with `make bench B=quad CORNER=tt`. `QUAD_SEEDS=1,2` limits a run to those seeds while you work.
`make quad-sens` moves each device of line stage S2 and of rclk90's regenerator by its own +1 sigma, one at
a time, at 3.2 GHz, and prints each device's share of the stage's and the regenerator's delay variance.
The bench also prints each output's duty at T for every seed and frequency, and `duty_spread_max_pct`, the
worst output's distance from the four outputs' mean, which the duty loop cannot correct.

## Run times

The table gives the wall and CPU seconds of every bench run in the whole sign-off run of ca9a7b6 (`bash .ci/run`
on a fresh clone with nothing else on the machine), as CI prints them. The spec group's runs go side by side on
8 cores, then the faults check reruns its benches on patched copies. Wall time runs from the first to the last
file of the run's folder. CPU seconds are the run's own figure `cpu_s`: the bench's processes and the simulators
they started, or a deck's ngspice read from `/proc`.

| bench | tt wall / CPU (s) | ss wall / CPU (s) | ff wall / CPU (s) |
|---|---|---|---|
| `loop` | 939 / 1125 | 1004 / 1195 | 1217 / 1356 |
| `model` | 537 / 615 | 508 / 617 | 562 / 667 |
| `quad` | 529 / 562 | 537 / 550 | 718 / 680 |
| `rxdd` | 526 / 469 | 520 / 452 | 632 / 568 |
| `flow` | 567 / 602 | — | — |
| `noise` | — | 547 / 531 | — |
| `rx` | 389 / 489 | 345 / 466 | 331 / 472 |
| `dline` | 327 / 165 | 357 / 180 | 308 / 160 |
| `strike` | 278 / 240 | 276 / 236 | 281 / 248 |
| `enable` | 218 / 143 | 223 / 143 | 201 / 139 |
| `pdcp` | 191 / 147 | 202 / 147 | 211 / 171 |
| `dd` | 65 / 64 | 64 / 64 | 68 / 68 |
| `vmon` | 60 / 42 | 55 / 42 | 50 / 43 |
| `regen` | 39 / 28 | 50 / 31 | 42 / 31 |
| `samp` | 32 / 32 | 30 / 30 | 32 / 32 |
| `div` | 23 / 17 | 20 / 18 | 22 / 21 |
| `bias` | 10 / 10 | 10 / 10 | 11 / 11 |
| `logic` | 20 / 14 | — | — |
| `flow` (fault flow_bus_budget_lclk) | 296 / 450 | — | — |
| `logic` (fault logic_search_from_band7) | 16 / 15 | — | — |
| `logic` (fault seq_start_in_standby_dropped) | 14 / 15 | — | — |
| `logic` (fault seq_state_unreset) | 22 / 22 | — | — |
| `model` (fault cp_dn_mirror_double) | 500 / 532 | 243 / 528 | 567 / 645 |
| `regen` (fault regen_chain_p_side) | 37 / 33 | 66 / 28 | 55 / 26 |

The spec group took 1803 s and the faults check 815 s, 2618 s in all with 16,468 CPU-seconds, against the
plan's 5,400 s with the flow and standby. Against the whole run of fceefa2 (2423 s, 14,797 CPU-seconds) the
new bench `flow` added 602 CPU-seconds and its fault 450, the model's standby about 60 a corner, and the
enable bench's standby entry and wake about 60 a corner. The bench-times note keeps the earlier whole runs
and what each cut saved.

## Releases

The first release closed the loop on transistors at tt, at 3.2 GHz with 40 % input and all four regenerators
loaded. The later releases are below, newest first. The figures of the whole sign-off runs are in the rows
table, which `make rows` makes from a run's folder.

### Fourth release

The fourth release routes the logic through the kit's stock OpenROAD flow and adds standby with retained
codes. Bench `flow` synthesises, places and routes `ctrl` with `lclk` at 400 MHz and `pclk` at 100 MHz and
times the routed layout at the kit's slow and fast Liberty with a 5 % derate: worst slack 52.8 ps at the
slow corner and 18.2 ps at the fast corner, both hold, and no route violation (the flow guide). The model
bench holds the part in standby for 10 µs after its cold starts and judges the relock from 100 ns after
the wake: 0.98 / 1.71 / 1.26 ps at tt / ss / ff against 5 ps (model). Its host clock runs as digital
events and its step cap is lifted while the line is empty, so the 10 µs cost about 12,500 time points.
Bench `enable` takes a standby entry and a wake with `vctrl` moved 30 mV on transistors, with no runt,
missing or extra pulse at any corner (schematic). The logic bench adds the standby cases (583 checks),
and the status word now crosses into `pclk` from a register. The datasheet and the rows table describe
the part as a user sees it.

The whole sign-off run of ca9a7b6 ended SIGNOFF OPEN in 2618 s with every failing item on the pending list.
Its faults check caught all six planted faults, the new one a register bus budgeted against `lclk` in the
flow's constraints (`slack_slow` −5826 ps).

### Repairs of the logic and the model

This change repairs the control logic and the model. The lock detector masks only the window samplers'
samples of the few `lclk` after a trim code change, so a loss of lock shows while the duty code tracks. The
duty tracking follows the detector's plain and chopped crossings, each decided at its own code, and applies
their mean, so the comparator's offset no longer leaves a dead zone. The outputs spend 7 `lclk` in 128 at a
crossing's code for it (the logic guide, Tracking). A code load follows a standby change during it, and a
start written in standby is kept for the wake. The logic bench gained those cases and one sampler decision a
`lclk`, and its reset test now checks every output's value. The model's receiver fit is made at 40, 50 and
60 % input at 1.6 and 3.2 GHz and used at the input's own duty, so the loop at 1.6 GHz with 60 % input now
runs from a code that centres its outputs, judged by the new row `duty_loop_1g6`. The whole run took 2423 s
(spec 1646 s, faults 777 s) against the plan's 4,500 s (section Run times above).

That run ended SIGNOFF OPEN, with every failing item on the pending list. Its faults check (777 s) caught all
five planted faults: the logic's search starting from band 7 (`logic_bench`, 180 failed checks), a start
written in standby dropped (`logic_bench`, 4), `seq`'s state left out of the reset (`logic_reset_wrong`, 62
bits), the regenerator's split-output inverters fed from the NAND's p-side net (`regen_strike_bad`) and the
pump's dn source at twice its mirror ratio, which moves the pump's zero-charge offset to −4.06 / −3.54 /
−5.33 ps at tt / ss / ff (`model_pump_offset`).

The noise estimate's shares at ss are line 0.59, regenerator 0.35, receiver 0.22, bias 0.31 and pump
0.15 ps (`noise`, schematic estimate). The total sits 0.003 ps under its limit, and the noise guide says
how far the shares move with the kicks chosen.

### Second release

The second release brought the control logic, the fitted behavioural model, the second cuts of the line, the bias, the
pump clamps and the window monitor, the receiver's third cut, and the benches `logic`, `model`, `rxdd` and
`noise`. "Schematic" means transistors in ngspice, pre-layout, and "model" means the behavioural loop fitted to
block decks of the same run. No figure here comes from an extracted layout. Its figures, now in the rows table, come from the whole sign-off
run of commit fceefa2 (`bash .ci/run` on a fresh clone). `signoff/pending` gives the reason for every row
not met.

### Third release

The third release brought the margins. Its figures below come from single-corner runs of each bench (`signoff sim`,
schematic) on the blocks of the second release, which this release leaves unchanged, where they do not name
the whole run above.

- The strike campaign (`strike`) strikes 25 nets of one regenerator, 37 node and polarity cases, at eight
  times a cycle at 3.2 and 1.6 GHz, 592 strikes a corner, with a junction diode on each struck diffusion.
  No strike makes an extra, missing or short pulse at any corner; the largest edge shift is 15.87 ps at ss
  (rcomb's node n5 struck up), over the 15 ps stretch row. The map of the worst shift by node and strike
  time at tt is in the strike campaign section above (`benches/plot_strike.py`).
- Mismatch (`quad`) misses its row at every corner: the threshold offsets of the line stages' starved feet
  set most of the spread (81 % of a stage's variance at tt). Closing it needs a stage that does not set its
  delay through one low-density device; the quadrature note gives the sizes. A second attempt, every device
  and capacitor of the line stage at 16 times, reached 1.756 % at tt (quad, schematic) at about 4.3 mW for
  the part, and is not kept.
- Every wire load doubled (`make margins`) and the crossings (`make crossings`) are tabled in
  the margins guide, failures included. with doubled loads the line reaches 2.94 GHz at tt and 2.48 GHz at
  ss, not 3.2; at ss −40 °C it reaches 2.93 GHz and at ff 125 °C 0.665 V only down to 1.80 GHz; the
  receiver's trim step and dead windows miss at two crossings. Each miss is a row of `signoff/pending`.
  With doubled loads at tt, `rxdd` (0.589 %) and `rx` meet their rows; the random jitter estimate at ss
  reads 0.826 ps, over its 0.8 ps; and `loop` and `model` give no figure, since the model's fit
  bisects the detector's threshold at the source's duty and the doubled loads move it to the edge of that
  span (single-corner runs, schematic).
- The benches that broke at a crossing instead of measuring are mended: `dline` starts each band from the
  band before (at ss the first points of bands 5 to 7 now run at their own periods and read up to 8.3 ps longer;
  every row keeps its verdict, and g_max moves from 0.2418 to 0.2415), `dd` sets and judges the duty at the detector's inputs, and `div`, `samp` and `pdcp` find
  their operating points at ss −40 °C. The divider, bias, detector and sampler benches now carry rows (rows table).
  the samplers' flags miss at ss and ff, where their window is 28.5 ps and 8.5 ps wide against
  15.5 ps at tt, and their window misses its 3 % of T at tt and ss (listed in `signoff/pending`).
- The passives' spread now runs on every deck bench through a copy of its deck (`make crossings`, since
  signoff refuses it for a deck that never names it): the line misses its duty shift in both cases, its band
  tuning with the fast passives at ss and 3.2 GHz with the slow ones at ff, because the bias's reference
  current moves about as 1/R² of its resistor (note "Line with the passives at the opposite spread").
- The sizing tables (`make tables`, the sizing guide) give gm/ID, current a fin, gm/gds and fT of every
  device flavour the blocks use, and the delay of a line stage and of an inverter, at tt, ss and ff.
- A second circuit fault: both split-output inverters of a regenerator fed from the NAND's p-side net,
  against the source paper's final figure. The regenerator bench's chain strikes catch it (1 / 2 / 1 bad
  edges at tt / ss / ff on a patched copy, single-corner runs).

## Longer sweeps

These run outside CI, and their results are recorded in the guides, failures too.

| command | what it runs |
|---|---|
| `make margins` | every bench with every wire load doubled |
| `make crossings` | each block's shortest bench at the crossings |
| `make tables` | the sizing tables, about 8 minutes on one core |
| `make quad-sens` | which devices set the mismatch spread |
| `make stage-study STAGE=a` | one candidate line stage alone: tuning, each device's offset, drift (note on the stage choice) |
| `make rows RUN=... RUN_NAME="..."` | the rows table from a whole sign-off run's folder |
| `make logic`, `make logic-synth` | the logic bench, and a Yosys synthesis of the logic |
| `make plots` | the committed plots, each from a run of its bench |
