# gastrel — benches

What each bench runs and prints; built ones name their file, planned ones carry the rules they must keep.
Every figure a bench prints comes from the run that printed it (schematic unless a bench says model).

## Built (first release)

| bench | file | what it runs | prints |
|---|---|---|---|
| `loop` | `benches/loop.py` (command) | the whole transistor deck (`blocks/gastrel.sp`), 3.2 GHz, 40 % input, preset band, trim code and vctrl, drain-and-arm start, four 46 fF loads | `locked spe_ps duty_err_max_pct power_mw`, initial error, drift, wall time, ms per time point |
| `dline` | `benches/dline.sp` | line + real bias, every tap loaded alike, vctrl swept over the window, 8 bands | `f_low_ghz f_high_ghz overlap_min_pct`, K_DL and window-end delays per band |
| `bias` | `benches/bias.sp` | bias block: start-up, ibias, vbn/vbp against vctrl | bias figures |
| `rx` | `benches/rx.sp` | receiver with real bias: trim code sweep at 1.6 and 3.2 GHz; band change while the trim node rises | range, worst step, monotonic, code for 40 % input, `rx_ckf_extra_edges`, `rx_gate_runt` |
| `pdcp` | `benches/pdcp.sp` | PFD + pump + 500 fF, phase offsets of both signs, arm; up held on (ref stopped) and dn held on (fb stopped) for 60 ns at 1.6 GHz; static pumps swept over the window | pump currents and mismatch, static clamps, reset pulse, zero-charge offset, mask, held clamps and their distance outside the window's ends (`pdcp_clamp_hi_out_v`, `pdcp_clamp_lo_out_v`), leakage on vctrl at mid-window (`pdcp_leak_na`) |
| `samp` | `benches/samp.sp` | window and harmonic samplers | Δ each side, flags |
| `vmon` | `benches/vmon.sp` | window monitor on four rising vctrl ramps through 2, 2.5, 4.5 and 5 sevenths of vdd, vctrl on a 500 fF node, 400 MHz clock | trip points `vmon_lo_v vmon_slo_v vmon_shi_v vmon_hi_v`, their offsets, `vmon_ok` (every flag at both ends of each ramp) |
| `regen` | `benches/regen.sp` | regenerator driven by a real line stage, 46 fF load, 3.2 and 1.6 GHz; a strike on the `cg` net through its real local driver | delay, slew, duty distortion, power, first pulse after enable, cg strike dip and edge shift |
| `div` | `benches/div.sp` | TSPC divide-by-8 at 3.2, 1.6 and 4 GHz | ratio, lclk duty |
| `dd` | `benches/dd.sp` | duty detector on four-phase clocks at 49 % and 51 % | decision right with chop 0 and 1 |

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
- `quad`, `rxdd`, `noise`, `model`, `flow`: as the plan's table of benches.
