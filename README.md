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

Second release: the control logic, the fitted behavioural model, the second cuts of the line, the receiver,
the pump clamps and the window monitor, and the benches `logic`, `model`, `agree`, `rxdd` and `noise`.
"Schematic" means transistors in ngspice, pre-layout; "model" means the behavioural loop fitted to block
decks of the same run. No figure here comes from an extracted layout. Each figure names its bench; unless a
line says otherwise it comes from `signoff sim signoff/gastrel.toml BENCH --corner C` of that bench on the
circuits as committed here. `signoff/pending` gives the reason for every row not met.

| row (limit) | tt | ss | ff | bench, kind |
|---|---|---|---|---|
| lock on transistors, 3.2 GHz, 40 % input, from the model's codes (1) | **1** (from −43.3 ps, 13.9 % of T) | 1 (from +33.4 ps, 10.7 %) | 1 (from −45.3 ps, 14.5 %) | `loop`, schematic¹ |
| band, trim code and vctrl that the model's calibration found | 0, −40, 0.346 V | 0, −38, 0.255 V | 0, −41, 0.406 V | `loop`, model¹ |
| static phase error d0→d4 (≤ 5 ps) | 0.89 ps | 1.32 ps | 1.40 ps | `loop`, schematic¹ |
| worst output duty error at the model's code (≤ 1.5 %) | 0.85 % | 3.15 % | 0.31 % | `loop`, schematic¹ |
| the model's duty error at that code | 0.27 % | 0.57 % | 0.66 % | `loop`, model¹ |
| power at 3.2 GHz, four loaded outputs (≤ 4 mW at tt; stretch 2.5) | 0.80 mW | 0.71 mW | 0.96 mW | `loop`, schematic¹ |
| lock on transistors at 1.6 GHz, 60 % input (1, own row) | 1 (from −91.0 ps, 14.6 %) | 1 (from −88.9 ps) | 1 (from −90.4 ps) | `loop`, schematic² |
| model against transistors, vctrl decay and input phase step (≤ 20 %) | 10.6 % | 49.0 % | 12.7 % | `agree`¹ |
| lowest frequency a band reaches, vctrl at the search thresholds (≤ 1.6 GHz) | 1.21 GHz | 1.08 GHz | 1.45 GHz | `dline`, schematic |
| highest frequency a band reaches, same (≥ 3.2 GHz) | 3.79 GHz | 3.24 GHz | 4.46 GHz | `dline`, schematic |
| least overlap of adjacent bands, same (≥ 10 %) | 72 % | 52 % | 80 % | `dline`, schematic |
| least tuning of a band, same (≥ ±12 %, own row) | 20.0 % | 14.6 % | 23.0 % | `dline`, schematic |
| duty shift a line stage (≤ 0.1 % of T, own row) | 0.016 % | 0.097 % | 0.050 % | `dline`, schematic |
| loop gain per cycle over the bands at vdd/2 (0.04…0.35, own rows) | 0.12–0.26 | 0.11–0.24 | 0.15–0.30 | `dline`, schematic |
| duty after DCC, receiver + detector at 60 % (≤ 1.5 %) | 4.89 % | — | — | `rxdd`, schematic |
| added random jitter at 1.6 GHz, ss (≤ 0.8 ps) | | 1.78 ps | | `noise`, schematic estimate¹ |
| logic bench failures (0) | 0 of 387 checks | | | `logic`, model |
| unknown outputs after reset, Icarus (0) | 0 | | | `logic` |
| model cold starts reaching cal_done with lock (2, own row) | 2 | 2 | 2 | `model`, model¹ |
| quadrature, mismatch seeds (≤ 1.5 %) | — | — | — | `quad` (third release) |
| strike: bad pulses (0) | — | — | — | `strike` (third release) |
| relock after 10 µs standby (≤ 5 ps) | — | — | — | `model` (fourth release) |
| drain-and-arm enable and disable: runts, pulses with cg = 0, missed pulses (0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | `enable`, schematic |
| rclk edge shift for a strike on the local cg net (≤ 15 ps) | 0.007 ps | 0.015 ps | 0.005 ps | `regen`, schematic |
| receiver trim range at mid-window, 3.2 GHz (≥ ±13 %, own row) | +10.2/−12.4 % | +12.9/−16.5 % | +8.5/−9.6 % | `rx`, schematic |
| receiver worst trim step, 3.2 / 1.6 GHz (≤ 0.4 %, own row) | 0.29 / 0.21 % | 0.39 / 0.30 % | 0.22 / 0.16 % | `rx`, schematic |
| receiver cases with no clock, every code (0, own row) | 0 | 0 | 0 | `rx`, schematic |
| band change while the trim node rises: extra ckf edges, gate runts (0) | 0, 0 | 0, 0 | 0, 0 | `rx`, schematic |
| pump clamps with up or dn held on, mV outside the window ends (10…50, own rows) | 18.9 / 26.3 | 24.8 / 32.0 | 21.8 / 25.2 | `pdcp`, schematic |
| window monitor, worst trip offset of four thresholds (≤ 10 mV, own row) | 0.06 mV | 0.89 mV | 0.02 mV | `vmon`, schematic |

¹ From the whole sign-off run, `signoff run signoff/gastrel.toml`, of commit 168bb25, in a
fresh clone as CI runs it; after it only time-outs, the pending list and documents changed. That run took 71 minutes, with the loop
and `rxdd` cut by their time-outs, which were raised after it. ² The 1.6 GHz transistor decks that the loop bench wrote
in that run, from the model's codes, run to their end separately after the bench's 40-minute time-out had cut them; judged with the
bench's own lock rule. Output duty there is 4.6 % (tt), 4.6 % (ss) and 5.8 % (ff) from 50 %.

Blocks, from their own benches:

| block | devices | figures (bench, tt, schematic) |
|---|---|---|
| `dl_stage` ×6 (`dline`) | 18 each | line S1–S4 264–396 ps in band 0 and 547–827 ps in band 7 between the search thresholds; K_DL 613–1330 ps/V at vdd/2 (`dline`) |
| `bias` | 14 | ibias 2.06 µA, vctrl→vbp pole 0.61 GHz, starts in 4.3 ns (`bias`) |
| `rx` | 116 | trim range +10.2/−12.4 % of T, worst step 0.29 % at 3.2 GHz; code −39 centres a 40 % input; 97.5 µW (`rx`) |
| `pfd` + `cp` | 40 + 40 | I_CP 97.4/97.1 µA, up/dn mismatch 0.74 % over the window, zero-charge offset +0.44 ps, reset pulse 20.4 ps, leakage on vctrl 0.15 nA at mid-window (`pdcp`) |
| `samp` | 48 | window Δ 15.5 ps early / 19.5 ps late; h1 = 0, h3 = 1 at one period (`samp`, first release) |
| `vmon` | 76 | trips at 0.200, 0.250, 0.450 and 0.500 V (`vmon`) |
| `regen` (`sonand2` ×2, `soinv` ×2, `rcomb`, `cgbuf`) | 42 | ck→rclk 47–50 ps, slew 15.5 ps into 46 fF, duty distortion +0.23…0.57 %, 54–105 µW at 1.6–3.2 GHz (`regen`) |
| `div8` | 39 | ÷8 at 1.6, 3.2 and 4 GHz, lclk duty 49.5 % (`div`, first release) |
| `dd` | 43 | right decision at 48 % and 52 % at the source, through regenerators, with chop 0 and 1, at tt, ss and ff (`dd`) |
| `ctrl` | 1091 cells, 268 flip-flops after `yosys synth` | cold start to cal_done in 0.72 µs at 3.2 GHz and 2.77 µs at 1.6 GHz (`logic`, model) |

The loop bench first fits the model to block decks at the corner, lets the model's logic calibrate at 3.2 GHz
with 40 % input (band search, lock, outputs on, DCC search), and then runs the whole transistor deck from the
band, trim code and vctrl that the calibration found, with vctrl offset for at least 10 % of T of phase error
and the controls driven as on a wake. At tt the model's cold start reached cal_done in 0.76 µs at 3.2 GHz and
2.49 µs at 1.6 GHz (`model`, tt, model). Run times of that sign-off run, on 8 cores shared by every bench:
the loop's fits took about 23 minutes a corner and its 3.2 GHz transistor run 657 s (tt), 746 s (ss) and
758 s (ff), about 50 ms a time point; the `model` bench took 29 minutes at tt.

The lock transient at tt (`loop` bench, tt, schematic, first-cut line and receiver with the model's codes;
generated by `benches/plot_loop.py`):

![lock transient](doc/loop_lock_tt.png)

Tuning curves of the eight bands at tt (`dline` bench, tt, schematic; `benches/plot_dline.py`):

![tuning curves](doc/dline_tuning.png)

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

## Lock, as the loop bench judges it

The phase error of a reference cycle is the time of a rising edge of d4 minus that of the nearest rising
edge of d0 (positive: the line is longer than one period). The loop is **locked** when every one of the last
32 reference cycles lies within the window samplers' ±Δ = ±15 ps and there is no drift: the mean of the last
16 errors differs from the mean of the 16 before by at most 1 ps. The static phase error is the mean of the
last 32 errors.

## Layout of the repository

`blocks/` one subcircuit a file (leaf blocks hold the transistors; `dline`, `regen`, `gastrel` are parents) ·
`rtl/` the control logic · `tb/` its Verilator bench and Icarus reset test · `benches/` ngspice decks and
command benches · `model/` the fitted behavioural loop and the noise budget · `gastrel/` Python measurement
and run helpers · `tests/` (`cases/` project-written inputs, `fixtures/`, `faults/`) · `signoff/`
configuration, locked limits, `pending` · `doc/` user guides, conventions, the design review record, plots,
`notes/` (design failures with cause and fix).
