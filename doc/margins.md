# gastrel — margins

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
and into the generated sections at the end of this guide.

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

The three sections below are generated by the driver from the run folders of this release's runs. The first
holds the doubled wire loads and the second the crossings, both with the 1× figures of the whole sign-off run
of 3d6993c (`BASE_RUN` set to that run's `build/signoff/gastrel`) and the driver's own 1× runs. The third holds
the passives' cases on every deck, with the driver's own 1× runs. Each runs table names,
for every figure's bench and case, the corner, the settings applied, the commit, the wall time and signoff's
exit code (1 when a row is missed), and where the 1× figures came from. Every figure is schematic.

<!-- generated: margins -->
Generated by `python3 -m gastrel.margins margins` from the run folders under `build/margins/` and `build/base/` and whole sign-off run of 3d6993c; do not edit by hand.

### Runs

| bench | case | corner, settings | run: commit, wall s, exit | 1x base run |
|---|---|---|---|---|
| dline | tt_w2 | tt wscale=2 | cd658e2, 387, 1 | whole sign-off run of 3d6993c |
| pdcp | tt_w2 | tt wscale=2 | cd658e2, 308, 0 | whole sign-off run of 3d6993c |
| regen | tt_w2 | tt wscale=2 | 74bcbad, 78, 0 | whole sign-off run of 3d6993c |
| div | tt_w2 | tt wscale=2 | 71227bf, 51, 0 | own 1x run, commit 71227bf, 46 s |
| bias | tt_w2 | tt wscale=2 | 71227bf, 22, 0 | own 1x run, commit 71227bf, 18 s |
| dd | tt_w2 | tt wscale=2 | 71227bf, 118, 0 | own 1x run, commit 71227bf, 128 s |
| samp | tt_w2 | tt wscale=2 | 71227bf, 81, 0 | own 1x run, commit 71227bf, 82 s |
| vmon | tt_w2 | tt wscale=2 | 71227bf, 89, 0 | whole sign-off run of 3d6993c |
| enable | tt_w2 | tt wscale=2 | 71227bf, 214, 0 | whole sign-off run of 3d6993c |
| dline | ss_w2 | ss wscale=2 | cd658e2, 380, 1 | whole sign-off run of 3d6993c |
| pdcp | ss_w2 | ss wscale=2 | cd658e2, 336, 0 | whole sign-off run of 3d6993c |
| regen | ss_w2 | ss wscale=2 | 74bcbad, 77, 0 | whole sign-off run of 3d6993c |
| div | ss_w2 | ss wscale=2 | 71227bf, 46, 0 | own 1x run, commit fae0548, 46 s |
| bias | ss_w2 | ss wscale=2 | 71227bf, 24, 0 | own 1x run, commit fae0548, 24 s |
| dd | ss_w2 | ss wscale=2 | 71227bf, 129, 0 | own 1x run, commit fae0548, 161 s |
| samp | ss_w2 | ss wscale=2 | 71227bf, 70, 0 | own 1x run, commit fae0548, 83 s |
| vmon | ss_w2 | ss wscale=2 | 71227bf, 87, 0 | whole sign-off run of 3d6993c |
| enable | ss_w2 | ss wscale=2 | cd658e2, 198, 1 | whole sign-off run of 3d6993c |
| dline | ff_w2 | ff wscale=2 | cd658e2, 328, 1 | whole sign-off run of 3d6993c |
| pdcp | ff_w2 | ff wscale=2 | cd658e2, 324, 1 | whole sign-off run of 3d6993c |
| regen | ff_w2 | ff wscale=2 | 74bcbad, 72, 0 | whole sign-off run of 3d6993c |
| div | ff_w2 | ff wscale=2 | 71227bf, 8, 1 | own 1x run, commit fae0548, 8 s |
| bias | ff_w2 | ff wscale=2 | 71227bf, 25, 0 | own 1x run, commit fae0548, 23 s |
| dd | ff_w2 | ff wscale=2 | 71227bf, 144, 0 | own 1x run, commit fae0548, 164 s |
| samp | ff_w2 | ff wscale=2 | 71227bf, 6, 1 | own 1x run, commit fae0548, 6 s |
| vmon | ff_w2 | ff wscale=2 | 71227bf, 105, 0 | whole sign-off run of 3d6993c |
| enable | ff_w2 | ff wscale=2 | cd658e2, 193, 1 | whole sign-off run of 3d6993c |

### Figures

#### tt_w2: tt, every wire load doubled (wscale = 2)

| bench | figure | row (limit) | 1x at tt | tt_w2 | move | verdict |
|---|---|---|---|---|---|---|
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.01949 | 0.03804 | +0.0186 (+95.2 %) | pass |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1258 | 0.1628 | +0.0371 (+29.5 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2683 | 0.2955 | +0.0272 (+10.1 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 20.16 | 19.95 | -0.204 (-1.0 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.21 | 1.094 | -0.116 (-9.6 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 3.804 | 2.941 | -0.863 (-22.7 %) | **FAIL** |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 71.64 | 75.04 | +3.39 (+4.7 %) | pass |
| dline | `op_band_3g2` |  | 0 | -1 | -1 |  |
| dline | `op_vctrl_3g2` |  | 0.3456 | -1 | -1.35 (-389.3 %) |  |
| dline | `op_band_1g6` |  | 4 | 3 | -1 (-25.0 %) |  |
| dline | `op_vctrl_1g6` |  | 0.4335 | 0.4198 | -0.0137 (-3.2 %) |  |
| dline | `i_cp_ua` |  | 9.908e-05 | 9.908e-05 | +0 (+0.0 %) |  |
| dline | `g_search_min` |  | 0.09646 | 0.1236 | +0.0271 (+28.1 %) |  |
| dline | `g_search_max` |  | 0.3542 | 0.3904 | +0.0362 (+10.2 %) |  |
| dline | `k_dl_b0` |  | 634.6 | 821.7 | +187 (+29.5 %) |  |
| dline | `g_b0` |  | 0.1258 | 0.1628 | +0.0371 (+29.5 %) |  |
| dline | `duty_shift_b0_pct` |  | -0.01949 | -0.03804 | -0.0186 (-95.2 %) |  |
| dline | `k_dl_b1` |  | 742.6 | 895.7 | +153 (+20.6 %) |  |
| dline | `g_b1` |  | 0.1472 | 0.1775 | +0.0303 (+20.6 %) |  |
| dline | `duty_shift_b1_pct` |  | -0.007974 | -0.02473 | -0.0168 (-210.2 %) |  |
| dline | `k_dl_b2` |  | 840.7 | 1011 | +171 (+20.3 %) |  |
| dline | `g_b2` |  | 0.1666 | 0.2004 | +0.0338 (+20.3 %) |  |
| dline | `duty_shift_b2_pct` |  | -0.008839 | -0.02249 | -0.0137 (-154.5 %) |  |
| dline | `k_dl_b3` |  | 929.1 | 1088 | +159 (+17.1 %) |  |
| dline | `g_b3` |  | 0.1841 | 0.2157 | +0.0316 (+17.1 %) |  |
| dline | `duty_shift_b3_pct` |  | -0.006188 | -0.01546 | -0.00927 (-149.8 %) |  |
| dline | `k_dl_b4` |  | 1062 | 1229 | +166 (+15.7 %) |  |
| dline | `g_b4` |  | 0.2105 | 0.2435 | +0.033 (+15.7 %) |  |
| dline | `duty_shift_b4_pct` |  | -0.0132 | -0.02089 | -0.00769 (-58.3 %) |  |
| dline | `k_dl_b5` |  | 1156 | 1308 | +152 (+13.2 %) |  |
| dline | `g_b5` |  | 0.229 | 0.2592 | +0.0302 (+13.2 %) |  |
| dline | `duty_shift_b5_pct` |  | -0.01105 | -0.01549 | -0.00443 (-40.1 %) |  |
| dline | `k_dl_b6` |  | 1263 | 1412 | +150 (+11.9 %) |  |
| dline | `g_b6` |  | 0.2502 | 0.2799 | +0.0297 (+11.9 %) |  |
| dline | `duty_shift_b6_pct` |  | -0.0129 | -0.01706 | -0.00416 (-32.2 %) |  |
| dline | `k_dl_b7` |  | 1354 | 1491 | +137 (+10.1 %) |  |
| dline | `g_b7` |  | 0.2683 | 0.2955 | +0.0272 (+10.1 %) |  |
| dline | `duty_shift_b7_pct` |  | -0.01126 | -0.01317 | -0.00191 (-17.0 %) |  |
| dline | `dly_b0_slo_ps` |  | 262.9 | 340 | +77.1 (+29.3 %) |  |
| dline | `dly_b0_shi_ps` |  | 395.7 | 509.5 | +114 (+28.8 %) |  |
| dline | `dly_b1_slo_ps` |  | 298.7 | 371 | +72.3 (+24.2 %) |  |
| dline | `dly_b1_shi_ps` |  | 449.7 | 556.9 | +107 (+23.8 %) |  |
| dline | `dly_b2_slo_ps` |  | 341.5 | 413.2 | +71.7 (+21.0 %) |  |
| dline | `dly_b2_shi_ps` |  | 515.1 | 620.8 | +106 (+20.5 %) |  |
| dline | `dly_b3_slo_ps` |  | 378.4 | 444.4 | +66 (+17.4 %) |  |
| dline | `dly_b3_shi_ps` |  | 570.8 | 668.7 | +97.9 (+17.2 %) |  |
| dline | `dly_b4_slo_ps` |  | 429.9 | 500.4 | +70.5 (+16.4 %) |  |
| dline | `dly_b4_shi_ps` |  | 648.2 | 752.9 | +105 (+16.2 %) |  |
| dline | `dly_b5_slo_ps` |  | 466.7 | 532.1 | +65.4 (+14.0 %) |  |
| dline | `dly_b5_shi_ps` |  | 704.1 | 801.1 | +97 (+13.8 %) |  |
| dline | `dly_b6_slo_ps` |  | 510.8 | 574.8 | +64 (+12.5 %) |  |
| dline | `dly_b6_shi_ps` |  | 770.3 | 865.4 | +95.2 (+12.4 %) |  |
| dline | `dly_b7_slo_ps` |  | 548 | 606.3 | +58.3 (+10.6 %) |  |
| dline | `dly_b7_shi_ps` |  | 826.4 | 913.8 | +87.4 (+10.6 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.01893 | 0.01897 | +3.28e-05 (+0.2 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.02629 | 0.02564 | -0.000654 (-2.5 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.1509 | 0.1509 | +0 (+0.0 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 0 | 0 | +0 |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5199 / 0.5199 | 0.5199 / 0.5199 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_iup_ua` |  | 97.41 | 97.41 | +0 (+0.0 %) |  |
| pdcp | `cp_idn_ua` |  | 97.15 | 97.15 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 19.92 | 19.92 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.1731 / 0.1731 | 0.1731 / 0.1731 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_mismatch_pct` |  | 0.7441 | 0.7441 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 26.91 | 26.91 | +0 (+0.0 %) |  |
| pdcp | `cp_leak_na` |  | 0.1943 | 0.1943 | +0 (+0.0 %) |  |
| pdcp | `pfd_reset_ps` |  | 20.38 | 27.73 | +7.35 (+36.1 %) |  |
| pdcp | `cp_power_uw` |  | 16.67 | 18.5 | +1.84 (+11.0 %) |  |
| pdcp | `pfd_power_uw` |  | 10.08 | 14.19 | +4.11 (+40.8 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 2.011 | 2.191 | +0.179 (+8.9 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.5533 | 0.6991 | +0.146 (+26.3 %) |  |
| pdcp | `pdcp_q_0_fc` |  | 0.04101 | 0.1861 | +0.145 (+353.9 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.4647 | -0.3229 | +0.142 (+30.5 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -1.922 | -1.799 | +0.123 (+6.4 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.09834 | -0.09975 | -0.00141 (-1.4 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1018 | -0.1022 | -0.000398 (-0.4 %) |  |
| pdcp | `pdcp_offset_ps` |  | 0.4354 | 1.84 | +1.4 (+322.6 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.5189 | 0.519 | +3.3e-05 (+0.0 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | -0.0395 | 0.028 | +0.0675 (+170.9 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5639 | 0.5745 | +0.0106 (+1.9 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.1737 | 0.1744 | +0.000654 (+0.4 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.8766 | -1.065 | -0.188 (-21.5 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1229 | 0.111 | -0.012 (-9.7 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.007 | 0.005 | -0.002 (-28.6 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0.01 / 0.01 | 0.01 / 0.01 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 53.27 / 53.35 | 53.12 / 53.1 | -0.153 (-0.3 %) / -0.256 (-0.5 %) |  |
| regen | `regen_first_pulse_pct` |  | 48.62 / 49.24 | 47.61 / 49.07 | -1.02 (-2.1 %) / -0.17 (-0.3 %) |  |
| regen | `regen_ck_slew_ps` |  | 42.88 / 64.79 | 56.46 / 76.4 | +13.6 (+31.7 %) / +11.6 (+17.9 %) |  |
| regen | `regen_tpr_ps` |  | 47.31 / 50.34 | 63.14 / 66.82 | +15.8 (+33.5 %) / +16.5 (+32.7 %) |  |
| regen | `regen_tpf_ps` |  | 49.07 / 51.76 | 67.12 / 69.76 | +18.1 (+36.8 %) / +18 (+34.8 %) |  |
| regen | `regen_slew_ps` |  | 15.52 / 15.53 | 20.18 / 20.17 | +4.65 (+30.0 %) / +4.65 (+29.9 %) |  |
| regen | `regen_duty_dist_pct` |  | 0.5626 / 0.2278 | 1.274 / 0.47 | +0.711 (+126.4 %) / +0.242 (+106.3 %) |  |
| regen | `regen_power_uw` |  | 105.3 / 53.89 | 138.8 / 70.54 | +33.5 (+31.8 %) / +16.7 (+30.9 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 73.54 / 73.44 | 72.76 / 72.76 | -0.782 (-1.1 %) / -0.685 (-0.9 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 3.195 / 0.464 | — |  |
| div | `div_ratio_16` | bench check (= 8 ± 0.01) | 8 | 8 | -1e-05 (-0.0 %) | pass |
| div | `div_ratio_32` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_40` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_duty_pct_32` |  | 49.47 | 49.13 | -0.342 (-0.7 %) |  |
| div | `div_start_ck_32` |  | 0.2725 | 0.3849 | +0.112 (+41.2 %) |  |
| div | `div_duty_pct_16` |  | 49.73 | 49.56 | -0.173 (-0.3 %) |  |
| div | `div_start_ck_16` |  | 0.5725 | 0.6306 | +0.0581 (+10.2 %) |  |
| div | `div_duty_pct_40` |  | 49.35 | 48.92 | -0.426 (-0.9 %) |  |
| div | `div_start_ck_40` |  | 0.4308 | 0.5759 | +0.145 (+33.7 %) |  |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.064 | 2.064 | +0 (+0.0 %) |  |
| bias | `bias_power_uw` |  | 261.7 | 261.7 | +0 (+0.0 %) |  |
| bias | `bias_vbn_mid` |  | 0.3189 | 0.3189 | +0 (+0.0 %) |  |
| bias | `bias_vbp_mid` |  | 0.3845 | 0.3845 | +0 (+0.0 %) |  |
| bias | `bias_vbn_lo` |  | 0.339 | 0.339 | +0 (+0.0 %) |  |
| bias | `bias_vbn_hi` |  | 0.2972 | 0.2972 | +0 (+0.0 %) |  |
| bias | `bias_vbp_lo` |  | 0.3651 | 0.3651 | +0 (+0.0 %) |  |
| bias | `bias_vbp_hi` |  | 0.4062 | 0.4062 | +0 (+0.0 %) |  |
| bias | `bias_pole_ghz` |  | 8.778 | 8.831 | +0.0526 (+0.6 %) |  |
| bias | `bias_settle_ps` |  | 37.08 | 37.02 | -0.054 (-0.1 %) |  |
| bias | `bias_start_ns` |  | 4.348 | 4.227 | -0.121 (-2.8 %) |  |
| dd | `dd_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_out_48_c0` |  | 0 | 0 | +0 |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 0 | +0 |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| samp | `samp_flags_ok` | bench check (= 1) | 1 | 0 | -1 (-100.0 %) | **FAIL** |
| samp | `samp_delta_early_ps` |  | 15.5 | 9.5 | -6 (-38.7 %) |  |
| samp | `samp_delta_late_ps` |  | 19.5 | 12.5 | -7 (-35.9 %) |  |
| samp | `samp_h1` |  | 0 | 0 | +0 |  |
| samp | `samp_h3` |  | 1 | 1 | +0 (+0.0 %) |  |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.0644 | 0.943 | +0.879 (+1364.3 %) | pass |
| vmon | `vmon_lo_v` |  | 0.1999 / 0.1999 | 0.2009 / 0.2009 | +0.000998 (+0.5 %) / +0.000998 (+0.5 %) |  |
| vmon | `vmon_slo_v` |  | 0.2499 / 0.2499 | 0.2509 / 0.2509 | +0.001 (+0.4 %) / +0.001 (+0.4 %) |  |
| vmon | `vmon_shi_v` |  | 0.45 / 0.45 | 0.45 / 0.45 | +2.19e-05 (+0.0 %) / +2.2e-05 (+0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.5 / 0.5 | 0.5 / 0.5 | +2.37e-05 (+0.0 %) / +2.3e-05 (+0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | -0.0552 | 0.943 | +0.998 (+1808.3 %) |  |
| vmon | `vmon_slo_off_mv` |  | -0.0644 | 0.9369 | +1 (+1554.8 %) |  |
| vmon | `vmon_shi_off_mv` |  | 0.0259 | 0.0478 | +0.0219 (+84.6 %) |  |
| vmon | `vmon_hi_off_mv` |  | 0.0155 | 0.0392 | +0.0237 (+152.9 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 0 | +0 | pass |
| enable | `enable_min_pulse_pct` |  | 50.36 | 45.11 | -5.25 (-10.4 %) |  |
| logic | (not run) | | | | | not run: no corner parameter reaches the logic's bench (no_corners), so wscale and the crossings don't apply |
| rx | (not run) | | | | | not run: about 800 s a corner on two ngspice processes; its passives' crossings ran instead |
| loop | (not run) | | | | | not run: about 2000 s a corner (whole sign-off run of 3d6993c) |
| agree | (not run) | | | | | not run: about 1600 s a corner; it reruns the model's fit |
| model | (not run) | | | | | not run: about 1600 s a corner (the model's fit and cold starts) |
| rxdd | (not run) | | | | | not run: about 1200 s a corner on two ngspice processes |
| noise | (not run) | | | | | not run: about 750 s at ss on two ngspice processes (an estimate) |

2 failures in tt_w2.

#### ss_w2: ss, every wire load doubled (wscale = 2)

| bench | figure | row (limit) | 1x at ss | ss_w2 | move | verdict |
|---|---|---|---|---|---|---|
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08427 | 0.07427 | -0.01 (-11.9 %) | pass |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1072 | 0.1372 | +0.03 (+27.9 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2418 | 0.266 | +0.0241 (+10.0 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 14.65 | 14.43 | -0.224 (-1.5 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.08 | 0.9778 | -0.102 (-9.4 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 3.247 | 2.48 | -0.767 (-23.6 %) | **FAIL** |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 53.32 | 61.92 | +8.6 (+16.1 %) | pass |
| dline | `op_band_3g2` |  | 0 | -1 | -1 |  |
| dline | `op_vctrl_3g2` |  | 0.249 | -1 | -1.25 (-501.7 %) |  |
| dline | `op_band_1g6` |  | 4 | 2 | -2 (-50.0 %) |  |
| dline | `op_vctrl_1g6` |  | 0.3578 | 0.3877 | +0.0299 (+8.4 %) |  |
| dline | `i_cp_ua` |  | 0.0001074 | 0.0001074 | +0 (+0.0 %) |  |
| dline | `g_search_min` |  | 0.07681 | 0.09944 | +0.0226 (+29.5 %) |  |
| dline | `g_search_max` |  | 0.3171 | 0.3484 | +0.0313 (+9.9 %) |  |
| dline | `k_dl_b0` |  | 549.4 | 702.9 | +154 (+27.9 %) |  |
| dline | `g_b0` |  | 0.1072 | 0.1372 | +0.03 (+27.9 %) |  |
| dline | `duty_shift_b0_pct` |  | 0.08427 | 0.07427 | -0.01 (-11.9 %) |  |
| dline | `k_dl_b1` |  | 637.5 | 786.4 | +149 (+23.4 %) |  |
| dline | `g_b1` |  | 0.1244 | 0.1535 | +0.0291 (+23.4 %) |  |
| dline | `duty_shift_b1_pct` |  | 0.07197 | 0.07066 | -0.00132 (-1.8 %) |  |
| dline | `k_dl_b2` |  | 738 | 893.6 | +156 (+21.1 %) |  |
| dline | `g_b2` |  | 0.1441 | 0.1744 | +0.0304 (+21.1 %) |  |
| dline | `duty_shift_b2_pct` |  | 0.05336 | 0.05625 | +0.00289 (+5.4 %) |  |
| dline | `k_dl_b3` |  | 829.9 | 972.4 | +142 (+17.2 %) |  |
| dline | `g_b3` |  | 0.162 | 0.1898 | +0.0278 (+17.2 %) |  |
| dline | `duty_shift_b3_pct` |  | 0.04388 | 0.05209 | +0.0082 (+18.7 %) |  |
| dline | `k_dl_b4` |  | 955.6 | 1103 | +147 (+15.4 %) |  |
| dline | `g_b4` |  | 0.1865 | 0.2153 | +0.0287 (+15.4 %) |  |
| dline | `duty_shift_b4_pct` |  | 0.05199 | 0.05078 | -0.00122 (-2.3 %) |  |
| dline | `k_dl_b5` |  | 1045 | 1181 | +137 (+13.1 %) |  |
| dline | `g_b5` |  | 0.204 | 0.2306 | +0.0267 (+13.1 %) |  |
| dline | `duty_shift_b5_pct` |  | 0.04574 | 0.04833 | +0.00259 (+5.7 %) |  |
| dline | `k_dl_b6` |  | 1149 | 1284 | +134 (+11.7 %) |  |
| dline | `g_b6` |  | 0.2243 | 0.2506 | +0.0263 (+11.7 %) |  |
| dline | `duty_shift_b6_pct` |  | 0.0382 | 0.03985 | +0.00165 (+4.3 %) |  |
| dline | `k_dl_b7` |  | 1239 | 1362 | +124 (+10.0 %) |  |
| dline | `g_b7` |  | 0.2418 | 0.266 | +0.0241 (+10.0 %) |  |
| dline | `duty_shift_b7_pct` |  | 0.03476 | 0.03855 | +0.00379 (+10.9 %) |  |
| dline | `dly_b0_slo_ps` |  | 308 | 403.2 | +95.2 (+30.9 %) |  |
| dline | `dly_b0_shi_ps` |  | 413.7 | 539.2 | +125 (+30.3 %) |  |
| dline | `dly_b1_slo_ps` |  | 355.2 | 444.4 | +89.2 (+25.1 %) |  |
| dline | `dly_b1_shi_ps` |  | 477.9 | 595.9 | +118 (+24.7 %) |  |
| dline | `dly_b2_slo_ps` |  | 412.5 | 500.1 | +87.6 (+21.2 %) |  |
| dline | `dly_b2_shi_ps` |  | 554.8 | 671.6 | +117 (+21.1 %) |  |
| dline | `dly_b3_slo_ps` |  | 461.3 | 542.2 | +80.9 (+17.5 %) |  |
| dline | `dly_b3_shi_ps` |  | 621.3 | 729.5 | +108 (+17.4 %) |  |
| dline | `dly_b4_slo_ps` |  | 528.4 | 613.5 | +85.1 (+16.1 %) |  |
| dline | `dly_b4_shi_ps` |  | 712.3 | 828.4 | +116 (+16.3 %) |  |
| dline | `dly_b5_slo_ps` |  | 577.3 | 654.1 | +76.8 (+13.3 %) |  |
| dline | `dly_b5_shi_ps` |  | 779.6 | 886.9 | +107 (+13.8 %) |  |
| dline | `dly_b6_slo_ps` |  | 633.3 | 706.2 | +72.9 (+11.5 %) |  |
| dline | `dly_b6_shi_ps` |  | 858.4 | 963.9 | +105 (+12.3 %) |  |
| dline | `dly_b7_slo_ps` |  | 679.8 | 744.3 | +64.6 (+9.5 %) |  |
| dline | `dly_b7_shi_ps` |  | 926.1 | 1023 | +96.6 (+10.4 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.0248 | 0.02478 | -1.95e-05 (-0.1 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.03197 | 0.03187 | -0.000101 (-0.3 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.2278 | 0.2278 | +0 (+0.0 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 0 | 0 | +0 |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5 / 0.5 | 0.5 / 0.5 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_iup_ua` |  | 96.79 | 96.79 | +0 (+0.0 %) |  |
| pdcp | `cp_idn_ua` |  | 96.79 | 96.79 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 24.98 | 24.98 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.1571 / 0.1571 | 0.1571 / 0.1571 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_mismatch_pct` |  | 1.176 | 1.176 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 32.93 | 32.93 | +0 (+0.0 %) |  |
| pdcp | `cp_leak_na` |  | 1.19 | 1.19 | +0 (+0.0 %) |  |
| pdcp | `pfd_reset_ps` |  | 27.41 | 37.79 | +10.4 (+37.9 %) |  |
| pdcp | `cp_power_uw` |  | 16.31 | 18.59 | +2.28 (+14.0 %) |  |
| pdcp | `pfd_power_uw` |  | 8.809 | 12.44 | +3.63 (+41.2 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 2.097 | 2.286 | +0.189 (+9.0 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.6052 | 0.7752 | +0.17 (+28.1 %) |  |
| pdcp | `pdcp_q_0_fc` |  | 0.08899 | 0.2633 | +0.174 (+195.9 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.4209 | -0.2452 | +0.176 (+41.7 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -1.91 | -1.741 | +0.17 (+8.9 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.1002 | -0.1007 | -0.000481 (-0.5 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1026 | -0.102 | +0.000569 (+0.6 %) |  |
| pdcp | `pdcp_offset_ps` |  | 0.8979 | 2.597 | +1.7 (+189.2 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.4998 | 0.4998 | -1.9e-05 (-0.0 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | 0.0005 | -0.012 | -0.0125 (-2500.0 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5463 | 0.5569 | +0.0105 (+1.9 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.158 | 0.1581 | +0.000101 (+0.1 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.0518 | 0.0572 | +0.109 (+210.4 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1027 | 0.08963 | -0.013 (-12.7 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.015 | 0.014 | -0.001 (-6.7 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0.27 / 0.27 | 0.27 / 0.27 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 77.19 / 77.18 | 76.37 / 76.43 | -0.817 (-1.1 %) / -0.749 (-1.0 %) |  |
| regen | `regen_first_pulse_pct` |  | 47.17 / 48.66 | 44.62 / 48.14 | -2.56 (-5.4 %) / -0.525 (-1.1 %) |  |
| regen | `regen_ck_slew_ps` |  | 48.37 / 77.18 | 64.5 / 90.74 | +16.1 (+33.3 %) / +13.6 (+17.6 %) |  |
| regen | `regen_tpr_ps` |  | 64.77 / 69.58 | 87.48 / 93.66 | +22.7 (+35.1 %) / +24.1 (+34.6 %) |  |
| regen | `regen_tpf_ps` |  | 60.97 / 64.21 | 84.59 / 87.82 | +23.6 (+38.8 %) / +23.6 (+36.8 %) |  |
| regen | `regen_slew_ps` |  | 22.22 / 22.23 | 29.21 / 29.21 | +6.98 (+31.4 %) / +6.98 (+31.4 %) |  |
| regen | `regen_duty_dist_pct` |  | -1.218 / -0.8601 | -0.9239 / -0.9344 | +0.294 (+24.1 %) / -0.0743 (-8.6 %) |  |
| regen | `regen_power_uw` |  | 94.14 / 49.2 | 125.4 / 64.7 | +31.2 (+33.2 %) / +15.5 (+31.5 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 119.9 / 119.8 | 116.8 / 116.6 | -3.19 (-2.7 %) / -3.22 (-2.7 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 5.066 / 0.79 | — |  |
| div | `div_ratio_16` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_32` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_40` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_duty_pct_32` |  | 49.14 | 48.62 | -0.516 (-1.0 %) |  |
| div | `div_start_ck_32` |  | 0.384 | 0.5472 | +0.163 (+42.5 %) |  |
| div | `div_duty_pct_16` |  | 49.56 | 49.3 | -0.263 (-0.5 %) |  |
| div | `div_start_ck_16` |  | 0.6296 | 0.7138 | +0.0842 (+13.4 %) |  |
| div | `div_duty_pct_40` |  | 48.93 | 48.29 | -0.64 (-1.3 %) |  |
| div | `div_start_ck_40` |  | 0.5735 | 0.7834 | +0.21 (+36.6 %) |  |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.237 | 2.237 | +0 (+0.0 %) |  |
| bias | `bias_power_uw` |  | 220.5 | 220.5 | +0 (+0.0 %) |  |
| bias | `bias_vbn_mid` |  | 0.309 | 0.309 | +0 (+0.0 %) |  |
| bias | `bias_vbp_mid` |  | 0.3806 | 0.3806 | +0 (+0.0 %) |  |
| bias | `bias_vbn_lo` |  | 0.3266 | 0.3266 | +0 (+0.0 %) |  |
| bias | `bias_vbn_hi` |  | 0.2876 | 0.2876 | +0 (+0.0 %) |  |
| bias | `bias_vbp_lo` |  | 0.3625 | 0.3625 | +0 (+0.0 %) |  |
| bias | `bias_vbp_hi` |  | 0.4032 | 0.4032 | +0 (+0.0 %) |  |
| bias | `bias_pole_ghz` |  | 6.646 | 6.678 | +0.0319 (+0.5 %) |  |
| bias | `bias_settle_ps` |  | 49.15 | 49.12 | -0.0375 (-0.1 %) |  |
| bias | `bias_start_ns` |  | 4.192 | 4.103 | -0.0889 (-2.1 %) |  |
| dd | `dd_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_out_48_c0` |  | 0 | 0 | +0 |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 0 | +0 |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| samp | `samp_flags_ok` | bench check (= 1) | 0 | 1 | +1 | pass |
| samp | `samp_delta_early_ps` |  | 28.5 | 13.5 | -15 (-52.6 %) |  |
| samp | `samp_delta_late_ps` |  | 26.5 | 16.5 | -10 (-37.7 %) |  |
| samp | `samp_h1` |  | 0 | 0 | +0 |  |
| samp | `samp_h3` |  | 1 | 1 | +0 (+0.0 %) |  |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.8884 | 0.9001 | +0.0117 (+1.3 %) | pass |
| vmon | `vmon_lo_v` |  | 0.1899 / 0.1899 | 0.1909 / 0.1909 | +0.001 (+0.5 %) / +0.001 (+0.5 %) |  |
| vmon | `vmon_slo_v` |  | 0.2384 / 0.2384 | 0.2384 / 0.2384 | +7.1e-06 (+0.0 %) / +7e-06 (+0.0 %) |  |
| vmon | `vmon_shi_v` |  | 0.4276 / 0.4276 | 0.4276 / 0.4276 | +2.81e-05 (+0.0 %) / +2.8e-05 (+0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.475 / 0.475 | 0.4751 / 0.4751 | +2.78e-05 (+0.0 %) / +2.8e-05 (+0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | -0.1026 | 0.9001 | +1 (+977.3 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.8884 | 0.8955 | +0.0071 (+0.8 %) |  |
| vmon | `vmon_shi_off_mv` |  | 0.0509 | 0.079 | +0.0281 (+55.2 %) |  |
| vmon | `vmon_hi_off_mv` |  | 0.0443 | 0.0721 | +0.0278 (+62.8 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 8 | +8 | **FAIL** |
| enable | `enable_min_pulse_pct` |  | 53.59 | 51.5 | -2.09 (-3.9 %) |  |
| logic | (not run) | | | | | not run: no corner parameter reaches the logic's bench (no_corners), so wscale and the crossings don't apply |
| rx | (not run) | | | | | not run: about 800 s a corner on two ngspice processes; its passives' crossings ran instead |
| loop | (not run) | | | | | not run: about 2000 s a corner (whole sign-off run of 3d6993c) |
| agree | (not run) | | | | | not run: about 1600 s a corner; it reruns the model's fit |
| model | (not run) | | | | | not run: about 1600 s a corner (the model's fit and cold starts) |
| rxdd | (not run) | | | | | not run: about 1200 s a corner on two ngspice processes |
| noise | (not run) | | | | | not run: about 750 s at ss on two ngspice processes (an estimate) |

2 failures in ss_w2.

#### ff_w2: ff, every wire load doubled (wscale = 2)

| bench | figure | row (limit) | 1x at ff | ff_w2 | move | verdict |
|---|---|---|---|---|---|---|
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08654 | 0.1044 | +0.0179 (+20.7 %) | **FAIL** |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1534 | 0.1924 | +0.0389 (+25.4 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2904 | 0.3203 | +0.0299 (+10.3 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 23.42 | 23.25 | -0.164 (-0.7 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.448 | 1.308 | -0.14 (-9.7 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 4.464 | 3.513 | -0.951 (-21.3 %) | pass |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 79.81 | 81.27 | +1.46 (+1.8 %) | pass |
| dline | `op_band_3g2` |  | 0 | 0 | +0 |  |
| dline | `op_vctrl_3g2` |  | 0.4151 | 0.3097 | -0.105 (-25.4 %) |  |
| dline | `op_band_1g6` |  | 6 | 4 | -2 (-33.3 %) |  |
| dline | `op_vctrl_1g6` |  | 0.4573 | 0.4603 | +0.00306 (+0.7 %) |  |
| dline | `i_cp_ua` |  | 0.000108 | 0.000108 | +0 (+0.0 %) |  |
| dline | `g_search_min` |  | 0.1123 | 0.1413 | +0.029 (+25.8 %) |  |
| dline | `g_search_max` |  | 0.3893 | 0.4301 | +0.0408 (+10.5 %) |  |
| dline | `k_dl_b0` |  | 639.3 | 801.5 | +162 (+25.4 %) |  |
| dline | `g_b0` |  | 0.1534 | 0.1924 | +0.0389 (+25.4 %) |  |
| dline | `duty_shift_b0_pct` |  | -0.08654 | -0.1044 | -0.0179 (-20.7 %) |  |
| dline | `k_dl_b1` |  | 699.2 | 869.9 | +171 (+24.4 %) |  |
| dline | `g_b1` |  | 0.1678 | 0.2088 | +0.041 (+24.4 %) |  |
| dline | `duty_shift_b1_pct` |  | -0.07021 | -0.08669 | -0.0165 (-23.5 %) |  |
| dline | `k_dl_b2` |  | 798.1 | 939.5 | +141 (+17.7 %) |  |
| dline | `g_b2` |  | 0.1915 | 0.2255 | +0.034 (+17.7 %) |  |
| dline | `duty_shift_b2_pct` |  | -0.06162 | -0.07781 | -0.0162 (-26.3 %) |  |
| dline | `k_dl_b3` |  | 878.3 | 999.7 | +121 (+13.8 %) |  |
| dline | `g_b3` |  | 0.2108 | 0.2399 | +0.0291 (+13.8 %) |  |
| dline | `duty_shift_b3_pct` |  | -0.05492 | -0.06603 | -0.0111 (-20.2 %) |  |
| dline | `k_dl_b4` |  | 963.6 | 1125 | +161 (+16.7 %) |  |
| dline | `g_b4` |  | 0.2313 | 0.27 | +0.0387 (+16.7 %) |  |
| dline | `duty_shift_b4_pct` |  | -0.05585 | -0.06445 | -0.0086 (-15.4 %) |  |
| dline | `k_dl_b5` |  | 1040 | 1189 | +149 (+14.3 %) |  |
| dline | `g_b5` |  | 0.2496 | 0.2854 | +0.0358 (+14.3 %) |  |
| dline | `duty_shift_b5_pct` |  | -0.0505 | -0.05651 | -0.00601 (-11.9 %) |  |
| dline | `k_dl_b6` |  | 1137 | 1274 | +137 (+12.1 %) |  |
| dline | `g_b6` |  | 0.2728 | 0.3058 | +0.033 (+12.1 %) |  |
| dline | `duty_shift_b6_pct` |  | -0.04861 | -0.05458 | -0.00597 (-12.3 %) |  |
| dline | `k_dl_b7` |  | 1210 | 1335 | +125 (+10.3 %) |  |
| dline | `g_b7` |  | 0.2904 | 0.3203 | +0.0299 (+10.3 %) |  |
| dline | `duty_shift_b7_pct` |  | -0.04524 | -0.04809 | -0.00285 (-6.3 %) |  |
| dline | `dly_b0_slo_ps` |  | 224 | 284.7 | +60.6 (+27.1 %) |  |
| dline | `dly_b0_shi_ps` |  | 361 | 457.2 | +96.2 (+26.6 %) |  |
| dline | `dly_b1_slo_ps` |  | 249.6 | 306.5 | +56.9 (+22.8 %) |  |
| dline | `dly_b1_shi_ps` |  | 403.3 | 492.8 | +89.5 (+22.2 %) |  |
| dline | `dly_b2_slo_ps` |  | 280.6 | 336.3 | +55.7 (+19.8 %) |  |
| dline | `dly_b2_shi_ps` |  | 452.8 | 541.8 | +88.9 (+19.6 %) |  |
| dline | `dly_b3_slo_ps` |  | 306.7 | 358.4 | +51.8 (+16.9 %) |  |
| dline | `dly_b3_shi_ps` |  | 494.8 | 577.9 | +83.1 (+16.8 %) |  |
| dline | `dly_b4_slo_ps` |  | 343.8 | 399.5 | +55.8 (+16.2 %) |  |
| dline | `dly_b4_shi_ps` |  | 555.2 | 643.4 | +88.2 (+15.9 %) |  |
| dline | `dly_b5_slo_ps` |  | 370.2 | 421.7 | +51.5 (+13.9 %) |  |
| dline | `dly_b5_shi_ps` |  | 597.6 | 679.3 | +81.7 (+13.7 %) |  |
| dline | `dly_b6_slo_ps` |  | 402 | 451.9 | +50 (+12.4 %) |  |
| dline | `dly_b6_shi_ps` |  | 648.2 | 728.3 | +80.1 (+12.4 %) |  |
| dline | `dly_b7_slo_ps` |  | 428.2 | 474.3 | +46.1 (+10.8 %) |  |
| dline | `dly_b7_shi_ps` |  | 690.5 | 764.3 | +73.8 (+10.7 %) |  |
| pdcp | (whole bench) | | | run void: row clamp_hi, not measured: 1 of 1 runs gave no value: at ff wscale=2.0, ngspice: doAnalyses: TRAN:  Timestep too small; time = 1.3125e-09, timestep = 6.25e-24: | | **FAIL** |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.02181 | missing | — | **FAIL (missing)** |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.02522 | missing | — | **FAIL (missing)** |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | missing | — | **FAIL (missing)** |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | missing | — | **FAIL (missing)** |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | missing | — | **FAIL (missing)** |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.005 | 0.002 | -0.003 (-60.0 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0 / 0 | 0 / 0 | +0 / +0 |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 39.69 / 39.72 | 39.61 / 39.65 | -0.0869 (-0.2 %) / -0.0693 (-0.2 %) |  |
| regen | `regen_first_pulse_pct` |  | 48.93 / 49.37 | 48.66 / 49.3 | -0.272 (-0.6 %) / -0.0752 (-0.2 %) |  |
| regen | `regen_ck_slew_ps` |  | 38.55 / 54.64 | 49.71 / 64.2 | +11.2 (+29.0 %) / +9.56 (+17.5 %) |  |
| regen | `regen_tpr_ps` |  | 36.01 / 37.82 | 47.1 / 49.22 | +11.1 (+30.8 %) / +11.4 (+30.1 %) |  |
| regen | `regen_tpf_ps` |  | 39.2 / 41.05 | 52.39 / 54.19 | +13.2 (+33.6 %) / +13.1 (+32.0 %) |  |
| regen | `regen_slew_ps` |  | 11.62 / 11.63 | 14.86 / 14.85 | +3.23 (+27.8 %) / +3.22 (+27.7 %) |  |
| regen | `regen_duty_dist_pct` |  | 1.021 / 0.5172 | 1.694 / 0.7945 | +0.673 (+65.9 %) / +0.277 (+53.6 %) |  |
| regen | `regen_power_uw` |  | 124.5 / 63.44 | 161.1 / 81.59 | +36.6 (+29.4 %) / +18.1 (+28.6 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 50.19 / 50.2 | 49.99 / 49.93 | -0.202 (-0.4 %) / -0.277 (-0.6 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 2.446 / 0.474 | — |  |
| div | (whole bench) | | | run void: div ff wscale=2.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 26 more; see bui | | **FAIL** |
| div | `div_ratio_.*` | bench check (= 8 ± 0.01) | missing | missing | — | **FAIL (missing)** |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.25 | 2.25 | +0 (+0.0 %) |  |
| bias | `bias_power_uw` |  | 344 | 344 | +0 (+0.0 %) |  |
| bias | `bias_vbn_mid` |  | 0.3258 | 0.3258 | +0 (+0.0 %) |  |
| bias | `bias_vbp_mid` |  | 0.3975 | 0.3975 | +0 (+0.0 %) |  |
| bias | `bias_vbn_lo` |  | 0.3468 | 0.3468 | +0 (+0.0 %) |  |
| bias | `bias_vbn_hi` |  | 0.3043 | 0.3043 | +0 (+0.0 %) |  |
| bias | `bias_vbp_lo` |  | 0.3786 | 0.3786 | +0 (+0.0 %) |  |
| bias | `bias_vbp_hi` |  | 0.418 | 0.418 | +0 (+0.0 %) |  |
| bias | `bias_pole_ghz` |  | 11.27 | 11.34 | +0.076 (+0.7 %) |  |
| bias | `bias_settle_ps` |  | 28.65 | 28.59 | -0.0591 (-0.2 %) |  |
| bias | `bias_start_ns` |  | 4.517 | 4.454 | -0.0633 (-1.4 %) |  |
| dd | `dd_ok` | bench check (= 1) | 1 | 0 | -1 (-100.0 %) | **FAIL** |
| dd | `dd_out_48_c0` |  | 0 | 1 | +1 |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 1 | +1 |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| samp | (whole bench) | | | run void: samp ff wscale=2.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 15 more; see bu | | **FAIL** |
| samp | `samp_flags_ok` | bench check (= 1) | missing | missing | — | **FAIL (missing)** |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.0252 | 0.0066 | -0.0186 (-73.8 %) | pass |
| vmon | `vmon_lo_v` |  | 0.21 / 0.21 | 0.21 / 0.21 | -1.25e-05 (-0.0 %) / -1.2e-05 (-0.0 %) |  |
| vmon | `vmon_slo_v` |  | 0.2625 / 0.2625 | 0.2625 / 0.2625 | -7e-07 (-0.0 %) / +0 (+0.0 %) |  |
| vmon | `vmon_shi_v` |  | 0.4725 / 0.4725 | 0.4725 / 0.4725 | +1.67e-05 (+0.0 %) / +1.7e-05 (+0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.525 / 0.525 | 0.525 / 0.525 | +3.18e-05 (+0.0 %) / +3.2e-05 (+0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | 0.0172 | 0.0047 | -0.0125 (-72.7 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.0034 | 0.0027 | -0.0007 (-20.6 %) |  |
| vmon | `vmon_shi_off_mv` |  | -0.0202 | -0.0035 | +0.0167 (+82.7 %) |  |
| vmon | `vmon_hi_off_mv` |  | -0.0252 | 0.0066 | +0.0318 (+126.2 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 20 | +20 | **FAIL** |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 3 | +3 | **FAIL** |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 0 | +0 | pass |
| enable | `enable_min_pulse_pct` |  | 45.1 | 35.5 | -9.6 (-21.3 %) |  |
| logic | (not run) | | | | | not run: no corner parameter reaches the logic's bench (no_corners), so wscale and the crossings don't apply |
| rx | (not run) | | | | | not run: about 800 s a corner on two ngspice processes; its passives' crossings ran instead |
| loop | (not run) | | | | | not run: about 2000 s a corner (whole sign-off run of 3d6993c) |
| agree | (not run) | | | | | not run: about 1600 s a corner; it reruns the model's fit |
| model | (not run) | | | | | not run: about 1600 s a corner (the model's fit and cold starts) |
| rxdd | (not run) | | | | | not run: about 1200 s a corner on two ngspice processes |
| noise | (not run) | | | | | not run: about 750 s at ss on two ngspice processes (an estimate) |

14 failures in ff_w2.

<!-- end generated: margins -->

<!-- generated: crossings -->
Generated by `python3 -m gastrel.margins crossings` from the run folders under `build/crossings/` and `build/base/` and whole sign-off run of 3d6993c; do not edit by hand.

### Runs

| bench | case | corner, settings | run: commit, wall s, exit | 1x base run |
|---|---|---|---|---|
| dline | ss_cold | ss temp=-40 | bfcf7cd, 376, 1 | whole sign-off run of 3d6993c |
| rx | ss_cold | ss temp=-40 | 74bcbad, 547, 1 | whole sign-off run of 3d6993c |
| pdcp | ss_cold | ss temp=-40 | fae0548, 229, 1 | whole sign-off run of 3d6993c |
| regen | ss_cold | ss temp=-40 | 74bcbad, 71, 0 | whole sign-off run of 3d6993c |
| div | ss_cold | ss temp=-40 | bfcf7cd, 7, 1 | own 1x run, commit fae0548, 46 s |
| bias | ss_cold | ss temp=-40 | bfcf7cd, 24, 0 | own 1x run, commit fae0548, 24 s |
| dd | ss_cold | ss temp=-40 | fae0548, 120, 0 | own 1x run, commit fae0548, 161 s |
| samp | ss_cold | ss temp=-40 | fae0548, 6, 1 | own 1x run, commit fae0548, 83 s |
| vmon | ss_cold | ss temp=-40 | fae0548, 72, 0 | whole sign-off run of 3d6993c |
| enable | ss_cold | ss temp=-40 | fae0548, 160, 0 | whole sign-off run of 3d6993c |
| dline | ff_hot | ff temp=125 vdd=0.665 | bfcf7cd, 304, 1 | whole sign-off run of 3d6993c |
| pdcp | ff_hot | ff temp=125 vdd=0.665 | 71227bf, 301, 0 | whole sign-off run of 3d6993c |
| regen | ff_hot | ff temp=125 vdd=0.665 | 74bcbad, 64, 0 | whole sign-off run of 3d6993c |
| div | ff_hot | ff temp=125 vdd=0.665 | bfcf7cd, 42, 0 | own 1x run, commit fae0548, 8 s |
| bias | ff_hot | ff temp=125 vdd=0.665 | bfcf7cd, 19, 0 | own 1x run, commit fae0548, 23 s |
| dd | ff_hot | ff temp=125 vdd=0.665 | fae0548, 104, 0 | own 1x run, commit fae0548, 164 s |
| samp | ff_hot | ff temp=125 vdd=0.665 | fae0548, 62, 0 | own 1x run, commit fae0548, 6 s |
| vmon | ff_hot | ff temp=125 vdd=0.665 | fae0548, 61, 0 | whole sign-off run of 3d6993c |
| enable | ff_hot | ff temp=125 vdd=0.665 | fae0548, 158, 0 | whole sign-off run of 3d6993c |
| dline | ss_rcfast | ss cscale=0.9 (rscale refused by signoff for this deck, not applied) | 71227bf, 322, 1 | whole sign-off run of 3d6993c |
| rx | ss_rcfast | ss rscale=0.8 cscale=0.9 | 74bcbad, 583, 1 | whole sign-off run of 3d6993c |
| pdcp | ss_rcfast | ss cscale=0.9 (rscale refused by signoff for this deck, not applied) | 71227bf, 320, 0 | whole sign-off run of 3d6993c |
| regen | ss_rcfast | ss rscale=0.8 (cscale refused by signoff for this deck, not applied) | 74bcbad, 69, 0 | whole sign-off run of 3d6993c |
| div | ss_rcfast | ss  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 46 s |
| bias | ss_rcfast | ss  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 24 s |
| dd | ss_rcfast | ss  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 161 s |
| samp | ss_rcfast | ss  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 83 s |
| vmon | ss_rcfast | ss cscale=0.9 (rscale refused by signoff for this deck, not applied) | fae0548, 89, 0 | whole sign-off run of 3d6993c |
| enable | ss_rcfast | ss rscale=0.8 cscale=0.9 | fae0548, 172, 0 | whole sign-off run of 3d6993c |
| dline | ff_rcslow | ff cscale=1.1 (rscale refused by signoff for this deck, not applied) | 71227bf, 296, 1 | whole sign-off run of 3d6993c |
| rx | ff_rcslow | ff rscale=1.2 cscale=1.1 | cd658e2, 522, 1 | whole sign-off run of 3d6993c |
| pdcp | ff_rcslow | ff cscale=1.1 (rscale refused by signoff for this deck, not applied) | 71227bf, 364, 0 | whole sign-off run of 3d6993c |
| regen | ff_rcslow | ff rscale=1.2 (cscale refused by signoff for this deck, not applied) | 74bcbad, 76, 0 | whole sign-off run of 3d6993c |
| div | ff_rcslow | ff  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 8 s |
| bias | ff_rcslow | ff  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 23 s |
| dd | ff_rcslow | ff  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 164 s |
| samp | ff_rcslow | ff  (cscale,rscale refused by signoff for this deck, not applied) | fae0548, 1, 2 | own 1x run, commit fae0548, 6 s |
| vmon | ff_rcslow | ff cscale=1.1 (rscale refused by signoff for this deck, not applied) | fae0548, 87, 0 | whole sign-off run of 3d6993c |
| enable | ff_rcslow | ff rscale=1.2 cscale=1.1 | fae0548, 166, 1 | whole sign-off run of 3d6993c |

### Figures

#### ss_cold: ss devices at -40 C (0.665 V)

| bench | figure | row (limit) | 1x at ss | ss_cold | move | verdict |
|---|---|---|---|---|---|---|
| dline | (whole bench) | | | run void: dline ss temp=-40.0: ngspice: Error: Wrong format in line 'alterparam tper='; see build/crossings/ss_cold/dline/spec/dline/ss_temp_-40.0/run.log | | **FAIL** |
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08427 | missing | — | **FAIL (missing)** |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1072 | missing | — | **FAIL (missing)** |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2418 | missing | — | **FAIL (missing)** |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 14.65 | missing | — | **FAIL (missing)** |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.08 | missing | — | **FAIL (missing)** |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 3.247 | missing | — | **FAIL (missing)** |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 53.32 | missing | — | **FAIL (missing)** |
| rx | `rx_ckf_extra_edges` | rx_glitch_ckf (≤ 0 edges) | 0 | 0 | +0 | pass |
| rx | `rx_gate_runt` | rx_glitch_gate (≤ 0 pulses) | 0 | 0 | +0 | pass |
| rx | `rx_dead_cases` | rx_dead (≤ 0 cases) | 0 | 9 | +9 | **FAIL** |
| rx | `rx_range_min_pct` | rx_trim_range (≥ 13 % of period) | 13.79 | 23.69 | +9.9 (+71.8 %) | pass |
| rx | `rx_step_worst_pct` | rx_trim_step (≤ 0.4 % of period) | 0.3418 | 0.743 | +0.401 (+117.4 %) | **FAIL** |
| rx | `rx_monotonic` | rx_trim_monotonic (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| rx | `rx_range_pos_pct_32` |  | 13.79 | 23.69 | +9.9 (+71.8 %) |  |
| rx | `rx_range_neg_pct_32` |  | 13.91 | 25.61 | +11.7 (+84.1 %) |  |
| rx | `rx_step_max_pct_32` |  | 0.2908 | 0.727 | +0.436 (+150.0 %) |  |
| rx | `rx_step_min_pct_32` |  | 0.1746 | 0.2667 | +0.0921 (+52.7 %) |  |
| rx | `rx_monotonic_32` |  | 1 | 1 | +0 (+0.0 %) |  |
| rx | `rx_duty0_in40_pct_32` |  | 63.25 | 61.91 | -1.34 (-2.1 %) |  |
| rx | `rx_code50_in40_32` |  | -60 | -29 | +31 (+51.7 %) |  |
| rx | `rx_power_uw` |  | 94.76 | 76.56 | -18.2 (-19.2 %) |  |
| rx | `rx_duty0_in60_pct_32` |  | 38.44 | 35.5 | -2.94 (-7.6 %) |  |
| rx | `rx_code50_in60_32` |  | 39 | 33 | -6 (-15.4 %) |  |
| rx | `rx_range_pos_pct_16` |  | 17.59 | 28.78 | +11.2 (+63.6 %) |  |
| rx | `rx_range_neg_pct_16` |  | 15.13 | 27.87 | +12.7 (+84.2 %) |  |
| rx | `rx_step_max_pct_16` |  | 0.3418 | 0.743 | +0.401 (+117.4 %) |  |
| rx | `rx_step_min_pct_16` |  | 0.2285 | 0.368 | +0.139 (+61.1 %) |  |
| rx | `rx_monotonic_16` |  | 1 | 1 | +0 (+0.0 %) |  |
| rx | `rx_duty0_in40_pct_16` |  | 61.26 | 59.21 | -2.05 (-3.3 %) |  |
| rx | `rx_code50_in40_16` |  | -47 | -24 | +23 (+48.9 %) |  |
| rx | `rx_ckf_missing_edges` |  | 0 | 0 | +0 |  |
| rx | `rx_glitch_band_time_ns` |  | 2.198 | 2.202 | +0.004 (+0.2 %) |  |
| rx | `rx_swing_min_pct` |  | 85.7 | 0.0002137 | -85.7 (-100.0 %) |  |
| pdcp | (whole bench) | | | run void: pdcp ss temp=-40.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 65 more; see bu | | **FAIL** |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.0248 | missing | — | **FAIL (missing)** |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.03197 | missing | — | **FAIL (missing)** |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | missing | — | **FAIL (missing)** |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | missing | — | **FAIL (missing)** |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | missing | — | **FAIL (missing)** |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.015 | 0.003 | -0.012 (-80.0 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0.27 / 0.27 | 0 / 0 | -0.27 (-100.0 %) / -0.27 (-100.0 %) |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 77.19 / 77.18 | 60.71 / 60.76 | -16.5 (-21.4 %) / -16.4 (-21.3 %) |  |
| regen | `regen_first_pulse_pct` |  | 47.17 / 48.66 | 48.96 / 49.92 | +1.79 (+3.8 %) / +1.26 (+2.6 %) |  |
| regen | `regen_ck_slew_ps` |  | 48.37 / 77.18 | 55.09 / 89.9 | +6.72 (+13.9 %) / +12.7 (+16.5 %) |  |
| regen | `regen_tpr_ps` |  | 64.77 / 69.58 | 54.75 / 59.46 | -10 (-15.5 %) / -10.1 (-14.6 %) |  |
| regen | `regen_tpf_ps` |  | 60.97 / 64.21 | 63.44 / 68.12 | +2.47 (+4.1 %) / +3.92 (+6.1 %) |  |
| regen | `regen_slew_ps` |  | 22.22 / 22.23 | 17.22 / 17.22 | -5.01 (-22.5 %) / -5.01 (-22.5 %) |  |
| regen | `regen_duty_dist_pct` |  | -1.218 / -0.8601 | 2.78 / 1.387 | +4 (+328.3 %) / +2.25 (+261.3 %) |  |
| regen | `regen_power_uw` |  | 94.14 / 49.2 | 86.65 / 44.12 | -7.5 (-8.0 %) / -5.08 (-10.3 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 119.9 / 119.8 | 85.3 / 85.27 | -34.6 (-28.9 %) / -34.5 (-28.8 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 2.779 / 0.268 | — |  |
| div | (whole bench) | | | run void: div ss temp=-40.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 26 more; see bui | | **FAIL** |
| div | `div_ratio_16` | bench check (= 8 ± 0.01) | 8 | missing | — | **FAIL (missing)** |
| div | `div_ratio_32` | bench check (= 8 ± 0.01) | 8 | missing | — | **FAIL (missing)** |
| div | `div_ratio_40` | bench check (= 8 ± 0.01) | 8 | missing | — | **FAIL (missing)** |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.237 | 1.201 | -1.04 (-46.3 %) |  |
| bias | `bias_power_uw` |  | 220.5 | 163.1 | -57.4 (-26.0 %) |  |
| bias | `bias_vbn_mid` |  | 0.309 | 0.3288 | +0.0198 (+6.4 %) |  |
| bias | `bias_vbp_mid` |  | 0.3806 | 0.3355 | -0.0451 (-11.8 %) |  |
| bias | `bias_vbn_lo` |  | 0.3266 | 0.3468 | +0.0202 (+6.2 %) |  |
| bias | `bias_vbn_hi` |  | 0.2876 | 0.3107 | +0.023 (+8.0 %) |  |
| bias | `bias_vbp_lo` |  | 0.3625 | 0.3183 | -0.0442 (-12.2 %) |  |
| bias | `bias_vbp_hi` |  | 0.4032 | 0.3536 | -0.0497 (-12.3 %) |  |
| bias | `bias_pole_ghz` |  | 6.646 | 7.835 | +1.19 (+17.9 %) |  |
| bias | `bias_settle_ps` |  | 49.15 | 41.77 | -7.39 (-15.0 %) |  |
| bias | `bias_start_ns` |  | 4.192 | 4.299 | +0.107 (+2.6 %) |  |
| dd | `dd_ok` | bench check (= 1) | 1 | 0 | -1 (-100.0 %) | **FAIL** |
| dd | `dd_out_48_c0` |  | 0 | 1 | +1 |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 1 | +1 |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| samp | (whole bench) | | | run void: samp ss temp=-40.0: ngspice: Error: Transient op failed, timestep too small, Error: The operating point could not be simulated successfully. and 15 more; see bu | | **FAIL** |
| samp | `samp_flags_ok` | bench check (= 1) | 0 | missing | — | **FAIL (missing)** |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.8884 | 0.8548 | -0.0336 (-3.8 %) | pass |
| vmon | `vmon_lo_v` |  | 0.1899 / 0.1899 | 0.1908 / 0.1908 | +0.000936 (+0.5 %) / +0.000937 (+0.5 %) |  |
| vmon | `vmon_slo_v` |  | 0.2384 / 0.2384 | 0.2384 / 0.2384 | -3.36e-05 (-0.0 %) / -3.3e-05 (-0.0 %) |  |
| vmon | `vmon_shi_v` |  | 0.4276 / 0.4276 | 0.4276 / 0.4276 | +2.93e-05 (+0.0 %) / +2.9e-05 (+0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.475 / 0.475 | 0.4751 / 0.4751 | +5.19e-05 (+0.0 %) / +5.2e-05 (+0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | -0.1026 | 0.8336 | +0.936 (+912.5 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.8884 | 0.8548 | -0.0336 (-3.8 %) |  |
| vmon | `vmon_shi_off_mv` |  | 0.0509 | 0.0802 | +0.0293 (+57.6 %) |  |
| vmon | `vmon_hi_off_mv` |  | 0.0443 | 0.0962 | +0.0519 (+117.2 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 0 | +0 | pass |
| enable | `enable_min_pulse_pct` |  | 53.59 | 51.23 | -2.36 (-4.4 %) |  |

23 failures in ss_cold.

#### ff_hot: ff devices at 125 C and 0.665 V

| bench | figure | row (limit) | 1x at ff | ff_hot | move | verdict |
|---|---|---|---|---|---|---|
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08654 | 0.05297 | -0.0336 (-38.8 %) | pass |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1534 | 0.1497 | -0.00372 (-2.4 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2904 | 0.2849 | -0.00547 (-1.9 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 23.42 | 14.71 | -8.71 (-37.2 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.448 | 1.795 | +0.347 (+24.0 %) | **FAIL** |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 4.464 | 4.583 | +0.119 (+2.7 %) | pass |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 79.81 | 64.57 | -15.2 (-19.1 %) | pass |
| dline | `op_band_3g2` |  | 0 | 1 | +1 |  |
| dline | `op_vctrl_3g2` |  | 0.4151 | 0.4028 | -0.0122 (-2.9 %) |  |
| dline | `op_band_1g6` |  | 6 | -1 | -7 (-116.7 %) |  |
| dline | `op_vctrl_1g6` |  | 0.4573 | -1 | -1.46 (-318.7 %) |  |
| dline | `i_cp_ua` |  | 0.000108 | 0.0001732 | +6.52e-05 (+60.4 %) |  |
| dline | `g_search_min` |  | 0.1123 | 0.1109 | -0.00139 (-1.2 %) |  |
| dline | `g_search_max` |  | 0.3893 | 0.372 | -0.0173 (-4.4 %) |  |
| dline | `k_dl_b0` |  | 639.3 | 388.9 | -250 (-39.2 %) |  |
| dline | `g_b0` |  | 0.1534 | 0.1497 | -0.00372 (-2.4 %) |  |
| dline | `duty_shift_b0_pct` |  | -0.08654 | 0.04087 | +0.127 (+147.2 %) |  |
| dline | `k_dl_b1` |  | 699.2 | 438.2 | -261 (-37.3 %) |  |
| dline | `g_b1` |  | 0.1678 | 0.1687 | +0.000842 (+0.5 %) |  |
| dline | `duty_shift_b1_pct` |  | -0.07021 | 0.0346 | +0.105 (+149.3 %) |  |
| dline | `k_dl_b2` |  | 798.1 | 486.5 | -312 (-39.0 %) |  |
| dline | `g_b2` |  | 0.1915 | 0.1873 | -0.00428 (-2.2 %) |  |
| dline | `duty_shift_b2_pct` |  | -0.06162 | 0.02587 | +0.0875 (+142.0 %) |  |
| dline | `k_dl_b3` |  | 878.3 | 534.1 | -344 (-39.2 %) |  |
| dline | `g_b3` |  | 0.2108 | 0.2056 | -0.00519 (-2.5 %) |  |
| dline | `duty_shift_b3_pct` |  | -0.05492 | 0.02265 | +0.0776 (+141.2 %) |  |
| dline | `k_dl_b4` |  | 963.6 | 602.9 | -361 (-37.4 %) |  |
| dline | `g_b4` |  | 0.2313 | 0.2321 | +0.000801 (+0.3 %) |  |
| dline | `duty_shift_b4_pct` |  | -0.05585 | 0.05297 | +0.109 (+194.8 %) |  |
| dline | `k_dl_b5` |  | 1040 | 642.8 | -397 (-38.2 %) |  |
| dline | `g_b5` |  | 0.2496 | 0.2474 | -0.00219 (-0.9 %) |  |
| dline | `duty_shift_b5_pct` |  | -0.0505 | 0.04854 | +0.099 (+196.1 %) |  |
| dline | `k_dl_b6` |  | 1137 | 693 | -444 (-39.0 %) |  |
| dline | `g_b6` |  | 0.2728 | 0.2668 | -0.00608 (-2.2 %) |  |
| dline | `duty_shift_b6_pct` |  | -0.04861 | 0.04362 | +0.0922 (+189.7 %) |  |
| dline | `k_dl_b7` |  | 1210 | 740.3 | -470 (-38.8 %) |  |
| dline | `g_b7` |  | 0.2904 | 0.2849 | -0.00547 (-1.9 %) |  |
| dline | `duty_shift_b7_pct` |  | -0.04524 | 0.04077 | +0.086 (+190.1 %) |  |
| dline | `dly_b0_slo_ps` |  | 224 | 218.2 | -5.83 (-2.6 %) |  |
| dline | `dly_b0_shi_ps` |  | 361 | 293.6 | -67.5 (-18.7 %) |  |
| dline | `dly_b1_slo_ps` |  | 249.6 | 242.5 | -7.04 (-2.8 %) |  |
| dline | `dly_b1_shi_ps` |  | 403.3 | 326.4 | -76.9 (-19.1 %) |  |
| dline | `dly_b2_slo_ps` |  | 280.6 | 272.3 | -8.35 (-3.0 %) |  |
| dline | `dly_b2_shi_ps` |  | 452.8 | 366.8 | -86 (-19.0 %) |  |
| dline | `dly_b3_slo_ps` |  | 306.7 | 297.2 | -9.42 (-3.1 %) |  |
| dline | `dly_b3_shi_ps` |  | 494.8 | 400.7 | -94.1 (-19.0 %) |  |
| dline | `dly_b4_slo_ps` |  | 343.8 | 333.1 | -10.7 (-3.1 %) |  |
| dline | `dly_b4_shi_ps` |  | 555.2 | 448.6 | -107 (-19.2 %) |  |
| dline | `dly_b5_slo_ps` |  | 370.2 | 358.3 | -11.9 (-3.2 %) |  |
| dline | `dly_b5_shi_ps` |  | 597.6 | 482.3 | -115 (-19.3 %) |  |
| dline | `dly_b6_slo_ps` |  | 402 | 388.8 | -13.2 (-3.3 %) |  |
| dline | `dly_b6_shi_ps` |  | 648.2 | 523 | -125 (-19.3 %) |  |
| dline | `dly_b7_slo_ps` |  | 428.2 | 414.1 | -14 (-3.3 %) |  |
| dline | `dly_b7_shi_ps` |  | 690.5 | 557 | -134 (-19.3 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.02181 | 0.04406 | +0.0223 (+102.0 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.02522 | 0.03319 | +0.00797 (+31.6 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.3784 | 5.315 | +4.94 (+1304.9 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 10 | 0 | -10 (-100.0 %) |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5478 / 0.5478 | 0.52 / 0.52 | -0.0278 (-5.1 %) / -0.0278 (-5.1 %) |  |
| pdcp | `cp_iup_ua` |  | 98.04 | 99.44 | +1.4 (+1.4 %) |  |
| pdcp | `cp_idn_ua` |  | 97.45 | 98.81 | +1.36 (+1.4 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 22.77 | 44.97 | +22.2 (+97.5 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.183 / 0.183 | 0.156 / 0.156 | -0.027 (-14.7 %) / -0.027 (-14.7 %) |  |
| pdcp | `cp_mismatch_pct` |  | 0.9095 | 5.483 | +4.57 (+502.9 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 26.98 | 33.95 | +6.98 (+25.9 %) |  |
| pdcp | `cp_leak_na` |  | 0.5998 | 6.929 | +6.33 (+1055.2 %) |  |
| pdcp | `pfd_reset_ps` |  | 15.16 | 18.99 | +3.83 (+25.3 %) |  |
| pdcp | `cp_power_uw` |  | 17.66 | 17.04 | -0.616 (-3.5 %) |  |
| pdcp | `pfd_power_uw` |  | 12.01 | 10.11 | -1.9 (-15.8 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 1.737 | 1.867 | +0.13 (+7.5 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.4119 | 0.3882 | -0.0237 (-5.8 %) |  |
| pdcp | `pdcp_q_0_fc` |  | -0.08728 | -0.139 | -0.0518 (-59.3 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.5933 | -0.6624 | -0.069 (-11.6 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -2.011 | -2.145 | -0.134 (-6.6 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.09372 | -0.1003 | -0.00658 (-7.0 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1005 | -0.1051 | -0.00453 (-4.5 %) |  |
| pdcp | `pdcp_offset_ps` |  | -0.9021 | -1.305 | -0.403 (-44.6 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.5468 | 0.5191 | -0.0277 (-5.1 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | 0.0268 | -0.0014 | -0.0282 (-105.2 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5846 | 0.5523 | -0.0323 (-5.5 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.1848 | 0.1568 | -0.028 (-15.1 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.299 | 0.0241 | +0.323 (+108.1 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1396 | 0.1105 | -0.0291 (-20.9 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.005 | 0.028 | +0.023 (+460.0 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0 / 0 | 0.33 / 0.33 | +0.33 / +0.33 |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 39.69 / 39.72 | 52.32 / 52.43 | +12.6 (+31.8 %) / +12.7 (+32.0 %) |  |
| regen | `regen_first_pulse_pct` |  | 48.93 / 49.37 | 47.91 / 48.92 | -1.02 (-2.1 %) / -0.455 (-0.9 %) |  |
| regen | `regen_ck_slew_ps` |  | 38.55 / 54.64 | 35.75 / 50.8 | -2.79 (-7.3 %) / -3.84 (-7.0 %) |  |
| regen | `regen_tpr_ps` |  | 36.01 / 37.82 | 47.39 / 49.85 | +11.4 (+31.6 %) / +12 (+31.8 %) |  |
| regen | `regen_tpf_ps` |  | 39.2 / 41.05 | 43.71 / 45.23 | +4.51 (+11.5 %) / +4.18 (+10.2 %) |  |
| regen | `regen_slew_ps` |  | 11.62 / 11.63 | 15.52 / 15.53 | +3.89 (+33.5 %) / +3.9 (+33.5 %) |  |
| regen | `regen_duty_dist_pct` |  | 1.021 / 0.5172 | -1.179 / -0.7389 | -2.2 (-215.5 %) / -1.26 (-242.9 %) |  |
| regen | `regen_power_uw` |  | 124.5 / 63.44 | 109.2 / 57.08 | -15.4 (-12.3 %) / -6.35 (-10.0 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 50.19 / 50.2 | 71.39 / 71.37 | +21.2 (+42.2 %) / +21.2 (+42.2 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 2.3 / 0.609 | — |  |
| div | `div_ratio_16` | bench check (= 8 ± 0.01) | missing | 8 | — | pass |
| div | `div_ratio_32` | bench check (= 8 ± 0.01) | missing | 8 | — | pass |
| div | `div_ratio_40` | bench check (= 8 ± 0.01) | missing | 8 | — | pass |
| div | `div_duty_pct_32` |  | missing | 49.42 | — |  |
| div | `div_start_ck_32` |  | missing | 0.2628 | — |  |
| div | `div_duty_pct_16` |  | missing | 49.7 | — |  |
| div | `div_start_ck_16` |  | missing | 0.5666 | — |  |
| div | `div_duty_pct_40` |  | missing | 49.28 | — |  |
| div | `div_start_ck_40` |  | missing | 0.4164 | — |  |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.25 | 3.609 | +1.36 (+60.4 %) |  |
| bias | `bias_power_uw` |  | 344 | 342.3 | -1.66 (-0.5 %) |  |
| bias | `bias_vbn_mid` |  | 0.3258 | 0.2963 | -0.0295 (-9.0 %) |  |
| bias | `bias_vbp_mid` |  | 0.3975 | 0.3844 | -0.0132 (-3.3 %) |  |
| bias | `bias_vbn_lo` |  | 0.3468 | 0.3144 | -0.0323 (-9.3 %) |  |
| bias | `bias_vbn_hi` |  | 0.3043 | 0.2751 | -0.0293 (-9.6 %) |  |
| bias | `bias_vbp_lo` |  | 0.3786 | 0.3668 | -0.0118 (-3.1 %) |  |
| bias | `bias_vbp_hi` |  | 0.418 | 0.4057 | -0.0123 (-2.9 %) |  |
| bias | `bias_pole_ghz` |  | 11.27 | 8.93 | -2.33 (-20.7 %) |  |
| bias | `bias_settle_ps` |  | 28.65 | 36.39 | +7.75 (+27.0 %) |  |
| bias | `bias_start_ns` |  | 4.517 | 4.348 | -0.169 (-3.7 %) |  |
| dd | `dd_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_out_48_c0` |  | 0 | 0 | +0 |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 0 | +0 |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| samp | `samp_flags_ok` | bench check (= 1) | missing | 1 | — | pass |
| samp | `samp_delta_early_ps` |  | missing | 16.5 | — |  |
| samp | `samp_delta_late_ps` |  | missing | 18.5 | — |  |
| samp | `samp_h1` |  | missing | 0 | — |  |
| samp | `samp_h3` |  | missing | 1 | — |  |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.0252 | 0.0285 | +0.0033 (+13.1 %) | pass |
| vmon | `vmon_lo_v` |  | 0.21 / 0.21 | 0.19 / 0.19 | -0.02 (-9.5 %) / -0.02 (-9.5 %) |  |
| vmon | `vmon_slo_v` |  | 0.2625 / 0.2625 | 0.2375 / 0.2375 | -0.025 (-9.5 %) / -0.025 (-9.5 %) |  |
| vmon | `vmon_shi_v` |  | 0.4725 / 0.4725 | 0.4275 / 0.4275 | -0.045 (-9.5 %) / -0.045 (-9.5 %) |  |
| vmon | `vmon_hi_v` |  | 0.525 / 0.525 | 0.475 / 0.475 | -0.05 (-9.5 %) / -0.05 (-9.5 %) |  |
| vmon | `vmon_lo_off_mv` |  | 0.0172 | 0.0285 | +0.0113 (+65.7 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.0034 | 0.0152 | +0.0118 (+347.1 %) |  |
| vmon | `vmon_shi_off_mv` |  | -0.0202 | -0.0147 | +0.0055 (+27.2 %) |  |
| vmon | `vmon_hi_off_mv` |  | -0.0252 | -0.0256 | -0.0004 (-1.6 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 0 | +0 | pass |
| enable | `enable_min_pulse_pct` |  | 45.1 | 49.99 | +4.89 (+10.8 %) |  |
| rx | (not run) | | | | | not run: about 800 s a case on two ngspice processes; the passives' cases ran first |

1 failures in ff_hot.

#### ss_rcfast: ss devices with the passives at the ff spread (rscale 0.8, cscale 0.9; 0.665 V, 125 C)

| bench | figure | row (limit) | 1x at ss | ss_rcfast | move | verdict |
|---|---|---|---|---|---|---|
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08427 | 0.1194 | +0.0351 (+41.7 %) | **FAIL** |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1072 | 0.1249 | +0.0177 (+16.5 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2418 | 0.258 | +0.0161 (+6.7 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 14.65 | 14.61 | -0.0385 (-0.3 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.08 | 1.232 | +0.152 (+14.1 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 3.247 | 3.37 | +0.123 (+3.8 %) | pass |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 53.32 | 59.2 | +5.88 (+11.0 %) | pass |
| dline | `op_band_3g2` |  | 0 | 0 | +0 |  |
| dline | `op_vctrl_3g2` |  | 0.249 | 0.2791 | +0.0301 (+12.1 %) |  |
| dline | `op_band_1g6` |  | 4 | 4 | +0 (+0.0 %) |  |
| dline | `op_vctrl_1g6` |  | 0.3578 | 0.4133 | +0.0554 (+15.5 %) |  |
| dline | `i_cp_ua` |  | 0.0001074 | 0.0001074 | +0 (+0.0 %) |  |
| dline | `g_search_min` |  | 0.07681 | 0.09018 | +0.0134 (+17.4 %) |  |
| dline | `g_search_max` |  | 0.3171 | 0.3387 | +0.0217 (+6.8 %) |  |
| dline | `k_dl_b0` |  | 549.4 | 523.6 | -25.8 (-4.7 %) |  |
| dline | `g_b0` |  | 0.1072 | 0.1249 | +0.0177 (+16.5 %) |  |
| dline | `duty_shift_b0_pct` |  | 0.08427 | 0.1194 | +0.0351 (+41.7 %) |  |
| dline | `k_dl_b1` |  | 637.5 | 602.1 | -35.4 (-5.6 %) |  |
| dline | `g_b1` |  | 0.1244 | 0.1436 | +0.0192 (+15.4 %) |  |
| dline | `duty_shift_b1_pct` |  | 0.07197 | 0.1026 | +0.0306 (+42.6 %) |  |
| dline | `k_dl_b2` |  | 738 | 675.2 | -62.8 (-8.5 %) |  |
| dline | `g_b2` |  | 0.1441 | 0.1611 | +0.017 (+11.8 %) |  |
| dline | `duty_shift_b2_pct` |  | 0.05336 | 0.08154 | +0.0282 (+52.8 %) |  |
| dline | `k_dl_b3` |  | 829.9 | 749.7 | -80.2 (-9.7 %) |  |
| dline | `g_b3` |  | 0.162 | 0.1789 | +0.0169 (+10.4 %) |  |
| dline | `duty_shift_b3_pct` |  | 0.04388 | 0.07115 | +0.0273 (+62.1 %) |  |
| dline | `k_dl_b4` |  | 955.6 | 854.2 | -101 (-10.6 %) |  |
| dline | `g_b4` |  | 0.1865 | 0.2038 | +0.0173 (+9.3 %) |  |
| dline | `duty_shift_b4_pct` |  | 0.05199 | 0.0733 | +0.0213 (+41.0 %) |  |
| dline | `k_dl_b5` |  | 1045 | 926.3 | -118 (-11.3 %) |  |
| dline | `g_b5` |  | 0.204 | 0.221 | +0.0171 (+8.4 %) |  |
| dline | `duty_shift_b5_pct` |  | 0.04574 | 0.06653 | +0.0208 (+45.4 %) |  |
| dline | `k_dl_b6` |  | 1149 | 1011 | -138 (-12.0 %) |  |
| dline | `g_b6` |  | 0.2243 | 0.2411 | +0.0168 (+7.5 %) |  |
| dline | `duty_shift_b6_pct` |  | 0.0382 | 0.05695 | +0.0188 (+49.1 %) |  |
| dline | `k_dl_b7` |  | 1239 | 1081 | -158 (-12.7 %) |  |
| dline | `g_b7` |  | 0.2418 | 0.258 | +0.0161 (+6.7 %) |  |
| dline | `duty_shift_b7_pct` |  | 0.03476 | 0.05288 | +0.0181 (+52.1 %) |  |
| dline | `dly_b0_slo_ps` |  | 308 | 296.8 | -11.2 (-3.6 %) |  |
| dline | `dly_b0_shi_ps` |  | 413.7 | 398.3 | -15.4 (-3.7 %) |  |
| dline | `dly_b1_slo_ps` |  | 355.2 | 334.6 | -20.6 (-5.8 %) |  |
| dline | `dly_b1_shi_ps` |  | 477.9 | 449.6 | -28.3 (-5.9 %) |  |
| dline | `dly_b2_slo_ps` |  | 412.5 | 381.5 | -31 (-7.5 %) |  |
| dline | `dly_b2_shi_ps` |  | 554.8 | 512.6 | -42.2 (-7.6 %) |  |
| dline | `dly_b3_slo_ps` |  | 461.3 | 420.6 | -40.7 (-8.8 %) |  |
| dline | `dly_b3_shi_ps` |  | 621.3 | 565 | -56.3 (-9.1 %) |  |
| dline | `dly_b4_slo_ps` |  | 528.4 | 476.8 | -51.6 (-9.8 %) |  |
| dline | `dly_b4_shi_ps` |  | 712.3 | 641 | -71.3 (-10.0 %) |  |
| dline | `dly_b5_slo_ps` |  | 577.3 | 516.1 | -61.2 (-10.6 %) |  |
| dline | `dly_b5_shi_ps` |  | 779.6 | 694.2 | -85.3 (-10.9 %) |  |
| dline | `dly_b6_slo_ps` |  | 633.3 | 563.1 | -70.2 (-11.1 %) |  |
| dline | `dly_b6_shi_ps` |  | 858.4 | 758.3 | -100 (-11.7 %) |  |
| dline | `dly_b7_slo_ps` |  | 679.8 | 601.7 | -78.1 (-11.5 %) |  |
| dline | `dly_b7_shi_ps` |  | 926.1 | 811.8 | -114 (-12.3 %) |  |
| rx | `rx_ckf_extra_edges` | rx_glitch_ckf (≤ 0 edges) | 0 | 0 | +0 | pass |
| rx | `rx_gate_runt` | rx_glitch_gate (≤ 0 pulses) | 0 | 0 | +0 | pass |
| rx | `rx_dead_cases` | rx_dead (≤ 0 cases) | 0 | 0 | +0 | pass |
| rx | `rx_range_min_pct` | rx_trim_range (≥ 13 % of period) | 13.79 | 11.52 | -2.27 (-16.5 %) | **FAIL** |
| rx | `rx_step_worst_pct` | rx_trim_step (≤ 0.4 % of period) | 0.3418 | 0.27 | -0.0718 (-21.0 %) | pass |
| rx | `rx_monotonic` | rx_trim_monotonic (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| rx | `rx_range_pos_pct_32` |  | 13.79 | 12.52 | -1.27 (-9.2 %) |  |
| rx | `rx_range_neg_pct_32` |  | 13.91 | 12.07 | -1.84 (-13.2 %) |  |
| rx | `rx_step_max_pct_32` |  | 0.2908 | 0.2618 | -0.029 (-10.0 %) |  |
| rx | `rx_step_min_pct_32` |  | 0.1746 | 0.1587 | -0.0159 (-9.1 %) |  |
| rx | `rx_monotonic_32` |  | 1 | 1 | +0 (+0.0 %) |  |
| rx | `rx_duty0_in40_pct_32` |  | 63.25 | 62.89 | -0.36 (-0.6 %) |  |
| rx | `rx_code50_in40_32` |  | -60 | -63 | -3 (-5.0 %) |  |
| rx | `rx_power_uw` |  | 94.76 | 110.7 | +15.9 (+16.8 %) |  |
| rx | `rx_duty0_in60_pct_32` |  | 38.44 | 39.29 | +0.85 (+2.2 %) |  |
| rx | `rx_code50_in60_32` |  | 39 | 42 | +3 (+7.7 %) |  |
| rx | `rx_range_pos_pct_16` |  | 17.59 | 14.08 | -3.51 (-20.0 %) |  |
| rx | `rx_range_neg_pct_16` |  | 15.13 | 11.52 | -3.61 (-23.9 %) |  |
| rx | `rx_step_max_pct_16` |  | 0.3418 | 0.27 | -0.0718 (-21.0 %) |  |
| rx | `rx_step_min_pct_16` |  | 0.2285 | 0.1722 | -0.0563 (-24.6 %) |  |
| rx | `rx_monotonic_16` |  | 1 | 1 | +0 (+0.0 %) |  |
| rx | `rx_duty0_in40_pct_16` |  | 61.26 | 60.97 | -0.29 (-0.5 %) |  |
| rx | `rx_code50_in40_16` |  | -47 | -60 | -13 (-27.7 %) |  |
| rx | `rx_ckf_missing_edges` |  | 0 | 0 | +0 |  |
| rx | `rx_glitch_band_time_ns` |  | 2.198 | 2.195 | -0.003 (-0.1 %) |  |
| rx | `rx_swing_min_pct` |  | 85.7 | 88.56 | +2.86 (+3.3 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.0248 | 0.02477 | -2.49e-05 (-0.1 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.03197 | 0.03186 | -0.000109 (-0.3 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.2278 | 0.2278 | +0 (+0.0 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 0 | 0 | +0 |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5 / 0.5 | 0.5 / 0.5 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_iup_ua` |  | 96.79 | 96.79 | +0 (+0.0 %) |  |
| pdcp | `cp_idn_ua` |  | 96.79 | 96.79 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 24.98 | 24.98 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.1571 / 0.1571 | 0.1571 / 0.1571 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_mismatch_pct` |  | 1.176 | 1.176 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 32.93 | 32.93 | +0 (+0.0 %) |  |
| pdcp | `cp_leak_na` |  | 1.19 | 1.19 | +0 (+0.0 %) |  |
| pdcp | `pfd_reset_ps` |  | 27.41 | 27.41 | +0.0014 (+0.0 %) |  |
| pdcp | `cp_power_uw` |  | 16.31 | 16.29 | -0.0193 (-0.1 %) |  |
| pdcp | `pfd_power_uw` |  | 8.809 | 8.809 | +0.00016 (+0.0 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 2.097 | 2.067 | -0.0309 (-1.5 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.6052 | 0.5982 | -0.00697 (-1.2 %) |  |
| pdcp | `pdcp_q_0_fc` |  | 0.08899 | 0.08815 | -0.000836 (-0.9 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.4209 | -0.4161 | +0.00487 (+1.2 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -1.91 | -1.887 | +0.0229 (+1.2 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.1002 | -0.09885 | +0.00134 (+1.3 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1026 | -0.1014 | +0.00118 (+1.2 %) |  |
| pdcp | `pdcp_offset_ps` |  | 0.8979 | 0.898 | +0.000146 (+0.0 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.4998 | 0.4998 | -2.5e-05 (-0.0 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | 0.0005 | -0.0232 | -0.0237 (-4740.0 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5463 | 0.5521 | +0.00579 (+1.1 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.158 | 0.1581 | +0.000109 (+0.1 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.0518 | 0.0441 | +0.0959 (+185.1 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1027 | 0.09601 | -0.00665 (-6.5 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.015 | 0.034 | +0.019 (+126.7 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0.27 / 0.27 | 0.27 / 0.27 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 77.19 / 77.18 | 77.17 / 77.18 | -0.0199 (-0.0 %) / -0.0026 (-0.0 %) |  |
| regen | `regen_first_pulse_pct` |  | 47.17 / 48.66 | 47.68 / 48.83 | +0.503 (+1.1 %) / +0.166 (+0.3 %) |  |
| regen | `regen_ck_slew_ps` |  | 48.37 / 77.18 | 39.29 / 63.94 | -9.08 (-18.8 %) / -13.2 (-17.2 %) |  |
| regen | `regen_tpr_ps` |  | 64.77 / 69.58 | 63.61 / 68.26 | -1.17 (-1.8 %) / -1.33 (-1.9 %) |  |
| regen | `regen_tpf_ps` |  | 60.97 / 64.21 | 59.72 / 62.51 | -1.24 (-2.0 %) / -1.7 (-2.6 %) |  |
| regen | `regen_slew_ps` |  | 22.22 / 22.23 | 22.22 / 22.23 | -0.0072 (-0.0 %) / -0.0037 (-0.0 %) |  |
| regen | `regen_duty_dist_pct` |  | -1.218 / -0.8601 | -1.243 / -0.9198 | -0.0249 (-2.0 %) / -0.0596 (-6.9 %) |  |
| regen | `regen_power_uw` |  | 94.14 / 49.2 | 93.33 / 48.47 | -0.815 (-0.9 %) / -0.729 (-1.5 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 119.9 / 119.8 | 119.9 / 119.8 | -0.003 (-0.0 %) / -0.012 (-0.0 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 2.703 / 0.719 | — |  |
| div | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench div never uses {rscale}, which this row or its corners set |
| bias | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench bias never uses {rscale}, which this row or its corners set |
| dd | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench dd never uses {rscale}, which this row or its corners set |
| samp | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench samp never uses {rscale}, which this row or its corners set |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.8884 | 0.05 | -0.838 (-94.4 %) | pass |
| vmon | `vmon_lo_v` |  | 0.1899 / 0.1899 | 0.19 / 0.19 | +8.02e-05 (+0.0 %) / +8.1e-05 (+0.0 %) |  |
| vmon | `vmon_slo_v` |  | 0.2384 / 0.2384 | 0.2375 / 0.2375 | -0.000919 (-0.4 %) / -0.000918 (-0.4 %) |  |
| vmon | `vmon_shi_v` |  | 0.4276 / 0.4276 | 0.4275 / 0.4275 | -9e-07 (-0.0 %) / -1e-06 (-0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.475 / 0.475 | 0.475 / 0.475 | -2.1e-06 (-0.0 %) / -2e-06 (-0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | -0.1026 | -0.0224 | +0.0802 (+78.2 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.8884 | -0.0305 | -0.919 (-103.4 %) |  |
| vmon | `vmon_shi_off_mv` |  | 0.0509 | 0.05 | -0.0009 (-1.8 %) |  |
| vmon | `vmon_hi_off_mv` |  | 0.0443 | 0.0422 | -0.0021 (-4.7 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 0 | +0 | pass |
| enable | `enable_min_pulse_pct` |  | 53.59 | 54.95 | +1.36 (+2.5 %) |  |

2 failures in ss_rcfast; 4 benches refused by signoff, not run.

#### ff_rcslow: ff devices with the passives at the ss spread (rscale 1.2, cscale 1.1; 0.735 V, -40 C)

| bench | figure | row (limit) | 1x at ff | ff_rcslow | move | verdict |
|---|---|---|---|---|---|---|
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08654 | 0.1534 | +0.0669 (+77.3 %) | **FAIL** |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1534 | 0.1296 | -0.0238 (-15.5 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2904 | 0.2693 | -0.0211 (-7.3 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 23.42 | 23.45 | +0.0359 (+0.2 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.448 | 1.279 | -0.17 (-11.7 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 4.464 | 4.315 | -0.149 (-3.3 %) | pass |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 79.81 | 76.51 | -3.3 (-4.1 %) | pass |
| dline | `op_band_3g2` |  | 0 | 0 | +0 |  |
| dline | `op_vctrl_3g2` |  | 0.4151 | 0.4026 | -0.0125 (-3.0 %) |  |
| dline | `op_band_1g6` |  | 6 | 5 | -1 (-16.7 %) |  |
| dline | `op_vctrl_1g6` |  | 0.4573 | 0.4462 | -0.011 (-2.4 %) |  |
| dline | `i_cp_ua` |  | 0.000108 | 0.000108 | +0 (+0.0 %) |  |
| dline | `g_search_min` |  | 0.1123 | 0.09545 | -0.0169 (-15.0 %) |  |
| dline | `g_search_max` |  | 0.3893 | 0.3609 | -0.0284 (-7.3 %) |  |
| dline | `k_dl_b0` |  | 639.3 | 660.1 | +20.8 (+3.3 %) |  |
| dline | `g_b0` |  | 0.1534 | 0.1296 | -0.0238 (-15.5 %) |  |
| dline | `duty_shift_b0_pct` |  | -0.08654 | -0.1534 | -0.0669 (-77.3 %) |  |
| dline | `k_dl_b1` |  | 699.2 | 741.6 | +42.4 (+6.1 %) |  |
| dline | `g_b1` |  | 0.1678 | 0.1456 | -0.0222 (-13.2 %) |  |
| dline | `duty_shift_b1_pct` |  | -0.07021 | -0.1237 | -0.0535 (-76.1 %) |  |
| dline | `k_dl_b2` |  | 798.1 | 867.3 | +69.2 (+8.7 %) |  |
| dline | `g_b2` |  | 0.1915 | 0.1703 | -0.0212 (-11.1 %) |  |
| dline | `duty_shift_b2_pct` |  | -0.06162 | -0.1088 | -0.0471 (-76.5 %) |  |
| dline | `k_dl_b3` |  | 878.3 | 945.8 | +67.6 (+7.7 %) |  |
| dline | `g_b3` |  | 0.2108 | 0.1857 | -0.0251 (-11.9 %) |  |
| dline | `duty_shift_b3_pct` |  | -0.05492 | -0.09598 | -0.0411 (-74.8 %) |  |
| dline | `k_dl_b4` |  | 963.6 | 1076 | +112 (+11.6 %) |  |
| dline | `g_b4` |  | 0.2313 | 0.2113 | -0.02 (-8.7 %) |  |
| dline | `duty_shift_b4_pct` |  | -0.05585 | -0.09159 | -0.0357 (-64.0 %) |  |
| dline | `k_dl_b5` |  | 1040 | 1173 | +133 (+12.8 %) |  |
| dline | `g_b5` |  | 0.2496 | 0.2304 | -0.0192 (-7.7 %) |  |
| dline | `duty_shift_b5_pct` |  | -0.0505 | -0.08338 | -0.0329 (-65.1 %) |  |
| dline | `k_dl_b6` |  | 1137 | 1281 | +144 (+12.7 %) |  |
| dline | `g_b6` |  | 0.2728 | 0.2516 | -0.0213 (-7.8 %) |  |
| dline | `duty_shift_b6_pct` |  | -0.04861 | -0.07889 | -0.0303 (-62.3 %) |  |
| dline | `k_dl_b7` |  | 1210 | 1371 | +161 (+13.3 %) |  |
| dline | `g_b7` |  | 0.2904 | 0.2693 | -0.0211 (-7.3 %) |  |
| dline | `duty_shift_b7_pct` |  | -0.04524 | -0.07243 | -0.0272 (-60.1 %) |  |
| dline | `dly_b0_slo_ps` |  | 224 | 231.8 | +7.74 (+3.5 %) |  |
| dline | `dly_b0_shi_ps` |  | 361 | 373.8 | +12.8 (+3.5 %) |  |
| dline | `dly_b1_slo_ps` |  | 249.6 | 263.5 | +13.9 (+5.6 %) |  |
| dline | `dly_b1_shi_ps` |  | 403.3 | 426.3 | +23 (+5.7 %) |  |
| dline | `dly_b2_slo_ps` |  | 280.6 | 301.7 | +21.1 (+7.5 %) |  |
| dline | `dly_b2_shi_ps` |  | 452.8 | 487.4 | +34.6 (+7.6 %) |  |
| dline | `dly_b3_slo_ps` |  | 306.7 | 334.1 | +27.5 (+9.0 %) |  |
| dline | `dly_b3_shi_ps` |  | 494.8 | 540.6 | +45.8 (+9.3 %) |  |
| dline | `dly_b4_slo_ps` |  | 343.8 | 379.2 | +35.4 (+10.3 %) |  |
| dline | `dly_b4_shi_ps` |  | 555.2 | 612.9 | +57.8 (+10.4 %) |  |
| dline | `dly_b5_slo_ps` |  | 370.2 | 412.4 | +42.2 (+11.4 %) |  |
| dline | `dly_b5_shi_ps` |  | 597.6 | 666.2 | +68.7 (+11.5 %) |  |
| dline | `dly_b6_slo_ps` |  | 402 | 450.9 | +48.9 (+12.2 %) |  |
| dline | `dly_b6_shi_ps` |  | 648.2 | 728.6 | +80.3 (+12.4 %) |  |
| dline | `dly_b7_slo_ps` |  | 428.2 | 484.1 | +56 (+13.1 %) |  |
| dline | `dly_b7_shi_ps` |  | 690.5 | 782 | +91.5 (+13.3 %) |  |
| rx | `rx_ckf_extra_edges` | rx_glitch_ckf (≤ 0 edges) | 0 | 0 | +0 | pass |
| rx | `rx_gate_runt` | rx_glitch_gate (≤ 0 pulses) | 0 | 0 | +0 | pass |
| rx | `rx_dead_cases` | rx_dead (≤ 0 cases) | 0 | 5 | +5 | **FAIL** |
| rx | `rx_range_min_pct` | rx_trim_range (≥ 13 % of period) | 13.06 | 20.74 | +7.68 (+58.8 %) | pass |
| rx | `rx_step_worst_pct` | rx_trim_step (≤ 0.4 % of period) | 0.3575 | 0.6088 | +0.251 (+70.3 %) | **FAIL** |
| rx | `rx_monotonic` | rx_trim_monotonic (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| rx | `rx_range_pos_pct_32` |  | 14.67 | 21.08 | +6.41 (+43.7 %) |  |
| rx | `rx_range_neg_pct_32` |  | 14.05 | 20.74 | +6.69 (+47.6 %) |  |
| rx | `rx_step_max_pct_32` |  | 0.3575 | 0.6088 | +0.251 (+70.3 %) |  |
| rx | `rx_step_min_pct_32` |  | 0.169 | 0.2196 | +0.0506 (+29.9 %) |  |
| rx | `rx_monotonic_32` |  | 1 | 1 | +0 (+0.0 %) |  |
| rx | `rx_duty0_in40_pct_32` |  | 60.14 | 60.65 | +0.51 (+0.8 %) |  |
| rx | `rx_code50_in40_32` |  | -48 | -35 | +13 (+27.1 %) |  |
| rx | `rx_power_uw` |  | 143.5 | 119.6 | -23.9 (-16.7 %) |  |
| rx | `rx_duty0_in60_pct_32` |  | 39.15 | 37.65 | -1.5 (-3.8 %) |  |
| rx | `rx_code50_in60_32` |  | 48 | 36 | -12 (-25.0 %) |  |
| rx | `rx_range_pos_pct_16` |  | 13.62 | 21.56 | +7.94 (+58.3 %) |  |
| rx | `rx_range_neg_pct_16` |  | 13.06 | 20.84 | +7.78 (+59.6 %) |  |
| rx | `rx_step_max_pct_16` |  | 0.3043 | 0.5421 | +0.238 (+78.1 %) |  |
| rx | `rx_step_min_pct_16` |  | 0.161 | 0.2459 | +0.0849 (+52.7 %) |  |
| rx | `rx_monotonic_16` |  | 1 | 1 | +0 (+0.0 %) |  |
| rx | `rx_duty0_in40_pct_16` |  | 59.53 | 59.22 | -0.31 (-0.5 %) |  |
| rx | `rx_code50_in40_16` |  | -50 | -33 | +17 (+34.0 %) |  |
| rx | `rx_ckf_missing_edges` |  | 0 | 0 | +0 |  |
| rx | `rx_glitch_band_time_ns` |  | 2.19 | 2.195 | +0.005 (+0.2 %) |  |
| rx | `rx_swing_min_pct` |  | 90.46 | 0.02937 | -90.4 (-100.0 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.02181 | 0.02184 | +3.98e-05 (+0.2 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.02522 | 0.02544 | +0.00022 (+0.9 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.3784 | 0.3784 | +0 (+0.0 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 10 | 10 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5478 / 0.5478 | 0.5478 / 0.5478 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_iup_ua` |  | 98.04 | 98.04 | +0 (+0.0 %) |  |
| pdcp | `cp_idn_ua` |  | 97.45 | 97.45 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 22.77 | 22.77 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.183 / 0.183 | 0.183 / 0.183 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| pdcp | `cp_mismatch_pct` |  | 0.9095 | 0.9095 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 26.98 | 26.98 | +0 (+0.0 %) |  |
| pdcp | `cp_leak_na` |  | 0.5998 | 0.5998 | +0 (+0.0 %) |  |
| pdcp | `pfd_reset_ps` |  | 15.16 | 15.16 | -0.0006 (-0.0 %) |  |
| pdcp | `cp_power_uw` |  | 17.66 | 17.71 | +0.0522 (+0.3 %) |  |
| pdcp | `pfd_power_uw` |  | 12.01 | 12.01 | -0.0002 (-0.0 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 1.737 | 1.797 | +0.0599 (+3.4 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.4119 | 0.4323 | +0.0203 (+4.9 %) |  |
| pdcp | `pdcp_q_0_fc` |  | -0.08728 | -0.07841 | +0.00886 (+10.2 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.5933 | -0.5942 | -0.000895 (-0.2 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -2.011 | -2.043 | -0.0322 (-1.6 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.09372 | -0.09602 | -0.0023 (-2.5 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1005 | -0.1026 | -0.00212 (-2.1 %) |  |
| pdcp | `pdcp_offset_ps` |  | -0.9021 | -0.7888 | +0.113 (+12.6 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.5468 | 0.5468 | +4e-05 (+0.0 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | 0.0268 | 0.0135 | -0.0133 (-49.6 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5846 | 0.5803 | -0.00425 (-0.7 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.1848 | 0.1846 | -0.000221 (-0.1 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.299 | 0.1172 | +0.416 (+139.2 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1396 | 0.1444 | +0.00475 (+3.4 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.005 | 0.001 | -0.004 (-80.0 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | missing | 0 | — | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0 / 0 | 0 / 0 | +0 / +0 |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 39.69 / 39.72 | 39.71 / 39.72 | +0.0179 (+0.0 %) / +0.001 (+0.0 %) |  |
| regen | `regen_first_pulse_pct` |  | 48.93 / 49.37 | 48.2 / 49.07 | -0.726 (-1.5 %) / -0.308 (-0.6 %) |  |
| regen | `regen_ck_slew_ps` |  | 38.55 / 54.64 | 52.94 / 74.06 | +14.4 (+37.3 %) / +19.4 (+35.5 %) |  |
| regen | `regen_tpr_ps` |  | 36.01 / 37.82 | 37.49 / 39.48 | +1.48 (+4.1 %) / +1.66 (+4.4 %) |  |
| regen | `regen_tpf_ps` |  | 39.2 / 41.05 | 41.08 / 43.29 | +1.88 (+4.8 %) / +2.24 (+5.4 %) |  |
| regen | `regen_slew_ps` |  | 11.62 / 11.63 | 11.62 / 11.63 | +0 (+0.0 %) / +0.0074 (+0.1 %) |  |
| regen | `regen_duty_dist_pct` |  | 1.021 / 0.5172 | 1.15 / 0.6096 | +0.129 (+12.7 %) / +0.0924 (+17.9 %) |  |
| regen | `regen_power_uw` |  | 124.5 / 63.44 | 126.6 / 64.93 | +2.01 (+1.6 %) / +1.5 (+2.4 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 50.19 / 50.2 | 50.18 / 50.2 | -0.0066 (-0.0 %) / +0.0015 (+0.0 %) |  |
| regen | `regen_strike_shift_ps` |  | missing | 1.853 / 0.133 | — |  |
| div | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench div never uses {rscale}, which this row or its corners set |
| bias | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench bias never uses {rscale}, which this row or its corners set |
| dd | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench dd never uses {rscale}, which this row or its corners set |
| samp | (whole bench) | | | | | **not run**: SIGNOFF ERROR: the deck of bench samp never uses {rscale}, which this row or its corners set |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.0252 | 0.9192 | +0.894 (+3547.6 %) | pass |
| vmon | `vmon_lo_v` |  | 0.21 / 0.21 | 0.2109 / 0.2109 | +0.000902 (+0.4 %) / +0.000902 (+0.4 %) |  |
| vmon | `vmon_slo_v` |  | 0.2625 / 0.2625 | 0.2634 / 0.2634 | +0.000906 (+0.3 %) / +0.000907 (+0.3 %) |  |
| vmon | `vmon_shi_v` |  | 0.4725 / 0.4725 | 0.4725 / 0.4725 | +1.4e-05 (+0.0 %) / +1.4e-05 (+0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.525 / 0.525 | 0.525 / 0.525 | +1.61e-05 (+0.0 %) / +1.6e-05 (+0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | 0.0172 | 0.9192 | +0.902 (+5244.2 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.0034 | 0.9097 | +0.906 (+26655.9 %) |  |
| vmon | `vmon_shi_off_mv` |  | -0.0202 | -0.0062 | +0.014 (+69.3 %) |  |
| vmon | `vmon_hi_off_mv` |  | -0.0252 | -0.0091 | +0.0161 (+63.9 %) |  |
| enable | `enable_runts` | enable_runts (≤ 0 pulses) | 0 | 11 | +11 | **FAIL** |
| enable | `disable_runts` | disable_runts (≤ 0 pulses) | 0 | 1 | +1 | **FAIL** |
| enable | `enable_pulses_cg0` | enable_quiet (≤ 0 pulses) | 0 | 0 | +0 | pass |
| enable | `enable_missing` | enable_missing (≤ 0 periods) | 0 | 27 | +27 | **FAIL** |
| enable | `enable_min_pulse_pct` |  | 45.1 | 30 | -15.1 (-33.5 %) |  |

6 failures in ff_rcslow; 4 benches refused by signoff, not run.

<!-- end generated: crossings -->

<!-- generated: passives -->
Generated by `python3 -m gastrel.margins passives` from the run folders under `build/passives/` and `build/base/`; do not edit by hand.

### Runs

| bench | case | corner, settings | run: commit, wall s, exit | 1x base run |
|---|---|---|---|---|
| div | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 30, 0 | own 1x run, commit 7b75dc3, 41 s |
| bias | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 14, 0 | own 1x run, commit 7b75dc3, 20 s |
| samp | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 44, 1 | own 1x run, commit 7b75dc3, 67 s |
| dd | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 112, 0 | own 1x run, commit 7b75dc3, 127 s |
| regen | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | b5d44d4, 47, 0 | own 1x run, commit b5d44d4, 47 s |
| vmon | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 2358055, 74, 0 | own 1x run, commit 2358055, 62 s |
| pdcp | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 2358055, 158, 0 | own 1x run, commit 099c8ed, 217 s |
| dline | ss_rcfast | ss rscale=0.8 cscale=0.9 (through a copy of the deck that names rscale and cscale) | 11217f9, 221, 1 | own 1x run, commit 11217f9, 237 s |
| div | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 37, 0 | own 1x run, commit 7b75dc3, 41 s |
| bias | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 16, 0 | own 1x run, commit 7b75dc3, 22 s |
| samp | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | 7b75dc3, 55, 1 | own 1x run, commit 7b75dc3, 59 s |
| dd | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | b5d44d4, 121, 0 | own 1x run, commit 7b75dc3, 119 s |
| regen | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | b5d44d4, 47, 0 | own 1x run, commit 2358055, 48 s |
| vmon | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | 2358055, 49, 0 | own 1x run, commit 2358055, 59 s |
| pdcp | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | 099c8ed, 253, 0 | own 1x run, commit 099c8ed, 285 s |
| dline | ff_rcslow | ff rscale=1.2 cscale=1.1 (through a copy of the deck that names rscale and cscale) | 11217f9, 249, 1 | own 1x run, commit 11217f9, 204 s |

### Figures

#### ss_rcfast: ss devices with the passives at the ff spread (rscale 0.8, cscale 0.9; 0.665 V, 125 C)

| bench | figure | row (limit) | 1x at ss | ss_rcfast | move | verdict |
|---|---|---|---|---|---|---|
| div | `div_ratio_32` | div_ratio_3g2 (7.99…8.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_16` | div_ratio_1g6 (7.99…8.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_16` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_32` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_40` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_duty_pct_32` |  | 49.14 | 49.14 | +0 (+0.0 %) |  |
| div | `div_start_ck_32` |  | 0.384 | 0.384 | +0 (+0.0 %) |  |
| div | `div_duty_pct_16` |  | 49.56 | 49.56 | +0 (+0.0 %) |  |
| div | `div_start_ck_16` |  | 0.6296 | 0.6296 | +0 (+0.0 %) |  |
| div | `div_duty_pct_40` |  | 48.93 | 48.93 | +0 (+0.0 %) |  |
| div | `div_start_ck_40` |  | 0.5735 | 0.5735 | +0 (+0.0 %) |  |
| bias | `bias_start_ok` | bias_start (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.237 | 3.593 | +1.36 (+60.7 %) |  |
| bias | `bias_power_uw` |  | 220.5 | 294.8 | +74.3 (+33.7 %) |  |
| bias | `bias_vbn_mid` |  | 0.309 | 0.3327 | +0.0237 (+7.7 %) |  |
| bias | `bias_vbp_mid` |  | 0.3806 | 0.3564 | -0.0242 (-6.4 %) |  |
| bias | `bias_vbn_lo` |  | 0.3266 | 0.3526 | +0.026 (+8.0 %) |  |
| bias | `bias_vbn_hi` |  | 0.2876 | 0.3079 | +0.0203 (+7.1 %) |  |
| bias | `bias_vbp_lo` |  | 0.3625 | 0.3367 | -0.0258 (-7.1 %) |  |
| bias | `bias_vbp_hi` |  | 0.4032 | 0.3818 | -0.0215 (-5.3 %) |  |
| bias | `bias_pole_ghz` |  | 6.646 | 8.116 | +1.47 (+22.1 %) |  |
| bias | `bias_settle_ps` |  | 49.15 | 40.29 | -8.86 (-18.0 %) |  |
| bias | `bias_start_ns` |  | 4.192 | 4.342 | +0.15 (+3.6 %) |  |
| samp | `samp_flags_ok` | samp_flags (≥ 1) | 0 | 0 | +0 | **FAIL** |
| samp | `samp_delta_early_ps` | samp_delta_early (8.438…10.31 ps) | 28.5 | 21.5 | -7 (-24.6 %) | **FAIL** |
| samp | `samp_delta_late_ps` | samp_delta_late (8.438…10.31 ps) | 26.5 | 24.5 | -2 (-7.5 %) | **FAIL** |
| samp | `samp_h1` | samp_h1 (≤ 0) | 0 | 0 | +0 | pass |
| samp | `samp_h3` | samp_h3 (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| samp | `samp_flags_ok` | bench check (= 1) | 0 | 0 | +0 | **FAIL** |
| dd | `dd_ok` | dd_decision (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_regen_shift_pct` |  | -0.5776 | -0.5785 | -0.00088 (-0.2 %) |  |
| dd | `dd_in_48_c0` |  | 47.96 | 47.96 | -0.0002 (-0.0 %) |  |
| dd | `dd_out_48_c0` |  | 0 | 0 | +0 |  |
| dd | `dd_in_52_c0` |  | 52.06 | 52.06 | +0.0007 (+0.0 %) |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_in_48_c1` |  | 47.96 | 47.96 | -0.0002 (-0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 0 | +0 |  |
| dd | `dd_in_52_c1` |  | 52.06 | 52.06 | +0.0007 (+0.0 %) |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.015 | 0.037 | +0.022 (+146.7 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | 0 | 0 | +0 | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0.27 / 0.27 | 0.27 / 0.27 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 77.19 / 77.18 | 77.16 / 77.18 | -0.0259 (-0.0 %) / -0.0036 (-0.0 %) |  |
| regen | `regen_first_pulse_pct` |  | 47.17 / 48.66 | 47.68 / 48.83 | +0.507 (+1.1 %) / +0.163 (+0.3 %) |  |
| regen | `regen_ck_slew_ps` |  | 48.37 / 77.18 | 38.67 / 58.42 | -9.7 (-20.1 %) / -18.8 (-24.3 %) |  |
| regen | `regen_tpr_ps` |  | 64.77 / 69.58 | 63.58 / 67.65 | -1.2 (-1.8 %) / -1.94 (-2.8 %) |  |
| regen | `regen_tpf_ps` |  | 60.97 / 64.21 | 59.69 / 61.96 | -1.28 (-2.1 %) / -2.24 (-3.5 %) |  |
| regen | `regen_slew_ps` |  | 22.22 / 22.23 | 22.23 / 22.23 | +0.0035 (+0.0 %) / -0.0044 (-0.0 %) |  |
| regen | `regen_duty_dist_pct` |  | -1.218 / -0.8601 | -1.244 / -0.9093 | -0.0259 (-2.1 %) / -0.0492 (-5.7 %) |  |
| regen | `regen_power_uw` |  | 94.14 / 49.2 | 93.28 / 48.22 | -0.86 (-0.9 %) / -0.985 (-2.0 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 119.9 / 119.8 | 119.9 / 119.8 | -0.007 (-0.0 %) / -0.013 (-0.0 %) |  |
| regen | `regen_strike_shift_ps` |  | 3.286 / 0.375 | 2.851 / 0.873 | -0.435 (-13.2 %) / +0.498 (+132.8 %) |  |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.8884 | 0.05 | -0.838 (-94.4 %) | pass |
| vmon | `vmon_lo_v` |  | 0.1899 / 0.1899 | 0.19 / 0.19 | +8.02e-05 (+0.0 %) / +8.1e-05 (+0.0 %) |  |
| vmon | `vmon_slo_v` |  | 0.2384 / 0.2384 | 0.2375 / 0.2375 | -0.000919 (-0.4 %) / -0.000919 (-0.4 %) |  |
| vmon | `vmon_shi_v` |  | 0.4276 / 0.4276 | 0.4275 / 0.4275 | -9e-07 (-0.0 %) / -1e-06 (-0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.475 / 0.475 | 0.475 / 0.475 | -2.1e-06 (-0.0 %) / -2e-06 (-0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | -0.1026 | -0.0224 | +0.0802 (+78.2 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.8884 | -0.0306 | -0.919 (-103.4 %) |  |
| vmon | `vmon_shi_off_mv` |  | 0.0509 | 0.05 | -0.0009 (-1.8 %) |  |
| vmon | `vmon_hi_off_mv` |  | 0.0443 | 0.0422 | -0.0021 (-4.7 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.0248 | 0.01732 | -0.00748 (-30.2 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.03197 | 0.02963 | -0.00234 (-7.3 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.2278 | 0.2279 | +0.000122 (+0.1 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 0 | 0 | +0 |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5 / 0.5 | 0.494 / 0.494 | -0.00603 (-1.2 %) / -0.00603 (-1.2 %) |  |
| pdcp | `cp_iup_ua` |  | 96.79 | 96.82 | +0.0309 (+0.0 %) |  |
| pdcp | `cp_idn_ua` |  | 96.79 | 96.83 | +0.0376 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 24.98 | 18.95 | -6.03 (-24.1 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.1571 / 0.1571 | 0.16 / 0.16 | +0.00295 (+1.9 %) / +0.00295 (+1.9 %) |  |
| pdcp | `cp_mismatch_pct` |  | 1.176 | 0.703 | -0.473 (-40.2 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 32.93 | 29.98 | -2.95 (-9.0 %) |  |
| pdcp | `cp_leak_na` |  | 1.19 | 1.192 | +0.00222 (+0.2 %) |  |
| pdcp | `pfd_reset_ps` |  | 27.41 | 27.41 | +0.0014 (+0.0 %) |  |
| pdcp | `cp_power_uw` |  | 16.31 | 17.05 | +0.745 (+4.6 %) |  |
| pdcp | `pfd_power_uw` |  | 8.809 | 8.809 | +0.00016 (+0.0 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 2.097 | 2.069 | -0.0286 (-1.4 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.6052 | 0.5986 | -0.00658 (-1.1 %) |  |
| pdcp | `pdcp_q_0_fc` |  | 0.08899 | 0.08807 | -0.000913 (-1.0 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.4209 | -0.4166 | +0.00438 (+1.0 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -1.91 | -1.889 | +0.0212 (+1.1 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.1002 | -0.09895 | +0.00124 (+1.2 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1026 | -0.1015 | +0.0011 (+1.1 %) |  |
| pdcp | `pdcp_offset_ps` |  | 0.8979 | 0.8967 | -0.00117 (-0.1 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.4998 | 0.4923 | -0.00748 (-1.5 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | 0.0005 | 0.0018 | +0.0013 (+260.0 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5463 | 0.5395 | -0.00678 (-1.2 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.158 | 0.1604 | +0.00234 (+1.5 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.0518 | -0.0352 | +0.0166 (+32.0 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1027 | 0.1062 | +0.0035 (+3.4 %) |  |
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08427 | 0.403 | +0.319 (+378.2 %) | **FAIL** |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1072 | 0.1349 | +0.0277 (+25.8 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2415 | 0.274 | +0.0326 (+13.5 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 14.65 | 11.87 | -2.78 (-19.0 %) | **FAIL** |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.08 | 1.55 | +0.47 (+43.5 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 3.247 | 4.006 | +0.759 (+23.4 %) | pass |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 53.32 | 48.62 | -4.71 (-8.8 %) | pass |
| dline | `op_band_3g2` |  | 0 | 0 | +0 |  |
| dline | `op_vctrl_3g2` |  | 0.249 | 0.4177 | +0.169 (+67.8 %) |  |
| dline | `op_band_1g6` |  | 4 | 7 | +3 (+75.0 %) |  |
| dline | `op_vctrl_1g6` |  | 0.3578 | 0.4065 | +0.0487 (+13.6 %) |  |
| dline | `i_cp_ua` |  | 0.0001074 | 0.0001725 | +6.51e-05 (+60.7 %) |  |
| dline | `g_search_min` |  | 0.07681 | 0.09202 | +0.0152 (+19.8 %) |  |
| dline | `g_search_max` |  | 0.3171 | 0.3699 | +0.0528 (+16.7 %) |  |
| dline | `k_dl_b0` |  | 549.4 | 352 | -197 (-35.9 %) |  |
| dline | `g_b0` |  | 0.1072 | 0.1349 | +0.0277 (+25.8 %) |  |
| dline | `duty_shift_b0_pct` |  | 0.08427 | 0.403 | +0.319 (+378.2 %) |  |
| dline | `k_dl_b1` |  | 637.5 | 395 | -242 (-38.0 %) |  |
| dline | `g_b1` |  | 0.1244 | 0.1514 | +0.027 (+21.7 %) |  |
| dline | `duty_shift_b1_pct` |  | 0.07197 | 0.3609 | +0.289 (+401.4 %) |  |
| dline | `k_dl_b2` |  | 738 | 453.2 | -285 (-38.6 %) |  |
| dline | `g_b2` |  | 0.1441 | 0.1737 | +0.0296 (+20.6 %) |  |
| dline | `duty_shift_b2_pct` |  | 0.05336 | 0.3078 | +0.254 (+476.8 %) |  |
| dline | `k_dl_b3` |  | 829.9 | 499.6 | -330 (-39.8 %) |  |
| dline | `g_b3` |  | 0.162 | 0.1915 | +0.0295 (+18.2 %) |  |
| dline | `duty_shift_b3_pct` |  | 0.04388 | 0.2769 | +0.233 (+530.9 %) |  |
| dline | `k_dl_b4` |  | 955.6 | 559.8 | -396 (-41.4 %) |  |
| dline | `g_b4` |  | 0.1865 | 0.2146 | +0.028 (+15.0 %) |  |
| dline | `duty_shift_b4_pct` |  | 0.05199 | 0.2372 | +0.185 (+356.2 %) |  |
| dline | `k_dl_b5` |  | 1044 | 606.2 | -438 (-42.0 %) |  |
| dline | `g_b5` |  | 0.2039 | 0.2323 | +0.0284 (+14.0 %) |  |
| dline | `duty_shift_b5_pct` |  | 0.04574 | 0.2185 | +0.173 (+377.8 %) |  |
| dline | `k_dl_b6` |  | 1148 | 667 | -481 (-41.9 %) |  |
| dline | `g_b6` |  | 0.2241 | 0.2557 | +0.0315 (+14.1 %) |  |
| dline | `duty_shift_b6_pct` |  | 0.03818 | 0.1949 | +0.157 (+410.3 %) |  |
| dline | `k_dl_b7` |  | 1237 | 714.9 | -522 (-42.2 %) |  |
| dline | `g_b7` |  | 0.2415 | 0.274 | +0.0326 (+13.5 %) |  |
| dline | `duty_shift_b7_pct` |  | 0.03474 | 0.1817 | +0.147 (+423.2 %) |  |
| dline | `dly_b0_slo_ps` |  | 308 | 249.6 | -58.4 (-18.9 %) |  |
| dline | `dly_b0_shi_ps` |  | 413.7 | 317.2 | -96.6 (-23.3 %) |  |
| dline | `dly_b1_slo_ps` |  | 355.2 | 281.3 | -73.9 (-20.8 %) |  |
| dline | `dly_b1_shi_ps` |  | 477.9 | 357.8 | -120 (-25.1 %) |  |
| dline | `dly_b2_slo_ps` |  | 412.5 | 320.6 | -91.9 (-22.3 %) |  |
| dline | `dly_b2_shi_ps` |  | 554.8 | 408 | -147 (-26.5 %) |  |
| dline | `dly_b3_slo_ps` |  | 461.3 | 353.4 | -108 (-23.4 %) |  |
| dline | `dly_b3_shi_ps` |  | 621.3 | 449.5 | -172 (-27.7 %) |  |
| dline | `dly_b4_slo_ps` |  | 528.4 | 401.4 | -127 (-24.0 %) |  |
| dline | `dly_b4_shi_ps` |  | 712.3 | 509.8 | -203 (-28.4 %) |  |
| dline | `dly_b5_slo_ps` |  | 578.6 | 434.6 | -144 (-24.9 %) |  |
| dline | `dly_b5_shi_ps` |  | 779.6 | 551.6 | -228 (-29.2 %) |  |
| dline | `dly_b6_slo_ps` |  | 637.4 | 474.5 | -163 (-25.5 %) |  |
| dline | `dly_b6_shi_ps` |  | 858.4 | 602.8 | -256 (-29.8 %) |  |
| dline | `dly_b7_slo_ps` |  | 688.1 | 507.8 | -180 (-26.2 %) |  |
| dline | `dly_b7_shi_ps` |  | 926.1 | 645.3 | -281 (-30.3 %) |  |

6 failures in ss_rcfast.

#### ff_rcslow: ff devices with the passives at the ss spread (rscale 1.2, cscale 1.1; 0.735 V, -40 C)

| bench | figure | row (limit) | 1x at ff | ff_rcslow | move | verdict |
|---|---|---|---|---|---|---|
| div | `div_ratio_32` | div_ratio_3g2 (7.99…8.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_16` | div_ratio_1g6 (7.99…8.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_16` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_32` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_ratio_40` | bench check (= 8 ± 0.01) | 8 | 8 | +0 (+0.0 %) | pass |
| div | `div_duty_pct_32` |  | 49.66 | 49.66 | +0 (+0.0 %) |  |
| div | `div_start_ck_32` |  | 0.196 | 0.196 | +0 (+0.0 %) |  |
| div | `div_duty_pct_16` |  | 49.83 | 49.83 | +0 (+0.0 %) |  |
| div | `div_start_ck_16` |  | 0.5331 | 0.5331 | +0 (+0.0 %) |  |
| div | `div_duty_pct_40` |  | 49.58 | 49.58 | +0 (+0.0 %) |  |
| div | `div_start_ck_40` |  | 0.3324 | 0.3324 | +0 (+0.0 %) |  |
| bias | `bias_start_ok` | bias_start (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_start_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| bias | `bias_ibias_ua` |  | 2.25 | 1.482 | -0.768 (-34.1 %) |  |
| bias | `bias_power_uw` |  | 344 | 247.4 | -96.6 (-28.1 %) |  |
| bias | `bias_vbn_mid` |  | 0.3258 | 0.3093 | -0.0165 (-5.1 %) |  |
| bias | `bias_vbp_mid` |  | 0.3975 | 0.4131 | +0.0156 (+3.9 %) |  |
| bias | `bias_vbn_lo` |  | 0.3468 | 0.3267 | -0.0201 (-5.8 %) |  |
| bias | `bias_vbn_hi` |  | 0.3043 | 0.2908 | -0.0135 (-4.4 %) |  |
| bias | `bias_vbp_lo` |  | 0.3786 | 0.3967 | +0.0182 (+4.8 %) |  |
| bias | `bias_vbp_hi` |  | 0.418 | 0.4312 | +0.0132 (+3.2 %) |  |
| bias | `bias_pole_ghz` |  | 11.27 | 9.203 | -2.06 (-18.3 %) |  |
| bias | `bias_settle_ps` |  | 28.65 | 34.88 | +6.24 (+21.8 %) |  |
| bias | `bias_start_ns` |  | 4.517 | 4.47 | -0.0467 (-1.0 %) |  |
| samp | `samp_flags_ok` | samp_flags (≥ 1) | 0 | 1 | +1 | pass |
| samp | `samp_delta_early_ps` | samp_delta_early (8.438…10.31 ps) | 8.5 | 11.5 | +3 (+35.3 %) | **FAIL** |
| samp | `samp_delta_late_ps` | samp_delta_late (8.438…10.31 ps) | 11.5 | 14.5 | +3 (+26.1 %) | **FAIL** |
| samp | `samp_h1` | samp_h1 (≤ 0) | 0 | 0 | +0 | pass |
| samp | `samp_h3` | samp_h3 (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| samp | `samp_flags_ok` | bench check (= 1) | 0 | 1 | +1 | pass |
| dd | `dd_ok` | dd_decision (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| dd | `dd_regen_shift_pct` |  | 1.003 | 1.003 | +0.00032 (+0.0 %) |  |
| dd | `dd_in_48_c0` |  | 47.98 | 47.98 | +0.0006 (+0.0 %) |  |
| dd | `dd_out_48_c0` |  | 0 | 0 | +0 |  |
| dd | `dd_in_52_c0` |  | 51.97 | 51.97 | +0 (+0.0 %) |  |
| dd | `dd_out_52_c0` |  | 1 | 1 | +0 (+0.0 %) |  |
| dd | `dd_in_48_c1` |  | 47.98 | 47.98 | +0.0006 (+0.0 %) |  |
| dd | `dd_out_48_c1` |  | 0 | 0 | +0 |  |
| dd | `dd_in_52_c1` |  | 51.97 | 51.97 | +0 (+0.0 %) |  |
| dd | `dd_out_52_c1` |  | 1 | 1 | +0 (+0.0 %) |  |
| regen | `regen_cgstrike_rclk_shift_ps` | cg_strike_shift (≤ 15 ps) | 0.005 | 0.002 | -0.003 (-60.0 %) | pass |
| regen | `regen_strike_bad` | regen_strike_bad (≤ 0 edges) | 0 | 0 | +0 | pass |
| regen | `regen_freq_ghz` |  | 3.2 / 1.6 | 3.2 / 1.6 | +0 (+0.0 %) / +0 (+0.0 %) |  |
| regen | `regen_cg0_rclk_max_mv` |  | 0 / 0 | 0 / 0 | +0 / +0 |  |
| regen | `regen_cgstrike_cg_rise_mv` |  | 39.69 / 39.72 | 39.71 / 39.72 | +0.0198 (+0.0 %) / +0.001 (+0.0 %) |  |
| regen | `regen_first_pulse_pct` |  | 48.93 / 49.37 | 47.94 / 48.97 | -0.992 (-2.0 %) / -0.402 (-0.8 %) |  |
| regen | `regen_ck_slew_ps` |  | 38.55 / 54.64 | 53.47 / 79.82 | +14.9 (+38.7 %) / +25.2 (+46.1 %) |  |
| regen | `regen_tpr_ps` |  | 36.01 / 37.82 | 37.46 / 39.86 | +1.45 (+4.0 %) / +2.04 (+5.4 %) |  |
| regen | `regen_tpf_ps` |  | 39.2 / 41.05 | 41.06 / 43.78 | +1.86 (+4.7 %) / +2.72 (+6.6 %) |  |
| regen | `regen_slew_ps` |  | 11.62 / 11.63 | 11.62 / 11.63 | -0.0057 (-0.0 %) / +0.0036 (+0.0 %) |  |
| regen | `regen_duty_dist_pct` |  | 1.021 / 0.5172 | 1.15 / 0.6268 | +0.13 (+12.7 %) / +0.11 (+21.2 %) |  |
| regen | `regen_power_uw` |  | 124.5 / 63.44 | 126.6 / 65.36 | +2.04 (+1.6 %) / +1.92 (+3.0 %) |  |
| regen | `regen_cgstrike_cg_dip_mv` |  | 50.19 / 50.2 | 50.18 / 50.2 | -0.0068 (-0.0 %) / +0.0019 (+0.0 %) |  |
| regen | `regen_strike_shift_ps` |  | 1.465 / 0.222 | 1.773 / 0.111 | +0.308 (+21.0 %) / -0.111 (-50.0 %) |  |
| vmon | `vmon_ok` | vmon_flags (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| vmon | `vmon_off_max_mv` | vmon_offset (≤ 10 mV) | 0.0252 | 0.9192 | +0.894 (+3547.6 %) | pass |
| vmon | `vmon_lo_v` |  | 0.21 / 0.21 | 0.2109 / 0.2109 | +0.000902 (+0.4 %) / +0.000902 (+0.4 %) |  |
| vmon | `vmon_slo_v` |  | 0.2625 / 0.2625 | 0.2634 / 0.2634 | +0.000906 (+0.3 %) / +0.000907 (+0.3 %) |  |
| vmon | `vmon_shi_v` |  | 0.4725 / 0.4725 | 0.4725 / 0.4725 | +1.39e-05 (+0.0 %) / +1.4e-05 (+0.0 %) |  |
| vmon | `vmon_hi_v` |  | 0.525 / 0.525 | 0.525 / 0.525 | +1.6e-05 (+0.0 %) / +1.6e-05 (+0.0 %) |  |
| vmon | `vmon_lo_off_mv` |  | 0.0172 | 0.9192 | +0.902 (+5244.2 %) |  |
| vmon | `vmon_slo_off_mv` |  | 0.0034 | 0.9097 | +0.906 (+26655.9 %) |  |
| vmon | `vmon_shi_off_mv` |  | -0.0202 | -0.0063 | +0.0139 (+68.8 %) |  |
| vmon | `vmon_hi_off_mv` |  | -0.0252 | -0.0092 | +0.016 (+63.5 %) |  |
| pdcp | `pdcp_clamp_hi_out_v` | clamp_hi (0.01…0.05 V) | 0.02181 | 0.0234 | +0.0016 (+7.3 %) | pass |
| pdcp | `pdcp_clamp_lo_out_v` | clamp_lo (0.01…0.05 V) | 0.02522 | 0.02278 | -0.00244 (-9.7 %) | pass |
| pdcp | `pdcp_clamp_hi_up_ok` | clamp_hi_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_clamp_lo_dn_ok` | clamp_lo_case (≥ 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pfd_mask_ok` | bench check (= 1) | 1 | 1 | +0 (+0.0 %) | pass |
| pdcp | `pdcp_leak_na` |  | 0.3784 | 0.3783 | -5e-05 (-0.0 %) |  |
| pdcp | `pdcp_leak_shunt_gohm` |  | 10 | 10 | +0 (+0.0 %) |  |
| pdcp | `cp_clamp_hi_v` |  | 0.5478 / 0.5478 | 0.5498 / 0.5498 | +0.00199 (+0.4 %) / +0.00199 (+0.4 %) |  |
| pdcp | `cp_iup_ua` |  | 98.04 | 98.11 | +0.0719 (+0.1 %) |  |
| pdcp | `cp_idn_ua` |  | 97.45 | 97.4 | -0.0447 (-0.0 %) |  |
| pdcp | `cp_clamp_hi_out_mv` |  | 22.77 | 24.76 | +1.99 (+8.7 %) |  |
| pdcp | `cp_clamp_lo_v` |  | 0.183 / 0.183 | 0.1821 / 0.1821 | -0.000883 (-0.5 %) / -0.000883 (-0.5 %) |  |
| pdcp | `cp_mismatch_pct` |  | 0.9095 | 1.081 | +0.172 (+18.9 %) |  |
| pdcp | `cp_clamp_lo_out_mv` |  | 26.98 | 27.86 | +0.883 (+3.3 %) |  |
| pdcp | `cp_leak_na` |  | 0.5998 | 0.5998 | +4.3e-05 (+0.0 %) |  |
| pdcp | `pfd_reset_ps` |  | 15.16 | 15.16 | -0.0006 (-0.0 %) |  |
| pdcp | `cp_power_uw` |  | 17.66 | 16.84 | -0.815 (-4.6 %) |  |
| pdcp | `pfd_power_uw` |  | 12.01 | 12.01 | -0.0002 (-0.0 %) |  |
| pdcp | `pdcp_q_m20_fc` |  | 1.737 | 1.793 | +0.056 (+3.2 %) |  |
| pdcp | `pdcp_q_m5_fc` |  | 0.4119 | 0.4312 | +0.0193 (+4.7 %) |  |
| pdcp | `pdcp_q_0_fc` |  | -0.08728 | -0.0788 | +0.00848 (+9.7 %) |  |
| pdcp | `pdcp_q_p5_fc` |  | -0.5933 | -0.594 | -0.000731 (-0.1 %) |  |
| pdcp | `pdcp_q_p20_fc` |  | -2.011 | -2.042 | -0.0305 (-1.5 %) |  |
| pdcp | `pdcp_gain_fc_per_ps` |  | -0.09372 | -0.09588 | -0.00216 (-2.3 %) |  |
| pdcp | `pdcp_gain5_fc_per_ps` |  | -0.1005 | -0.1025 | -0.002 (-2.0 %) |  |
| pdcp | `pdcp_offset_ps` |  | -0.9021 | -0.7942 | +0.108 (+12.0 %) |  |
| pdcp | `pdcp_clamp_hi_v` |  | 0.5468 | 0.5484 | +0.0016 (+0.3 %) |  |
| pdcp | `pdcp_clamp_hi_drift_mv` |  | 0.0268 | 0.0001 | -0.0267 (-99.6 %) |  |
| pdcp | `pdcp_clamp_hi_peak_v` |  | 0.5846 | 0.5892 | +0.00465 (+0.8 %) |  |
| pdcp | `pdcp_clamp_lo_v` |  | 0.1848 | 0.1872 | +0.00244 (+1.3 %) |  |
| pdcp | `pdcp_clamp_lo_drift_mv` |  | -0.299 | -4.38 | -4.08 (-1364.8 %) |  |
| pdcp | `pdcp_clamp_lo_peak_v` |  | 0.1396 | 0.1359 | -0.00376 (-2.7 %) |  |
| dline | `duty_shift_stage_pct` | dline_duty_shift (≤ 0.1 % of period) | 0.08654 | 0.3 | +0.213 (+246.7 %) | **FAIL** |
| dline | `g_min` | loop_gain_min (≥ 0.04) | 0.1534 | 0.1238 | -0.0296 (-19.3 %) | pass |
| dline | `g_max` | loop_gain_max (≤ 0.35) | 0.2904 | 0.255 | -0.0354 (-12.2 %) | pass |
| dline | `tune_min_pct` | band_tuning (≥ 12 %) | 23.42 | 24.6 | +1.18 (+5.0 %) | pass |
| dline | `f_low_ghz` | lock_range_low (≤ 1.6 GHz) | 1.448 | 0.9186 | -0.53 (-36.6 %) | pass |
| dline | `f_high_ghz` | lock_range_high (≥ 3.2 GHz) | 4.464 | 3.177 | -1.29 (-28.8 %) | **FAIL** |
| dline | `overlap_min_pct` | band_overlap (≥ 10 %) | 79.81 | 77.9 | -1.91 (-2.4 %) | pass |
| dline | `op_band_3g2` |  | 0 | -1 | -1 |  |
| dline | `op_vctrl_3g2` |  | 0.4151 | -1 | -1.42 (-340.9 %) |  |
| dline | `op_band_1g6` |  | 6 | 2 | -4 (-66.7 %) |  |
| dline | `op_vctrl_1g6` |  | 0.4573 | 0.439 | -0.0183 (-4.0 %) |  |
| dline | `i_cp_ua` |  | 0.000108 | 7.113e-05 | -3.69e-05 (-34.1 %) |  |
| dline | `g_search_min` |  | 0.1123 | 0.09243 | -0.0199 (-17.7 %) |  |
| dline | `g_search_max` |  | 0.3893 | 0.3419 | -0.0474 (-12.2 %) |  |
| dline | `k_dl_b0` |  | 639.3 | 957.5 | +318 (+49.8 %) |  |
| dline | `g_b0` |  | 0.1534 | 0.1238 | -0.0296 (-19.3 %) |  |
| dline | `duty_shift_b0_pct` |  | -0.08654 | -0.3 | -0.213 (-246.7 %) |  |
| dline | `k_dl_b1` |  | 699.2 | 1075 | +376 (+53.7 %) |  |
| dline | `g_b1` |  | 0.1678 | 0.139 | -0.0288 (-17.2 %) |  |
| dline | `duty_shift_b1_pct` |  | -0.07021 | -0.2621 | -0.192 (-273.2 %) |  |
| dline | `k_dl_b2` |  | 798.1 | 1247 | +449 (+56.3 %) |  |
| dline | `g_b2` |  | 0.1915 | 0.1613 | -0.0302 (-15.8 %) |  |
| dline | `duty_shift_b2_pct` |  | -0.06162 | -0.2349 | -0.173 (-281.1 %) |  |
| dline | `k_dl_b3` |  | 878.3 | 1376 | +498 (+56.7 %) |  |
| dline | `g_b3` |  | 0.2108 | 0.178 | -0.0328 (-15.6 %) |  |
| dline | `duty_shift_b3_pct` |  | -0.05492 | -0.2117 | -0.157 (-285.5 %) |  |
| dline | `k_dl_b4` |  | 963.6 | 1551 | +587 (+60.9 %) |  |
| dline | `g_b4` |  | 0.2313 | 0.2006 | -0.0307 (-13.3 %) |  |
| dline | `duty_shift_b4_pct` |  | -0.05585 | -0.1946 | -0.139 (-248.5 %) |  |
| dline | `k_dl_b5` |  | 1040 | 1684 | +644 (+61.9 %) |  |
| dline | `g_b5` |  | 0.2496 | 0.2178 | -0.0318 (-12.8 %) |  |
| dline | `duty_shift_b5_pct` |  | -0.0505 | -0.1791 | -0.129 (-254.6 %) |  |
| dline | `k_dl_b6` |  | 1137 | 1839 | +702 (+61.8 %) |  |
| dline | `g_b6` |  | 0.2728 | 0.2378 | -0.035 (-12.8 %) |  |
| dline | `duty_shift_b6_pct` |  | -0.04861 | -0.1665 | -0.118 (-242.6 %) |  |
| dline | `k_dl_b7` |  | 1210 | 1972 | +762 (+63.0 %) |  |
| dline | `g_b7` |  | 0.2904 | 0.255 | -0.0354 (-12.2 %) |  |
| dline | `duty_shift_b7_pct` |  | -0.04524 | -0.1543 | -0.109 (-241.1 %) |  |
| dline | `dly_b0_slo_ps` |  | 224 | 314.8 | +90.8 (+40.5 %) |  |
| dline | `dly_b0_shi_ps` |  | 361 | 521.4 | +160 (+44.4 %) |  |
| dline | `dly_b1_slo_ps` |  | 249.6 | 358.6 | +109 (+43.7 %) |  |
| dline | `dly_b1_shi_ps` |  | 403.3 | 595.2 | +192 (+47.6 %) |  |
| dline | `dly_b2_slo_ps` |  | 280.6 | 410.9 | +130 (+46.4 %) |  |
| dline | `dly_b2_shi_ps` |  | 452.8 | 680.9 | +228 (+50.4 %) |  |
| dline | `dly_b3_slo_ps` |  | 306.7 | 455.1 | +148 (+48.4 %) |  |
| dline | `dly_b3_shi_ps` |  | 494.8 | 754.6 | +260 (+52.5 %) |  |
| dline | `dly_b4_slo_ps` |  | 343.8 | 515.8 | +172 (+50.0 %) |  |
| dline | `dly_b4_shi_ps` |  | 555.2 | 854.2 | +299 (+53.9 %) |  |
| dline | `dly_b5_slo_ps` |  | 370.2 | 560.9 | +191 (+51.5 %) |  |
| dline | `dly_b5_shi_ps` |  | 597.6 | 928.2 | +331 (+55.3 %) |  |
| dline | `dly_b6_slo_ps` |  | 402 | 613.6 | +212 (+52.6 %) |  |
| dline | `dly_b6_shi_ps` |  | 648.2 | 1014 | +366 (+56.5 %) |  |
| dline | `dly_b7_slo_ps` |  | 428.2 | 658.8 | +231 (+53.9 %) |  |
| dline | `dly_b7_shi_ps` |  | 690.5 | 1089 | +398 (+57.7 %) |  |

4 failures in ff_rcslow.

<!-- end generated: passives -->
