# gastrel margins

No analog layout is drawn on ASAP7 here, so every wire load doubled (`wscale` = 2) stands in for the layout's
wiring, and the crossings that the specification's ranges allow stand beside the three corners. This guide
says how you run both, what the tables hold, and what the runs of this release found. Every figure is a
schematic figure (transistors in ngspice, pre-layout); none comes from the model or from an extracted layout.

## Running them

`make margins` runs every corner bench with every wire load doubled at tt, ss and ff, and `make crossings` runs
each block's shortest bench at the four crossing cases and then every deck bench at the two passives' cases
(below). Both run `python3 -m gastrel.margins`, which calls
`signoff sim signoff/gastrel.toml BENCH --corner CORNER --at KEY=VALUE --out DIR` once a bench and case, keeps
at most two ngspice processes at once (the receiver's bench runs two, and takes both), and prints each run as
it starts and ends. Each run leaves its folder under `build/margins/CASE/BENCH`, `build/crossings/CASE/BENCH`
or `build/passives/CASE/BENCH` and what signoff printed beside it (`BENCH.log`, ending in a status line with the exit code, the wall time and
the commit). The tables go to `build/margins/table.md`, `build/crossings/table.md` and `build/passives/table.md`
and into the [generated margin tables](margins_tables.md), one section each.

The 1× figures that each case is held against come from one of two places, and the runs table names which:

- a whole sign-off run's folder, if you name it: `make crossings BASE_RUN=/path/to/build/signoff/gastrel
  BASE_LABEL="whole sign-off run of 3d6993c"`. Its figures serve for every bench that run ran at the corner;
- otherwise a 1× run of the bench at the corner, made by the same command under `build/base/CORNER/BENCH`.
  A bench that the named run did not run at the corner gets its own 1× run: `div`, `bias`, `dd` and `samp`
  carry no row, so no whole sign-off run holds them.

`MARGIN_ARGS` narrows a run: `make margins MARGIN_ARGS="--benches regen,div --cases tt_w2"`. Add `--resume` to
run only what has no finished folder yet, and `--table-only` to write the tables again from the folders. A
bench left out is written in the table as not run, with the reason (`--not-run BENCH=reason`, or
`--not-run BENCH@CASE=reason` for one case).

The cases:

| case | corner | settings | what it stands for |
|---|---|---|---|
| `tt_w2`, `ss_w2`, `ff_w2` | tt, ss, ff | `wscale=2` | every wire load doubled (`{cwire*wscale}` on internal nets, `{1f*wscale}` between blocks) |
| `ss_cold` | ss | `temp=-40` | slow devices and cold, 0.665 V |
| `ff_hot` | ff | `temp=125 vdd=0.665` | fast devices, hot, at the low supply |
| `ss_rcfast` | ss | `rscale=0.8 cscale=0.9` | slow devices with the passives at the fast spread (0.665 V, 125 °C) |
| `ff_rcslow` | ff | `rscale=1.2 cscale=1.1` | fast devices with the passives at the slow spread (0.735 V, −40 °C) |

The bench that stands for each block at the crossings is its shortest one:

| block | bench |
|---|---|
| delay line (six `dl_stage`) and its bias at work | `dline` |
| receiver (input inverter, trim stage, gate) | `rx` |
| PFD and charge pump | `pdcp` |
| regenerator (`sonand2`, `soinv`, `rcomb`, `cgbuf`) | `regen` |
| divider (`div8`) | `div` |
| bias | `bias` |
| duty detector | `dd` |
| window and harmonic samplers | `samp` |
| window monitor | `vmon` |
| the drain-and-arm enable path (receiver, line, four regenerators) | `enable` |

## What the tables hold

Each case's table lists, bench by bench, first each row of `signoff/gastrel.toml` and its included limits that
reads the bench (the figure that signoff judged, from the `spec/values.csv` that it leaves, the worst where a
bench prints a figure more than once), then the bench's own pass flags that no row reads (`div_ratio_*` = 8 within 0.01,
`bias_start_ok`, `dd_ok`, `samp_flags_ok`, `pfd_mask_ok` = 1), then every other figure that the bench prints
(`name = value` lines of its log whose names carry an underscore; the decks' intermediate measures do not).
Each line gives the 1× figure at the corner, the figure in the case, the move (and its share of the 1×
figure), and the verdict against the row's limit. A figure that is missing or unparsed is written as missing
and counts as a failure. A run that signoff reports void (an ngspice error, a failed measure, a command that
crashed) loses all its figures and fails as a whole.

signoff refuses a `--at` setting that the bench's deck text never uses, even where the cells it supplies use
it (`SIGNOFF ERROR: the deck of bench regen never uses {cscale}`). The driver then runs the bench again without
that setting and the runs table says which was not applied. For the passives' spread this is no longer needed:
the passives' cases (`python3 -m gastrel.margins passives`, run by `make crossings`) run every deck bench
(`dline`, `pdcp`, `regen`, `div`, `bias`, `dd`, `samp`, `vmon`) through a copy of its deck under
`build/passives/CASE/decks/`, and the crossings leave those decks out at the two passives' cases. The copy is
the deck with one line under its title, `.param named_rscale={rscale} named_cscale={cscale}`, and its includes
made absolute, run from a copy of `signoff/gastrel.toml` in which only that bench's deck is replaced. The
spread reaches the blocks from the corner's own `.param rscale` and `.param cscale` lines, as in every other
run; the added line only names them, so signoff applies both. The command benches (`enable`, `rx`) take both
settings as they are and stay in the crossings.

## What the crossings showed

Runs of `make crossings` on the blocks of commit 3d6993c, schematic. The runs table names each run's commit:
bfcf7cd to cd658e2 differ from 3d6993c only in the margins driver and documents; 74bcbad (the merge of the
strike campaign and the sizing tables) adds the regenerator bench's chain strikes (row `regen_strike_bad`) and
comments in the blocks, no device change. The regenerator ran again at every case on 74bcbad (its 1× figures
are the older bench's, without the chain strikes). The 1× figures come from the whole sign-off run of 3d6993c
where it ran the bench and from the driver's own 1× runs (`div`, `bias`, `dd`, `samp`) otherwise. The
receiver's bench (`rx`) ran at the passives' cases and at ss −40 °C, not at ff 125 °C. Failures, with their cause where it was traced
(the note "Margins: what failed at the crossings and with the wire loads doubled" has the detail):

- **The line misses the lock range at both temperature crossings** (`dline`). At ff 125 °C 0.665 V band 7
  reaches down to 1.795 GHz, not 1.6 (`lock_range_low`); at ss −40 °C band 0 reaches 2.925 GHz, not 3.2
  (`lock_range_high`). The stage's current spreads about 3× between them, more than the eight bands cover.
  The low end is missed at ff 125 °C with 0.735 V as well, where band 7 is faster than at 0.665 V. `make
  crossings` takes the hot case at 0.665 V only, so this guide gives no figure at 0.735 V.
  Every other row of the line holds at both (ff 125 °C, then ss −40 °C): overlap 64.6 and 74.0 %, tuning 14.7
  and 24.1 %, duty shift 0.053 and 0.021 % a stage, g 0.150–0.285 and 0.115–0.271 at vdd/2; the steepest slope
  between the search thresholds gives g 0.372 and 0.361, over the 0.35 budget, as at ff (0.389).
- **The line's bench stops at ss −40 °C**: band 7 (775 ps at the lower search threshold) outlasts the
  transient that the bench sizes from a 0.48 ns start, a measure fails and signoff voids the run. The ss −40 °C
  figures above come from a copy of the run's deck with a longer stop (schematic, not a signoff run).
- **A line stage shifts the duty by more than 0.1 % of T with the passives at the opposite spread**
  (`dline_duty_shift`): 0.119 % (ss, cscale 0.9) and 0.153 % (ff, cscale 1.1), band 0 the worst, against
  0.084 and 0.087 % at the corners. The stage's balance is trimmed by an ideal capacitor (`Cm2`, 1.5 fF ×
  cscale on the middle node) set at tt against the devices' own capacitance; when the capacitors spread
  against the devices the balance moves. signoff applied only `cscale` to this bench (see below).
- **The drain-and-arm enable makes runts at ff with the slow passives** (`enable`, ff, rscale 1.2, cscale 1.1):
  11 runts after the enable, 1 around the disable and 27 periods without a pulse; the outputs run at 30.6 %
  of T and d4 loses the pulses. The bench holds ff's receiver code (−52), which centres the duty with the fast
  passives; with the slow ones the same code over-trims. A copy of the bench with the code at −20 passes
  (0 runts, 0 missing, shortest pulse 41.3 % of T); at −35 it fails (22 runts). The enable path works; the
  bench's fixed code does not follow the case. In the loop the code comes from the DCC search.
- **The receiver's trim steps too far and stops the clock at the window's top with slow passives at ff**
  (`rx`, ff, rscale 1.2, cscale 1.1): the largest step between neighbouring codes is 0.609 % of T at 3.2 GHz
  (`rx_trim_step`, limit 0.4; 0.358 % at ff), and five code windows miss a full edge (`rx_dead`): code +63 with
  40 % input at the window's top at 3.2 and 1.6 GHz (the trim node does not swing at all) and code −63 at the
  window's top in three more. The trim's range grows from 14.1 to 20.7 % of T and the code that centres a 40 %
  input moves from −48 to −35. The bands-change glitch cases pass.
- **The receiver's trim steps too far and stops the clock at ss −40 °C too** (`rx`): worst step 0.743 % of T,
  range 23.7 % (13.8 % at ss), and 9 dead code windows: codes ±63 at the window's top (code +63 with 40 % input
  does not swing at all), −63 with 60 % input at mid-window at 3.2 GHz and +62, +63 with 40 % input at
  mid-window at 1.6 GHz. The trim's gain spreads about 2× with temperature at ss and 1.5× with the passives at
  ff, so a step sized for the corners leaves neither end.
- **The receiver's trim range falls short with fast passives at ss** (`rx`, ss, rscale 0.8, cscale 0.9): the
  least range is 11.5 % of T (`rx_trim_range`, limit 13; 13.8 % at ss), at 1.6 GHz toward negative codes, and a
  40 % input at 3.2 GHz needs every code there is: −63 leaves the receiver's output at 50.8 % (window's middle)
  and 51.3 % (its low end). At ss the centring code was already −60. The step (0.27 %) and every code window
  pass.
- **The divider's, the samplers' and the pump's benches find no operating point at ss −40 °C** (`div`, `samp`,
  `pdcp`), and the divider's and the samplers' none at the plain ff corner either (also −40 °C): the runs are
  void. With `uic` on the transient the divider divides by 8 at every frequency and the samplers give Δ 13.5
  ps early and 16.5 ps late with every flag right (ss −40 °C, copies of the run's decks). The pump's bench
  was not traced.
- **The duty detector's bench reads 48 % as above 50 % at ss −40 °C** (`dd_ok` = 0). The detector is right:
  the kit inverter and the regenerator add +2.9 % to the source's duty there, so the outputs run at 50.9 %.
  The bench judges the decision against the source's duty.

What held: the regenerator at every crossing (no chain strike moves an edge, `regen_strike_bad` 0; cg strike
shift 0.001–0.034 ps against 15; its duty distortion
moves from −1.2 % at ss to +2.8 % at ss −40 °C), the bias (starts at both temperature crossings; ibias 1.20 µA at ss
−40 °C and 3.61 µA at ff 125 °C), the window monitor (worst offset 0.92 mV), the pump's clamps (up to 44.1 mV outside the
window at ff 125 °C against 50; its up/dn mismatch reaches 5.5 % and its leakage 6.9 nA there), the detector at
ff 125 °C, and the enable at the other three cases.

signoff refuses a setting that a deck's own text never uses, so in these runs the passives' cases were partial:
`regen` ran with `rscale` only, `dline`, `pdcp` and `vmon` with `cscale` only, and `bias`, `dd`, `samp` and `div`
not at all. The command benches (`enable`, `rx`) took both. The next section has every deck with both.

## What the passives' cases showed

Runs of `python3 -m gastrel.margins passives` (the second half of `make crossings`), schematic, one ngspice
process at a time, on commits 7b75dc3 to 11217f9. These commits hold the same blocks and the same deck
benches, so their runs compare directly. Every deck ran through its copy with both `rscale` and `cscale`
applied. The 1× figures are the driver's own runs at ss and ff. Those of `div`, `bias`, `samp` and `dd` are
the single-corner runs made for these benches' rows on 7b75dc3 (`signoff sim ... --corner ss` and `ff`).
Failures:

- **The bias's reference resistor moves the line's current by about 1.6× each way, and the line fails both
  cases.** The β-multiplier's current moves about as 1/R² of its resistor (`Rr`, 32 kΩ × rscale): ibias is
  3.59 µA at ss with rscale 0.8 against 2.24 µA at ss, and 1.48 µA at ff with rscale 1.2 against 2.25 µA at ff
  (`bias`). The line's stage current follows it, and so does the pump's current that the line's bench takes
  for the loop gain (48 × ibias). With the fast passives at ss (`dline`) a line stage shifts the duty by 0.403
  % of T (`dline_duty_shift`, limit 0.1; 0.084 % at ss and 0.119 % with `cscale` alone), worst in band 0 and
  falling to 0.182 % in band 7, and the least tuning of a band is 11.87 % (`band_tuning`, limit 12; 14.65 % at
  ss). The range itself grows to 1.55–4.01 GHz. With the slow passives at ff the duty shift is 0.300 % (0.087
  % at ff, 0.153 % with `cscale` alone), and band 0 reaches only 3.177 GHz at the lower search threshold
  (`lock_range_high`, 314.8 ps against the 312.5 ps period; 4.46 GHz at ff), so no band holds 3.2 GHz. The
  earlier `cscale`-only runs did not show this, since the resistor is the bias's.
- **The samplers' window stays outside 3 % of T within 10 %** (`samp_delta_early`, `samp_delta_late`,
  8.44–10.31 ps at 3.2 GHz): 21.5 / 24.5 ps (early / late) at ss with the fast passives (28.5 / 26.5 ps at ss)
  and 11.5 / 14.5 ps at ff with the slow ones (8.5 / 11.5 ps at ff). The trim capacitor (`Ctfe`, `Ctfl`, 3 fF
  × cscale) moves Δ against the devices, as the note on the samplers' Δ spread says. The flag check
  (`samp_flags`) fails at ss with the fast passives (win_early not yet set at −20 ps) and passes at ff with
  the slow ones, where it fails at the plain corner.

What held: the divider (÷8 at 3.2, 1.6 and 4 GHz; `div8` holds no ideal R or C, so its figures are the
corner's), the bias's start-up at both cases (pole 8.1 and 9.2 GHz), the detector's decisions with chop 0 and
1, the regenerator (no chain strike moves an edge; cg strike shift 0.037 and 0.002 ps), the window monitor
(flags right, worst offset 0.05 and 0.92 mV) and the pump's clamps (17.3 / 29.6 mV and 23.4 / 22.8 mV outside
the window's ends, high / low; up/dn mismatch 0.70 and 1.08 %, with the pump fed from that bench's ideal 2 µA
reference). The samplers' harmonic flags read h1 = 0, h3 = 1 at both.

## What the doubled wire loads showed

Runs of `make margins` for the short benches (`dline`, `pdcp`, `regen`, `div`, `bias`, `dd`, `samp`, `vmon`,
`enable`) at tt, ss and ff, schematic, against the same 1× figures as above. The long benches (`loop`, `agree`,
`model`, `rxdd`, `noise`) and the receiver's (`rx`) ran later, at one case each; the section "Long benches with
doubled wire loads" has them, and the generated tables still list them as not run.

- **A line stage shifts the duty by 0.104 % of T at ff** (`dline_duty_shift`, limit 0.1; 0.087 % at 1×), and
  the steepest slope between the search thresholds gives g 0.430 there (0.389 at 1×). At ff the line still
  reaches 1.31–3.51 GHz with 81 % overlap.
- **The line no longer reaches 3.2 GHz at tt and ss** (`lock_range_high`): band 0 reaches 2.94 GHz at tt and 2.48 GHz at ss,
  against 3.80 and 3.25 GHz at 1×; no band holds 3.2 GHz there (`op_band_3g2 = -1`). The line's range is
  budgeted on the stage's own and the wires' capacitance at 1×; band 0 has no band capacitor to give back, so a
  layout whose wiring adds as much as the stated loads again needs a faster band 0 (or a shorter line) before
  it. Every other row of the line holds: lowest frequency 1.09 / 0.98 GHz, overlap 75 / 62 %, tuning 20.0 /
  14.4 %, duty shift 0.038 / 0.074 % a stage, g 0.16–0.30 / 0.14–0.27 at vdd/2 (tt / ss); the steepest slope
  between the search thresholds gives g 0.390 at tt (0.354 at 1×).
- **The drain-and-arm enable fails at ss and ff** (`enable`): at ss 8 periods miss a pulse, at ff 20 runts
  after the enable and 3 around the disable. The bench holds the band, vctrl and code of the 1× lock point,
  where the line with doubled loads is no longer one period long (at ss no band reaches one period at all),
  and the outputs' duty drifts along the line: at ss 59.7, 64.5 and 74.7 % at d1, d2, d3 and d4 stuck high; at
  ff 43.6, 41.9, 39.8 and 37.5 %. At tt the enable passes (outputs 52–53 %).
- **The window samplers' Δ shrinks** (`samp`): 9.5 / 12.5 ps (early / late) at tt against 15.5 / 19.5 ps, and
  13.5 / 16.5 against 28.5 / 26.5 ps at ss; at tt the bench's flag at −10 ps reads early, as a 9.5 ps Δ should,
  and its check fails.
- **The duty detector's bench reads 48 % as above 50 % at ff** (`dd_ok` = 0). Here the detector is off too: a
  copy of the run's deck that measures the outputs (ff, wscale 2, chop 0) finds them at 49.6 % for 48 % at the
  source, and the detector reads that as above 50 %; at 1× it read 48.9 % as below. Its threshold lies between
  48.9 and 49.6 % of output duty with the loads doubled at ff, within the 1.5 % that the duty rows allow but
  outside the bench's ±2 % at the source once the kit inverter and the regenerator add 1.6 %.
- **The pump's bench stops at ff** (`pdcp`): the transient's time step collapses on an inner node of the kit
  inverter that drives it (`xdr.n_m0_d`, 1.31 ns), as the loop's deck does at ff with a 2 ps step; the run is
  void. At tt and ss the clamps hold (18.9 / 25.6 mV and 24.8 / 31.9 mV outside the window's ends); the PFD's
  reset pulse grows from 20.4 to 27.7 ps (tt) and the zero-charge offset from 0.44 to 1.84 ps.
- **The divider's and the samplers' benches find no operating point at ff**, as at 1×.

What held: the regenerator (delay 47→63 ps and slew 15.5→20.2 ps into its 46 fF at tt, power +32 %, cg strike
shift 0.014 ps or less), the bias (ibias and pole within 1 %), the window monitor (worst offset 0.94 mV), the divider
at tt and ss, the detector at tt and ss, and the line's loop gain at vdd/2.

## Long benches with doubled wire loads

`loop`, `agree`, `model`, `rxdd` and `rx` ran at tt with every wire load doubled (`tt_w2`), and `noise` at ss
(`ss_w2`, the only corner that its row reads), each once, by `python3 -m gastrel.margins margins --benches BENCH
--cases CASE --base-run ... --base-label "whole sign-off run of 951a48d"`, on commit 09c51ce. `loop`, `agree`
and `model` ran their fit one deck at a time (`GASTREL_JOBS=1`). The 1× figures are those of the whole sign-off
run of 951a48d at the same corner; the blocks are the same in both commits. Every figure is schematic
(transistors in ngspice, pre-layout); `model`'s figures and the model's side of `agree` come from the
behavioural model fitted to schematic decks at the same corner and settings.

| bench | case | row: figure (limit) | 1×, whole sign-off run of 951a48d | 2× | verdict | cause, where missed | wall s |
|---|---|---|---|---|---|---|---|
| `loop` | tt_w2 | lock_tt, lock_corners: `locked` (1); static_phase_error: `spe_ps` (≤ 5); duty_loop: `duty_err_max_pct` (≤ 1.5); power, power_stretch: `power_mw` (≤ 4, ≤ 2.5); lock_1g6: `locked_1g6` (1) | 1; 0.939 ps; 0.097 %; 1.066 mW; 1 | no figure (run void) | missed | the model's fit stops before the calibration; past it, the model's calibration fails at 3.2 GHz (see below) | 883 |
| `agree` | tt_w2 | model_agreement: `step_err_pct` (≤ 20 % of the step) | 5.7 % | no figure (run void) | missed | the model's fit stops (see below) | 794 |
| `model` | tt_w2 | model_cold_start: `model_cold_start_ok` (≥ 2); model_drift: `c32_drift_held` (1) | 2; 1 | no figure (run void) | missed | the model's fit stops (see below) | 902 |
| `rxdd` | tt_w2 | duty_rxdd: `duty_err_pct` (≤ 1.5 % of T) | 0.179 % (1.6 GHz; 0.065 % at 3.2 GHz) | 0.589 % (3.2 GHz; 0.174 % at 1.6 GHz) | met | | 984 |
| `rx` | tt_w2 | rx_dead: `rx_dead_cases` (0); rx_trim_range: `rx_range_min_pct` (≥ 13); rx_trim_step: `rx_step_worst_pct` (≤ 0.4); rx_trim_monotonic: `rx_monotonic` (1); rx_glitch_ckf: `rx_ckf_extra_edges` (0); rx_glitch_gate: `rx_gate_runt` (0) | 0; 13.96 %; 0.315 %; 1; 0; 0 | 0; 14.12 %; 0.358 %; 1; 0; 0 | met | | 501 |
| `noise` | ss_w2 | random_jitter: `rj_ps` (≤ 0.8 ps rms); shares `rj_line_ps`, `rj_regen_ps`, `rj_rx_ps`, `rj_bias_cp_ps` (no limit) | 0.797 ps; 0.594, 0.345, 0.218, 0.342 ps | 0.826 ps; 0.544, 0.429, 0.243, 0.377 ps | missed | the regenerator's and the pump's shares grow (see below) | 573 |

What the runs found:

- **The model's fit stops at tt, so `loop`, `agree` and `model` give no figure.** Each ends in
  `FitError: dd: threshold at chop 0 outside 50 +-2.0 % of the source duty` after its block decks, before any
  calibration or transistor loop run. The fit finds the duty detector's threshold by bisecting the source's duty
  between 48 and 52 %, and the kit inverter and the regenerator ahead of the detector add 1.54 % to it with the
  loads doubled (0.77 % at 1×), so the detector turns at 48.03 % at the source, within the bisection's last step,
  which the fit cannot tell from a threshold outside its span. The detector itself works: a copy of the fit's
  detector deck bisecting 47 to 49 % (tt, wscale 2, both chops, schematic) finds it turning at 49.57 % of duty at
  its inputs, against 49.46 % at 1×.
- **Past the fit, the model's calibration fails at 3.2 GHz, and `loop` stops on it.** A copy of the tree whose
  fit bisects 46 to 54 % in six steps ran `loop` at tt with wscale 2 (not a run of the commit; the transistor
  runs are schematic). Its fit puts the detector at 49.61 % and band 0 at 316.1 ps at the window's low end
  (2/7 of vdd; 245.1 ps at 1×), longer than the 312.5 ps period, so the logic raises cal_fail at 170 ns in band 0
  and never locks. The calibration takes a run without cal_done for a crash (`cal_3p2g: 0 stop conditions met,
  2 expected`), so the bench printed nothing, not even `locked = 0`. Its 1.6 GHz transistor run had finished;
  judged from its data by the bench's own code it locks (band 3, code 42; static phase error 0.802 ps, duty
  error 2.76 % of T) against band 4, code 38, 0.394 ps and 3.63 % at 1×. `rxdd` (tt, wscale 2) finds band 0 at
  311.5 ps at 0.200 V on transistors, so it holds 3.2 GHz only between the window's end and the lower search
  threshold (vctrl 0.202 V against 0.250 V), with `low_margin` set.
- **The random jitter exceeds its limit at ss** (`noise`): 0.826 ps rms against 0.8 (0.797 ps at 1×). The
  regenerator's share grows from 0.345 to 0.429 ps as its edges slow into the doubled loads (in its own bench
  the slew grows from 15.5 to 20.2 ps at tt; its loudest device is now `xreg0.xb1.NMpha`, 0.269 ps), and the
  pump's from 0.151 to 0.206 ps as the PFD's reset pulse, and with it the pump's on-time, grows from 23.6 to
  34.3 ps. The line's share falls from 0.594 to 0.544 ps; the line locks 1.6 GHz in band 2 at 0.382 V (band 4
  at 0.344 V at 1×), and the loop gain moves from 0.178 to 0.198.

What held: the receiver's trim (range 14.1 % of T, worst step 0.358 %, no dead code window, no glitch at the
bands' change) and the DCC search on transistors (`rxdd`). At 3.2 GHz it centres the outputs at 49.4–49.6 % with
code 40 (48 at 1×), the line held at vctrl 0.202 V with `low_margin` set; at 1.6 GHz at 49.97–50.17 % with code
54 (51 at 1×).

## The tables

The [margin tables](margins_tables.md) are generated by the driver from the run folders of this release's runs. The first
holds the doubled wire loads and the second the crossings, both with the 1× figures of the whole sign-off run
of 3d6993c (`BASE_RUN` set to that run's `build/signoff/gastrel`) and the driver's own 1× runs. The third holds
the passives' cases on every deck, with the driver's own 1× runs. Each runs table names,
for every figure's bench and case, the corner, the settings applied, the commit, the wall time and signoff's
exit code (1 when a row is missed), and where the 1× figures came from. Every figure is schematic.
