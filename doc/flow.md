# gastrel logic flow

The control logic (`ctrl` and the modules under it in `rtl/`, without the `d_cosim` wrapper `ctrl_cosim`)
is taken to a routed layout by the kit's stock OpenROAD flow for ASAP7 (OpenROAD-flow-scripts under
`$FLOW_HOME`). The project adds only the design's settings in `flow/`: the configuration, the constraints,
the pin placement and the few lines that the flow runs after clock tree synthesis. The bench `flow` runs
the flow, times the routed logic at the kit's slow and fast corners and counts the route violations.

## Running it

Run the bench as the sign-off does, with its own out folder:

```
signoff sim signoff/gastrel.toml flow --out build/flow
```

or run the flow alone with `make -C flow OUT=../build/flow/work`. Every file that the flow writes
(results, logs, objects and reports) goes under the out folder, and nothing is written in `$FLOW_HOME` or
in the source tree. The flow uses 2 cores (`NUM_CORES` in `flow/config.mk`). The flow's `make lvs` fails
as installed and is not run.

The bench prints these figures:

| figure | meaning |
|---|---|
| `slack_slow_ps`, `slack_fast_ps` | worst of setup and hold slack at that corner (rows `slack_slow`, `slack_fast`) |
| `setup_slack_slow_ps`, `hold_slack_slow_ps`, and the same at `fast` | the two sides apart |
| `violations` | detailed-route DRC violations, unrouted nets and antenna violations (row `route_violations`) |
| `drc_violations`, `unrouted_nets`, `antenna_violations` | the three counts apart |
| `flow_wall_s`, `flow_bench_wall_s`, `cpu_s` | wall seconds of the flow and of the bench, CPU seconds of the bench with every tool it ran |

Each corner is timed in its own OpenROAD session (`flow/slack.tcl`) with only that corner's Liberty
loaded, on the final database and the parasitics that the flow extracted from the routed layout, with the
constraints read again after the tree and the clocks propagated. Setup, hold, recovery and removal checks
count. The DRC count and the antenna count come from the detailed router's metrics and its last antenna
check. The unrouted nets are the signal nets of two or more pins without a routed wire in the final
database. The bench fails when the flow stops, when a result file is missing or when any of these figures
cannot be read.

## Constraints

Times in `flow/constraint.sdc` are in ps and loads in fF, as the kit's Liberty counts them.

| item | value | reason |
|---|---|---|
| `lclk` | 2500 ps | the host clock's top of 3.2 GHz divided by 8 |
| `pclk` | 10000 ps | 100 MHz, the register bus rate that the logic bench drives |
| clock uncertainty | 50 ps setup, 10 ps hold | |
| derate | 0.95 early, 1.05 late | the sign-off's 5 % on cells and nets |
| bus inputs and outputs (`pclk`) | 3000 ps max, 0 min | 30 % of the period on each side of the logic |
| analog controls and status outputs (`lclk`) | 750 ps max, 0 min | 30 % of the period for the kit buffers and wires into the analog blocks |
| analog flags, `stby`, `rst_n` | at most 500 ps, no hold check | asynchronous, each lands on a two-flop synchroniser |
| crossings between `lclk` and `pclk` | at most 500 ps, no hold check | the clocks are asynchronous and every crossing lands on a two-flop synchroniser |
| input driver, output load | BUFx4, 2 fF | |

The port budgets count from the mean clock arrival at the registers (`at_mean_arrival` from the
sign-off's `sdc.tcl`). Before the tree that is the ideal clock edge, so the flow reads the constraints
again after clock tree synthesis (`flow/post_cts.tcl`, with the flow's own repair after the tree turned
off) and repairs setup and hold against the built tree. The crossings and the asynchronous inputs keep a
bound by `set_max_delay -ignore_clock_latency` with `set_false_path -hold`, never by clock groups or full
false paths, so that a long wire into a synchroniser still shows.

## Corners and floorplan

Synthesis maps to the slow Liberty (`CORNER = WC`). Placement, the tree and the repairs see both corners
at once (`CORNERS = slow fast`, with the kit's SS and FF lists), and hold is repaired with a margin of
20 ps (`HOLD_SLACK_MARGIN`). The die is 27 × 27 µm with a core of 24.84 × 24.84 µm. The analog flags and
controls are placed on the left edge, which faces the loop, the register bus on the right edge, the
status outputs on the top edge, and `lclk`, `pclk` and `rst_n` on the bottom edge (`flow/pins.tcl`).

## Results

In the whole sign-off run of ca9a7b6, with the status word registered before its synchroniser, the worst
slack is 52.8 ps at the slow corner and 18.2 ps at the fast corner, both hold, the worst setup slack 299.0
and 397.6 ps, and the route has no violation (routed layout). The bench took 566 s wall and 602 CPU
seconds there, beside the other benches. The tables below come from an earlier single run, `signoff sim
signoff/gastrel.toml flow --out build/flow15/run3` on commit 7003116 on 2 cores, whose status word still
left two bits from gates. They are from the routed layout of the logic, timed with the kit's Liberty.

| figure | slow (SS 0.63 V 100 °C) | fast (FF 0.77 V 0 °C) |
|---|---|---|
| worst setup slack (the `lclk` to `pclk` crossing into the status synchroniser) | 203.2 ps | 360.0 ps |
| worst hold slack (inside `lclk`, into the load code and the `stby` synchroniser) | 54.9 ps | 18.7 ps |
| row `slack_slow` / `slack_fast` (limit ≥ 0) | **54.9 ps** | **18.7 ps** |
| worst setup slack inside `lclk` | 1274.6 ps | 1508.6 ps |

| figure | value |
|---|---|
| row `route_violations` (limit 0) | **0** (0 DRC, 0 unrouted nets, 0 antenna) |
| cells, without fill | 2208: 300 flip-flops, 952 gates, 263 inverters, 322 tie cells, 184 tap cells, 149 repair buffers, 29 clock buffers, 9 clock inverters |
| cell area | 265.9 µm² |
| core and die | 617.0 µm² and 729 µm² |
| utilisation | 43.1 % |
| wire length | 5192 µm |
| run time | 328 s wall (flow 319 s, of which detailed route 161 s), 497.7 CPU seconds |

Most of the tie cells (303 of 322) hold the unused set or reset input of the kit's flip-flop with
asynchronous set and reset, which every register of the logic maps to. The
detailed router's first pass left 451 DRC violations, and its fourth pass cleared them.

![routed logic](logic_layout.png)

The routed logic, from the GDS of the whole sign-off run of ca9a7b6 (routed layout, `$PYTHON_EXE
benches/plot_layout.py build/signoff/gastrel/spec/flow/tt` with the klayout module): cell outlines in grey, M2 blue, M3 red, M4 green,
M5 and the power stripes orange, M6 purple, pins black.

## What is not covered

The flow's LVS is not run, and no KLayout DRC deck is run on the GDS. Only the detailed router's own DRC
and antenna checks count. The timing is the bench's own reading of the flow's extraction, not the
sign-off's timing group, which judges designs of kind block only. The status word crosses into `pclk`
bit by bit from a register on `lclk`; the flow's first runs had two of its bits (`dcc_sat` and the standby
request) straight from gates, whose glitches the synchroniser could catch for one `pclk` cycle.
