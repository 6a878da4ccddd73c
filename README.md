# gastrel

A four-phase clock generator for the DRAM interface of a radiation-tolerant many-core processor. A
delay-locked loop takes the host's 1.6–3.2 GHz clock and delivers duty-corrected 0/90/180/270° clocks, each
through a split-output SEU-tolerant regenerator into 64 flip-flop clock pins. Pre-layout, on the ASAP7
predictive FinFET models (BSIM-CMG) at 0.7 V ±5 %, −40…125 °C, simulated in ngspice. The control logic is
synthesisable SystemVerilog.

```
 ck_in ─▶ rx: input inv ─┬─ ckf (free-running) ─▶ div8 (TSPC) ─▶ lclk 200–400 MHz ─▶ ctrl (SystemVerilog)
 (host)                  └─▶ trim stage (trim_up/dn) ─▶ gate (rx_on, retimed) ─▶ ckr          │ seq, band_search,
                                                                                               │ dcc_search,
     ckr ─▶ S0 ─d0─▶ S1 ─d1─▶ S2 ─d2─▶ S3 ─d3─▶ S4 ─d4─▶ S5 (dummy)   band[2:0], vbn, vbp      │ lock_detect, regs
             │        ▼        ▼        ▼        ▼                                             │ (APB on pclk)
             │     regen90  regen180 regen270  regen0 ─▶ rclk{0,90,180,270} ─▶ 64 × CLK pin (cg)│
             ▼                                                                                 │
   pfd: ref=d0, fb=d4, arm ─▶ up/dn ─▶ cp ─▶ vctrl ═ Cloop ─▶ bias ─▶ vbn, vbp                  │
   samp: d4 against d0 ±Δ, d1 and d3 at d0 ──────────────── win_early, win_late, h1, h3 ───────▶│
   vmon: vctrl against the window ends and the search thresholds ── vc_lo, vc_hi, vs_lo, vs_hi ▶│
   dd: Σ rclk and Σ complements ─▶ RC ─▶ StrongARM @ lclk ─────────── dd_out ──────────────────▶│
   ctrl ─▶ arm, rx_on, vc_preset, cg, chop, band[2:0], trim_up/dn[5:0]; status and codes on the register bus
```

The logic calibrates the loop by itself from reset: it searches the coarse band from the shortest delay up,
locks, turns the outputs on by drain and arm, searches the receiver's duty code on the detector and then
tracks it. Its user guide is `doc/logic.md`; the behavioural model and the noise estimate have their own
(`doc/model.md`, `doc/noise.md`), and `doc/benches.md` says what each bench runs and prints.

## Results

This change repairs the control logic and the model. The lock detector masks only the window samplers'
samples of the few `lclk` after a trim code change, so a loss of lock shows while the duty code tracks. The
duty tracking follows the detector's plain and chopped crossings, each decided at its own code, and applies
their mean, so the comparator's offset no longer leaves a dead zone; the outputs spend 7 `lclk` in 128 at a
crossing's code for it (the logic guide, Tracking). A code load follows a standby change during it, and a
start written in standby is kept for the wake. The logic bench gained those cases and one sampler decision a
`lclk`, and its reset test now checks every output's value. The model's receiver fit is made at 40, 50 and
60 % input at 1.6 and 3.2 GHz and used at the input's own duty, so the loop at 1.6 GHz with 60 % input now
runs from a code that centres its outputs, judged by the new row `duty_loop_1g6`. The whole run took 2423 s
(spec 1646 s, faults 777 s) against the plan's 4,500 s (`doc/benches.md`, Run times).

Second release: the control logic, the fitted behavioural model, the second cuts of the line, the bias, the
pump clamps and the window monitor, the receiver's third cut, and the benches `logic`, `model`, `rxdd` and
`noise`. "Schematic" means transistors in ngspice, pre-layout; "model" means the behavioural loop fitted to
block decks of the same run. No figure here comes from an extracted layout. Every figure in the first table
comes from the whole sign-off run, `signoff run signoff/gastrel.toml` in `bash .ci/run` on a fresh clone of
commit fceefa2 (the run that these figures name); after it only the pending list, the documents and the lock plot changed.
`signoff/pending` gives the reason for every row not met.

| row (limit) | tt | ss | ff | bench, kind |
|---|---|---|---|---|
| lock on transistors, 3.2 GHz, 40 % input, from the model's codes (1) | **1** (from −39.9 ps, 12.8 % of T) | 1 (from +44.2 ps, 14.1 %) | 1 (from −39.8 ps, 12.7 %) | `loop`, schematic |
| band, trim code and vctrl that the model's calibration found | 0, −49, 0.351 V | 0, −62, 0.267 V | 0, −40, 0.412 V | `loop`, model |
| static phase error d0→d4 (≤ 5 ps) | 0.93 ps | 1.49 ps | 1.43 ps | `loop`, schematic |
| worst output duty error at the model's code (≤ 1.5 %) | **0.19 %** | **1.04 %** | **0.73 %** | `loop`, schematic |
| the model's duty error at that code | 1.16 % | 0.97 % | 1.51 % | `loop`, model |
| power at 3.2 GHz, four loaded outputs (≤ 4 mW at tt; stretch 2.5) | 1.07 mW | 0.96 mW | 1.28 mW | `loop`, schematic |
| lock on transistors at 1.6 GHz, 60 % input (1, own row) | 1 (from −84.4 ps, 13.5 %) | 1 (from −81.7 ps, 13.1 %) | 1 (from −85.5 ps, 13.7 %) | `loop`, schematic |
| worst output duty error at 1.6 GHz, 60 % input, from the model's code (≤ 1.5 %, own row) | 1.13 % | 0.48 % | 1.28 % | `loop`, schematic |
| model against transistors, vctrl decay and input phase step after the judged cycles (≤ 20 %) | **5.1 %** | **10.0 %** | **6.2 %** | `loop`, schematic against model |
| model loop gain per cycle over the bands at vdd/2, fitted line and pump (0.04…0.35, own rows) | 0.131–0.286 | 0.099–0.235 | 0.141–0.275 | `model`, schematic decks |
| the pump's zero-charge offset from the model's fit (±2 ps, own row) | +0.52 ps | +0.95 ps | −1.02 ps | `model`, schematic decks |
| lowest frequency a band reaches, vctrl at the search thresholds (≤ 1.6 GHz) | 1.21 GHz | 1.08 GHz | 1.45 GHz | `dline`, schematic |
| highest frequency a band reaches, same (≥ 3.2 GHz) | 3.80 GHz | 3.25 GHz | 4.46 GHz | `dline`, schematic |
| least overlap of adjacent bands, same (≥ 10 %) | 72 % | 53 % | 80 % | `dline`, schematic |
| least tuning of a band, same (≥ ±12 %, own row) | 20.2 % | 14.7 % | 23.4 % | `dline`, schematic |
| duty shift a line stage (≤ 0.1 % of T, own row) | 0.019 % | 0.084 % | 0.087 % | `dline`, schematic |
| loop gain per cycle over the bands at vdd/2 (0.04…0.35, own rows) | 0.13–0.27 | 0.11–0.24 | 0.15–0.29 | `dline`, schematic |
| duty after the DCC search on transistors, 60 % input, worst of 1.6 and 3.2 GHz (≤ 1.5 %) | **0.16 %** | **0.50 %** | **0.59 %** | `rxdd`, schematic |
| added random jitter at 1.6 GHz, ss (≤ 0.8 ps) | | **0.797 ps** | | `noise`, schematic estimate |
| logic bench failures (0) | 0 of 511 checks | | | `logic`, model |
| unknown outputs after reset, Icarus (0) | 0 | | | `logic` |
| output bits off their reset values, in reset and 24 `lclk` after release, Icarus (0, own row) | 0 | | | `logic` |
| model cold starts reaching cal_done with lock (2, own row) | 2 | 2 | 2 | `model`, model |
| quadrature, mismatch seeds 1–10, line at T ± 2 ps (≤ 1.5 %) | 5.03 % | 3.31 % | 6.25 % | `quad`, schematic |
| strike, 5 fC on every node of one regenerator, 8 times a cycle, 3.2 and 1.6 GHz: bad pulses (0) | **0** | **0** | **0** | `strike`, schematic |
| strike: largest output edge shift (≤ 15 ps, stretch) | 9.74 ps | 15.87 ps | 8.28 ps | `strike`, schematic |
| chain strikes on p1, n1, on, op: rclk edges moved over T/10 (0, own row) | 0 | 0 | 0 | `regen`, schematic |
| relock after 10 µs standby (≤ 5 ps) | — | — | — | `model` (fourth release) |
| drain-and-arm enable and disable: runts, pulses with cg = 0, missed pulses (0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | `enable`, schematic |
| rclk edge shift for a strike on the local cg net (≤ 15 ps) | 0.007 ps | 0.015 ps | 0.005 ps | `regen`, schematic |
| receiver trim range, least of ±63 at 3.2 and 1.6 GHz, mid-window (≥ 13 %, own row) | **14.0 %** | **13.8 %** | **13.1 %** | `rx`, schematic |
| receiver worst trim step (≤ 0.4 %, own row) | 0.32 % | 0.34 % | 0.36 % | `rx`, schematic |
| receiver cases with no clock, every code (0, own row) | 0 | 0 | 0 | `rx`, schematic |
| band change while the trim node rises: extra ckf edges, gate runts (0) | 0, 0 | 0, 0 | 0, 0 | `rx`, schematic |
| pump clamps with up or dn held on, mV outside the window ends (10…50, own rows) | 18.9 / 26.3 | 24.8 / 32.0 | 21.8 / 25.2 | `pdcp`, schematic |
| window monitor, worst trip offset of four thresholds (≤ 10 mV, own row) | 0.06 mV | 0.89 mV | 0.03 mV | `vmon`, schematic |
| divider ratio after reset at 3.2 and 1.6 GHz (8 ± 0.01, own rows) | 8, 8 | 8, 8 | 8, 8 | `div`, schematic |
| bias settles from a 0 V supply ramp (1, own row) | 1 | 1 | 1 | `bias`, schematic |
| duty detector decides 48 % and 52 % right, chop 0 and 1 (1, own row) | 1 | 1 | 1 | `dd`, schematic |
| window samplers' flags right at −20…+20 ps (1, own row) | 1 | **0** | **0** | `samp`, schematic |
| window samplers' early and late side (3 % of T ± 10 %: 8.44–10.31 ps, own rows) | **15.5, 19.5 ps** | **28.5, 26.5 ps** | 8.5, **11.5 ps** | `samp`, schematic |
| harmonic samplers h1 = 0, h3 = 1 at one period (own rows) | 0, 1 | 0, 1 | 0, 1 | `samp`, schematic |

That run ended SIGNOFF OPEN: every failing item was on the pending list. Its faults check (777 s) caught all
five planted faults: the logic's search starting from band 7 (`logic_bench`, 180 failed checks), a start
written in standby dropped (`logic_bench`, 4), `seq`'s state left out of the reset (`logic_reset_wrong`, 62
bits), the regenerator's split-output inverters fed from the NAND's p-side net (`regen_strike_bad`) and the
pump's dn source at twice its mirror ratio, which moves the pump's zero-charge offset to −4.06 / −3.54 /
−5.33 ps at tt / ss / ff (`model_pump_offset`).

The noise estimate's shares at ss are line 0.59, regenerator 0.35, receiver 0.22, bias 0.31 and pump
0.15 ps (`noise`, schematic estimate); the total sits 0.003 ps under its limit, and `doc/noise.md` says
how far the shares move with the kicks chosen.

Blocks, from their own benches:

| block | devices | figures (bench, tt, schematic) |
|---|---|---|
| `dl_stage` ×6 (`dline`) | 18 each | band 0 reaches 3.80 GHz and band 7 1.21 GHz between the search thresholds; g 0.13–0.27 over the bands at vdd/2 (`dline`) |
| `bias` | 16 | replica at 4 × a stage's current; vctrl→vbp pole 8.8 GHz (was 0.61), 0.26 mW, starts in 4.3 ns (`bias`, single-corner run) |
| `rx` | 124 | trim legs on slvt with their own bias diodes; code +45 brings a 60 % input to 50 % at 3.2 GHz (`rx`, single-corner run) |
| `pfd` + `cp` | 40 + 40 | I_CP 97.4/97.1 µA, up/dn mismatch 0.74 % over the window, zero-charge offset +0.44 ps, reset pulse 20.4 ps, leakage on vctrl 0.15 nA at mid-window (`pdcp`) |
| `samp` | 48 | window Δ 15.5 ps early / 19.5 ps late; h1 = 0, h3 = 1 at one period (`samp`, first release) |
| `vmon` | 76 | trips at 0.200, 0.250, 0.450 and 0.500 V (`vmon`) |
| `regen` (`sonand2` ×2, `soinv` ×2, `rcomb`, `cgbuf`) | 42 | ck→rclk 47–50 ps, slew 15.5 ps into 46 fF, duty distortion +0.23…0.57 %, 54–105 µW at 1.6–3.2 GHz (`regen`) |
| `div8` | 39 | ÷8 at 1.6, 3.2 and 4 GHz, lclk duty 49.5 % (`div`, first release) |
| `dd` | 43 | right decision at 48 % and 52 % at the source, through regenerators, with chop 0 and 1, at tt, ss and ff (`dd`) |
| `ctrl` | 1530 cells, 300 flip-flops after `yosys synth` | cold start to cal_done in 0.72 µs at 3.2 GHz and 2.77 µs at 1.6 GHz (`logic`, model) |

The loop bench first fits the model to block decks at the corner, lets the model's logic calibrate at 3.2 GHz
with 40 % input and at 1.6 GHz with 60 % input (band search, lock, outputs on, DCC search), and then runs the
whole transistor deck from the band, trim code and vctrl that each calibration found, with vctrl offset for
at least 10 % of T of phase error and the controls driven as on a wake. After the 3.2 GHz run's judged cycles
the input steps 10 % of T later, and the model's response to the same decay and step is compared with it.
Wall and CPU seconds of every bench run of the whole sign-off run, on 8 cores shared by every bench, are in
`doc/benches.md`. In that run `loop` took 902-1192 s a corner, over the plan's 12 minutes a corner, and every
other bench less than 12 minutes; the whole run took 2423 s against the aim of 30 minutes (listed in
`signoff/pending` as `bench-times`; the bench-times note has the rest).

The lock transient at tt and the input phase step after it (`loop` bench, tt, schematic, from the model's
codes, in the whole sign-off run above; generated by `benches/plot_loop.py`):

![lock transient](doc/loop_lock_tt.png)

Tuning curves of the eight bands at tt (`dline` bench, tt, schematic, same run; `benches/plot_dline.py`):

![tuning curves](doc/dline_tuning.png)

Third release: the margins. Its figures below come from single-corner runs of each bench (`signoff sim`,
schematic) on the blocks of the second release, which this release leaves unchanged, where they do not name
the whole run above:

- The strike campaign (`strike`) strikes 25 nets of one regenerator, 37 node and polarity cases, at eight
  times a cycle at 3.2 and 1.6 GHz, 592 strikes a corner, with a junction diode on each struck diffusion.
  No strike makes an extra, missing or short pulse at any corner; the largest edge shift is 15.87 ps at ss
  (rcomb's node n5 struck up), over the 15 ps stretch row. The map of the worst shift by node and strike
  time at tt is `doc/strike_map_tt.png` (`benches/plot_strike.py`).
- Mismatch (`quad`) misses its row at every corner: the threshold offsets of the line stages' starved feet
  set most of the spread (81 % of a stage's variance at tt). Closing it needs a stage that does not set its
  delay through one low-density device; `doc/notes/quad.md` gives the sizes. A second attempt, every device
  and capacitor of the line stage at 16 times, reached 1.756 % at tt (quad, schematic) at about 4.3 mW for
  the part, and is not kept.
- Every wire load doubled (`make margins`) and the crossings (`make crossings`) are tabled in
  `doc/margins.md`, failures included: with doubled loads the line reaches 2.94 GHz at tt and 2.48 GHz at
  ss, not 3.2; at ss −40 °C it reaches 2.93 GHz and at ff 125 °C 0.665 V only down to 1.80 GHz; the
  receiver's trim step and dead windows miss at two crossings. Each miss is a row of `signoff/pending`.
  With doubled loads at tt, `rxdd` (0.589 %) and `rx` meet their rows; the random jitter estimate at ss
  reads 0.826 ps, over its 0.8 ps; and `loop` and `model` give no figure, since the model's fit
  bisects the detector's threshold at the source's duty and the doubled loads move it to the edge of that
  span (single-corner runs, schematic).
- The benches that broke at a crossing instead of measuring are mended: `dline` starts each band from the
  band before (at ss the first points of bands 5 to 7 now run at their own periods and read up to 8.3 ps longer;
  every row keeps its verdict, and g_max moves from 0.2418 to 0.2415), `dd` sets and judges the duty at the detector's inputs, and `div`, `samp` and `pdcp` find
  their operating points at ss −40 °C. The divider, bias, detector and sampler benches now carry rows (table
  above); the samplers' flags miss at ss and ff, where their window is 28.5 ps and 8.5 ps wide against
  15.5 ps at tt, and their window misses its 3 % of T at tt and ss (listed in `signoff/pending`).
- The passives' spread now runs on every deck bench through a copy of its deck (`make crossings`, since
  signoff refuses it for a deck that never names it): the line misses its duty shift in both cases, its band
  tuning with the fast passives at ss and 3.2 GHz with the slow ones at ff, because the bias's reference
  current moves about as 1/R² of its resistor (note "Line with the passives at the opposite spread").
- The sizing tables (`make tables`, `doc/sizing.md`) give gm/ID, current a fin, gm/gds and fT of every
  device flavour the blocks use, and the delay of a line stage and of an inverter, at tt, ss and ff.
- A second circuit fault: both split-output inverters of a regenerator fed from the NAND's p-side net,
  against the source paper's final figure. The regenerator bench's chain strikes catch it (1 / 2 / 1 bad
  edges at tt / ss / ff on a patched copy, single-corner runs).

Only `SIGNOFF PASS` from `signoff run signoff/gastrel.toml` is signed off. What is not met or not built yet is
listed, each with its reason, in `signoff/pending`, which CI prints.

## Sign-off and tests

The project needs `signoff` (the sign-off command installed on the machine, `signoff help`): it runs the
benches at the tt, ss and ff corners of the specification and holds each figure to the locked limits in
`signoff/gastrel.limits.toml`. Its last line is the verdict: only SIGNOFF PASS is signed off; SIGNOFF OPEN
means that every failing item is on the pending list.

- Test command: `make test` (pytest cases of the measurement and model code, and the netlist rules of
  `blocks/`).
- CI: `bash .ci/run` installs the Python packages into `build/venv`, checks that ngspice, Verilator, Icarus,
  Yosys and OpenVAF are on the machine, runs `make test`, then `signoff run signoff/gastrel.toml` whole,
  prints each bench run's wall time and `signoff/pending`.
- One bench at one corner while designing: `make bench B=dline CORNER=tt`
  (`signoff sim signoff/gastrel.toml dline --corner tt`). `make logic` runs the logic bench and
  `make logic-synth` synthesises the logic with Yosys.
- Longer sweeps, outside CI, with their results recorded in `doc/`: `make margins` (every bench with every
  wire load doubled), `make crossings` (each block's shortest bench at the crossings), `make tables` (the
  sizing tables, about 8 minutes on one core) and `make quad-sens` (which devices set the mismatch spread).

## Lock, as the loop bench judges it

The phase error of a reference cycle is the time of a rising edge of d4 minus that of the nearest rising
edge of d0 (positive: the line is longer than one period). The loop is **locked** when every one of the last
32 reference cycles lies within the window samplers' ±Δ = ±15 ps and there is no drift: the mean of the last
16 errors differs from the mean of the 16 before by at most 1 ps. The static phase error is the mean of the
last 32 errors.

## Layout of the repository

`blocks/` one subcircuit a file (leaf blocks hold the transistors; `dline`, `regen`, `gastrel` are parents) ·
`rtl/` the control logic · `tb/` its Verilator bench and Icarus reset test · `benches/` ngspice decks and
command benches (run from the root as `python3 -m benches.NAME`) · `model/` the loop filter in Verilog-A ·
`gastrel/` the Python package: measurement and run helpers, the fitted behavioural model and the noise budget · `tests/` (`cases/` project-written inputs, `fixtures/`, `faults/`) · `signoff/`
configuration, locked limits, `pending` · `doc/` user guides, conventions, the design review record, plots,
`notes/` (design failures with cause and fix).
