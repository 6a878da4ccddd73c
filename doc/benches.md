# gastrel — benches

What each bench runs and prints; built ones name their file, planned ones carry the rules they must keep.
Every figure a bench prints comes from the run that printed it (schematic unless a bench says model).

## Built (first release)

| bench | file | what it runs | prints |
|---|---|---|---|
| `loop` | `benches/loop.py` (command) | the whole transistor deck (`blocks/gastrel.sp`), 3.2 GHz, 40 % input, preset band, trim code and vctrl, drain-and-arm start, four 46 fF loads | `locked spe_ps duty_err_max_pct power_mw`, initial error, drift, wall time, ms per time point |
| `dline` | `benches/dline.sp` | line + real bias, every tap loaded alike, 8 bands at the window ends, the search thresholds and vdd/2 ± 25 mV; per band a locked-like duty run pair (T = the band's delay at vdd/2, d0 brought to 50 %) | `f_low_ghz f_high_ghz overlap_min_pct` at the search thresholds and their `_win` twins at the window ends, `tune_min_pct`, K_DL and g per band, `g_min g_max` (at vdd/2) and `g_search_min g_search_max` (steepest and flattest slope between the search thresholds), `duty_shift_stage_pct` (worst band) and per band, delays at the thresholds, the loop's band and vctrl at 3.2 and 1.6 GHz |
| `bias` | `benches/bias.sp` | bias block: start-up, ibias, vbn/vbp against vctrl | bias figures |
| `rx` | `benches/rx.py` (command; fixture `benches/rx.sp`) | receiver with real bias, its line stage and divider as loads, vctrl held by the bench; every code -63..63 stepped in one transient at mid-window (40 % input at 3.2 GHz in band 0 and 1.6 GHz in band 7, every third code at 60 % input at 3.2 GHz); codes -63, 0, +63 at both window ends with band 0 at 3.2 GHz and band 7 at 1.6 GHz, 40 and 60 % input; band change 0 -> 7 while t1 rises, gate closed | `rx_range_min_pct rx_step_worst_pct rx_monotonic rx_dead_cases`, per-frequency range, steps and centring codes, the per-code duty tables, `rx_swing_min_pct`, `rx_power_uw`, `rx_ckf_extra_edges`, `rx_gate_runt` |
| `pdcp` | `benches/pdcp.sp` | PFD + pump + 500 fF, phase offsets of both signs, arm | pump currents and mismatch, clamps, reset pulse, zero-charge offset, mask |
| `samp` | `benches/samp.sp` | window and harmonic samplers | Δ each side, flags |
| `vmon` | `benches/vmon.sp` | window comparators on a vctrl ramp | trip points |
| `regen` | `benches/regen.sp` | regenerator driven by a real line stage, 46 fF load, 3.2 and 1.6 GHz; a strike on the `cg` net through its real local driver | delay, slew, duty distortion, power, first pulse after enable, cg strike dip and edge shift |
| `div` | `benches/div.sp` | TSPC divide-by-8 at 3.2, 1.6 and 4 GHz | ratio, lclk duty |
| `dd` | `benches/dd.sp` | duty detector on four-phase clocks through regenerators into their loads, 48 % and 52 % at the source | decision right with chop 0 and 1 |
| `rxdd` | `benches/rxdd.py` (command) | at 1.6 and 3.2 GHz with 60 % input, in parallel: short line runs find the band and vctrl for one period; then receiver, line, four regenerators with 46 fF loads, divider and duty detector in one transient, which pauses after each deciding lclk edge while the control script sets the next trial code (7-bit search with chop 0, then chop 1; code = their mean) | `duty_err_pct` (worst output, worst frequency), codes found (plain, chopped, mean) and each output's duty per frequency, band, vctrl, wall times |

## Planned, with the rules they must keep

- `agree` (second release): the fitted model and the transistors on one input phase step **and** on a decay
  from the same `vctrl` offset with a steady input; both compared as a share of the initial error, the worse
  printed as `step_err_pct`. (A phase step alone reaches d0 and d4 alike and leaves an error of δ for one
  cycle whatever the loop gain, so a model with no pump or half the gain would pass the 20 % row.)
- `logic` (second release): the band search judges bands against thresholds tighter than `vc_lo`/`vc_hi` by
  the simulated temperature and supply drift, so the band it keeps has room before the clamp; a drift case
  after lock (temperature or supply moving the line by the plan's range) must hold lock. The logic keeps a
  calibration-complete flag: on wake it relocks from the held values only if it is set, and otherwise restarts
  band search and DCC with `cg` = 0; the bench raises `stby` during each search.
- `strike` (third release): every node of one regenerator, eight times a cycle, both polarities its diffusions
  allow, including the `cg` net of the regenerator struck through its real local driver (`cgbuf`), never an
  ideal source.
- `quad`, `noise`, `model`, `flow`: as the plan's table of benches.
