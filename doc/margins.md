# gastrel — margins

No analog layout is drawn on ASAP7 here, so every wire load doubled (`wscale` = 2) stands in for the layout's
wiring, and the crossings that the specification's ranges allow stand beside the three corners. This guide
says how you run both, what the tables hold, and what the runs of this release found. Every figure is a
schematic figure (transistors in ngspice, pre-layout); none comes from the model or from an extracted layout.

## Running them

`make margins` runs every corner bench with every wire load doubled at tt, ss and ff, and `make crossings` runs
each block's shortest bench at the four crossing cases. Both run `python3 -m gastrel.margins`, which calls
`signoff sim signoff/gastrel.toml BENCH --corner CORNER --at KEY=VALUE --out DIR` once a bench and case, keeps
at most two ngspice processes at once (the receiver's bench runs two, and takes both), and prints each run as
it starts and ends. Each run leaves its folder under `build/margins/CASE/BENCH` or `build/crossings/CASE/BENCH`
and what signoff printed beside it (`BENCH.log`, ending in a status line with the exit code, the wall time and
the commit). The tables go to `build/margins/table.md` and `build/crossings/table.md` and into the generated
sections at the end of this guide.

The 1× figures that each case is held against come from one of two places, and the runs table names which:

- a whole sign-off run's folder, if you name it: `make crossings BASE_RUN=/path/to/build/signoff/gastrel
  BASE_LABEL="whole sign-off run of 3d6993c"`. Its figures serve for every bench that run ran at the corner;
- otherwise a 1× run of the bench at the corner, made by the same command under `build/base/CORNER/BENCH`.
  The benches that no row reads (`div`, `bias`, `dd`, `samp`) are not in a whole sign-off run, so they always
  get their own 1× run.

`MARGIN_ARGS` narrows a run: `make margins MARGIN_ARGS="--benches regen,div --cases tt_w2"`. Add `--resume` to
run only what has no finished folder yet, and `--table-only` to write the tables again from the folders. A
bench left out is written in the table as not run, with the reason (`--not-run BENCH=reason`).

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
that setting and the runs table says which was not applied; a bench whose deck uses neither `rscale` nor
`cscale` cannot take the passives' cases at all and is written as not run, with signoff's message.

## What the crossings showed

Runs of `make crossings` on the blocks of commit 3d6993c (the runs table names each run's commit, which differs
from it only in the margins driver and documents), schematic, with the 1× figures from the whole sign-off run
of 3d6993c where it ran the bench and from the driver's own 1× runs (`div`, `bias`, `dd`, `samp`) otherwise.
The receiver's bench (`rx`) is in the table only where it ran. Failures, with their cause where it was traced
(the note "Margins: what failed at the crossings and with the wire loads doubled" has the detail):

- **The line misses the lock range at both temperature crossings** (`dline`). At ff 125 °C 0.665 V band 7
  reaches down to 1.795 GHz, not 1.6 (`lock_range_low`); at ss −40 °C band 0 reaches 2.925 GHz, not 3.2
  (`lock_range_high`). The stage's current spreads about 3× between them, more than the eight bands cover.
  Every other row of the line holds at both: overlap 64.6 % and 74.0 %, tuning 14.7 % and 24.1 %, g
  0.150–0.285 and 0.115–0.271.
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
- **The divider's, the samplers' and the pump's benches find no operating point at ss −40 °C** (`div`, `samp`,
  `pdcp`), and the divider's and the samplers' none at the plain ff corner either (also −40 °C): the runs are
  void. With `uic` on the transient the divider divides by 8 at every frequency and the samplers give Δ 13.5
  ps early and 16.5 ps late with every flag right (ss −40 °C, copies of the run's decks). The pump's bench
  was not traced.
- **The duty detector's bench reads 48 % as above 50 % at ss −40 °C** (`dd_ok` = 0). The detector is right:
  the kit inverter and the regenerator add +2.9 % to the source's duty there, so the outputs run at 50.9 %.
  The bench judges the decision against the source's duty.

What held: the regenerator at every crossing (cg strike shift 0.001–0.034 ps against 15; its duty distortion
moves from −1.2 % at ss to +2.8 % at ss −40 °C), the bias (starts at every case; ibias 1.20 µA at ss −40 °C and
3.61 µA at ff 125 °C), the window monitor (worst offset 0.92 mV), the pump's clamps (up to 44.1 mV outside the
window at ff 125 °C against 50; its up/dn mismatch reaches 5.5 % and its leakage 6.9 nA there), the detector at
ff 125 °C, and the enable at the other three cases.

signoff refuses a setting that a deck's own text never uses, so the passives' cases are partial: `regen` ran
with `rscale` only, `dline`, `pdcp` and `vmon` with `cscale` only, and `bias`, `dd`, `samp` and `div` not at all
(`div8` holds no ideal R or C, so for it the case is the plain corner). The command benches (`enable`, `rx`)
took both.

## What the doubled wire loads showed

Runs of `make margins` for the short benches (`dline`, `pdcp`, `regen`, `div`, `bias`, `dd`, `samp`, `vmon`,
`enable`) at tt, ss and ff, schematic, against the same 1× figures as above. The long benches (`loop`, `agree`,
`model`, `rxdd`, `noise`) and the receiver's (`rx`) did not run with the loads doubled; the table says so.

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
