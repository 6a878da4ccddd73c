# gastrel

A four-phase clock generator for the DRAM interface of a radiation-tolerant many-core processor. A
delay-locked loop takes the host's 1.6–3.2 GHz clock and delivers duty-corrected 0/90/180/270° clocks, each
through a split-output SEU-tolerant regenerator into 64 flip-flop clock pins. Pre-layout, on the ASAP7
predictive FinFET models (BSIM-CMG) at 0.7 V ±5 %, −40…125 °C, simulated in ngspice.

```
 ck_in ─▶ rx: input inv ─┬─ ckf (free-running) ─▶ div8 (TSPC) ─▶ lclk 200–400 MHz ─▶ logic
 (host)                  └─▶ trim stage (trim_up/dn) ─▶ gate (opens/closes on the trimmed clock low, rx_on) ─▶ ckr
                                                                                                    │
     ckr ─▶ S0 ─d0─▶ S1 ─d1─▶ S2 ─d2─▶ S3 ─d3─▶ S4 ─d4─▶ (dummy stage)      band[2:0], vbn, vbp on every stage
             │        ▼        ▼        ▼        ▼
             │     regen90  regen180 regen270  regen0 ─▶ rclk{0,90,180,270} ─▶ 64 × CLK pin    (cg)
             ▼
   pfd: ref=d0, fb=d4, arm ─▶ up/dn ─▶ cp ─▶ vctrl ═ Cloop ─▶ bias ─▶ vbn, vbp
   samp: d4 against d0 ±Δ (window), d1 and d3 at d0 (harmonic)      vmon: vctrl against the window's ends
   dd: Σ rclk and Σ complements ─▶ RC (2 poles) ─▶ StrongARM @ lclk ─▶ dd_out
```

## Results

First release: every analog block as first-cut transistors, the loop closed on transistors. All figures are
**schematic** (pre-layout, ngspice, ASAP7 BSIM-CMG); none is from a model or an extracted layout. The first
table's figures come from the whole sign-off run, `signoff run signoff/gastrel.toml` (as CI runs it), of the
commit that last changed `benches/` or `blocks/`; the block table's from `signoff sim` of each bench at tt.
"—" means not built yet; `signoff/pending` gives the reason for every row not met.

| row (limit) | tt | ss | ff | bench |
|---|---|---|---|---|
| lock on transistors, 3.2 GHz, 40 % input (1) | **1** (from −40.7 ps) | 1 (from −26.3 ps¹) | 1 (from −69.5 ps) | `loop` |
| static phase error d0→d4 (≤ 5 ps) | 0.74 ps | 0.92 ps | 1.30 ps | `loop` |
| worst output duty error, preset trim code² (≤ 1.5 %) | 1.29 % | 5.82 % | 4.28 % | `loop` |
| power at 3.2 GHz, four loaded outputs (≤ 4 mW at tt; stretch 2.5) | 0.66 mW | 0.57 mW | 0.81 mW | `loop` |
| lowest frequency a band reaches (≤ 1.6 GHz) | 0.91 GHz | 0.80 GHz | 1.06 GHz | `dline` |
| highest frequency a band reaches (≥ 3.2 GHz) | 4.96 GHz | 3.50 GHz | 6.92 GHz | `dline` |
| least overlap of adjacent bands (≥ 10 %) | 45 % | −111 % (gaps) | 74 % | `dline` |
| quadrature, mismatch seeds (≤ 1.5 %) | — | — | — | `quad` |
| duty after DCC, receiver + detector at 60 % (≤ 1.5 %) | — | — | — | `rxdd` |
| added random jitter at 1.6 GHz, ss (≤ 0.8 ps) | — | — | — | `noise` |
| strike: bad pulses (0) | — | — | — | `strike` |
| relock after 10 µs standby (≤ 5 ps, model) | — | — | — | `model` |
| drain-and-arm enable and disable: runts, pulses with cg = 0, missed pulses (0) | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | `enable` |
| rclk edge shift for a strike on the local cg net (≤ 15 ps) | 0.04 ps | 0.07 ps | 0.01 ps | `regen` |
| band change while the trim node rises: extra ckf edges, gate runts (0) | 0, 0 | void³ | 0, 3 | `rx` |

¹ At ss band 0 spans only 286–332 ps over the whole window, so no vctrl puts the line 10 % of T from one
period; the run starts at the window's low end. ² No DCC search yet: the bench presets the code that the search
would settle on (`gastrel/presets.py`). ³ At ss the receiver's trim stage stops toggling for part of the code
sweep and the run is void.

Loop run time (R8 of the review), from the same run: 663 s for 25 ns at tt (25.6 ms a time point, 578
transistors plus the host driver), 1035 s for 40 ns at ss, 699 s for 25 ns at ff; the whole sign-off run took
about 20 minutes on 8 cores (run times vary from run to run; these are from the last whole run).

Blocks at tt (schematic), from their own benches:

| block | devices | figures (bench, tt) |
|---|---|---|
| `dl_stage` ×6 (`dline`) | 14 each | line S1–S4 202–315 ps in band 0, 708–1097 ps in band 7 over the window; K_DL 420–1400 ps/V (`dline`) |
| `bias` | 14 | ibias 2.06 µA, vctrl→vbn pole 1.77 GHz, starts in 4.3 ns (`bias`) |
| `rx` | 58 | trim range +19.8/−15.7 % of T, worst step 0.36 % at 3.2 GHz; +17.7/−14.5 %, 0.33 % at 1.6 GHz; 42 µW (`rx`) |
| `pfd` + `cp` | 34 + 28 | I_CP 96 µA, up/dn mismatch 0.77 % over the window, zero-charge offset +0.47 ps, reset pulse 20 ps, clamps 27/32 mV outside the window (`pdcp`) |
| `samp` | 48 | window Δ 15.5 ps early / 19.5 ps late; h1 = 0, h3 = 1 at one period (`samp`) |
| `vmon` | 34 | trips at 0.200 V and 0.512 V (`vmon`) |
| `regen` (`sonand2` ×2, `soinv` ×2, `rcomb`, `cgbuf`) | 42 | ck→rclk 47/49 ps, slew 15.5 ps into 46 fF, duty distortion +0.43 %, 105 µW at 3.2 GHz (`regen`) |
| `div8` | 39 | ÷8 at 1.6, 3.2 and 4 GHz, lclk duty 49.5 % (`div`) |
| `dd` | 43 | right decision at 49 % and 51 % with chop 0 and 1 (`dd`) |
| whole loop | 578 + host driver | see the rows above (`loop`) |

The lock transient at tt (`loop` bench, tt, schematic; generated by `benches/plot_loop.py`):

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

- Test command: `make test` (pytest cases of the measurement code and the netlist rules of `blocks/`).
- CI: `bash .ci/run` installs the Python packages into `build/venv`, runs `make test`, then
  `signoff run signoff/gastrel.toml` whole, and prints `signoff/pending`.
- One bench at one corner while designing: `make bench B=dline CORNER=tt`
  (`signoff sim signoff/gastrel.toml dline --corner tt`).

## Lock, as the loop bench judges it

The phase error of a reference cycle is the time of a rising edge of d4 minus that of the nearest rising
edge of d0 (positive: the line is longer than one period). The loop is **locked** when every one of the last
32 reference cycles lies within the window samplers' ±Δ = ±15 ps and there is no drift: the mean of the last
16 errors differs from the mean of the 16 before by at most 1 ps. The static phase error is the mean of the
last 32 errors.

## Layout of the repository

`blocks/` one subcircuit a file (leaf blocks hold the transistors; `dline`, `regen`, `gastrel` are parents) ·
`benches/` ngspice decks and command benches · `model/` behavioural loop · `gastrel/` Python measurement and
run helpers · `tests/` (`cases/` project-written inputs, `fixtures/`, `faults/`) · `signoff/` configuration,
locked limits, `pending` · `doc/` conventions, review, plots, `notes/` (design failures with cause and fix).
