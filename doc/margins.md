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
bench prints a figure more than once), then the bench's own pass flags that no row reads (`div_ratio_*` = 8,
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
