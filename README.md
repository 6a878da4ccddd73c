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

RESULTS_TABLE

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
locked limits, `pending` · `docs/` conventions, review, plots, `notes/` (design failures with cause and fix).
