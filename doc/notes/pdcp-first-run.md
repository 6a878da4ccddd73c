# PFD, pump and samplers: runs and open faults

## PFD and pump, second cut (bench `pdcp`, tt, schematic; superseded by the section on corners below)
First cut (1 µA pump, 45-device PFD, 2 pF): offset +5.4 ps, reset pulse 36 ps; both over budget.
Causes: the reset path had an OAI and two delay inverters after the flops' output inverters; the
pump's current (sized in ps/mV, `loop-gain-units.md`) made every stray charge count 110× more.
Fixes: the PFD's flops are now falling-edge dynamic flops clocked by the input inverters' outputs,
whose output nodes are up and dn themselves; the reset is one AOI21 (33 devices). The pump is a
switched self-cascode pump at ~110 µA (25 devices). Up passes one inverter in the pump, dn none;
that inverter turned out to restore up's partial swing and not dn's (see below).

Run `signoff sim signoff/gastrel.toml pdcp --corner tt` (1.5 min), 500 fF loop capacitor:
- charge per cycle at toff = −20, −5, 0, +5, +20 ps: +2.04, +0.62, +0.07, −0.49, −2.12 fC;
  gain −0.104 fC/ps (≈ 104 µA × 1 ps), right sense (fb late gives dn);
- PFD/CP offset **+0.55 ps** (budget 1.0 ps); reset pulse **24.2 ps** (limit 30 ps);
- mask: no up or dn pulse between the first and second ref edges (pfd_mask_ok = 1); dn reaches
  0.22 V there (below the pump switch's threshold), not yet traced;
- pump: up 101.8 µA, dn 105.1 µA at 0.35 V; clamps at 0.180 V and 0.510 V (inside 0.15 … 0.55 V);
  **mismatch over the window 10.4 %, over the 5 % limit** (`cp-bench-convergence.md`, item 3);
  leakage into vctrl, pump idle, at 0.35 V: −0.0025 nA at tt.

## Samplers (bench `samp`, tt, schematic)
The first cut's operating point failed with NaN reported in the first kit inverter. Cause, by
bisection of the run deck: the deck without the `samp` instance converges; with the first-cut block
(72 devices) it did not; the kit inverter is only where ngspice printed the failed operating point.
The block was redesigned (48 devices: four TSPC flops, the window delta from the first stage's trim
capacitor, no delay chains) and its operating point converges. The bench also used `ne` as a vector
name, which ngspice reads as the "not equal" operator ("28 - ne + 0.5 invalid"): renamed.
Runs so far: trim 2 fF: delta 8.5 ps early, 11.5 ps late; trim 5 fF: early never set in ±28 ps,
late 23.5 ps; h1 = 0, h3 = 1 (right at one period) in both. samp_flags_ok = 0 in both (delta off
15 ps). With 3 fF (the block as it stands): delta 15.5 ps early, 19.5 ps late, samp_flags_ok = 1,
h1 = 0, h3 = 1 (`signoff sim ... samp --corner tt`, 1.3 min, schematic). ss and ff not run.

## PFD and pump at the corners (bench `pdcp`, schematic, replica-biased pump, 34-device PFD)
`signoff sim signoff/gastrel.toml pdcp --corner tt|ss|ff`, 1.5 min at tt:

| figure | tt | ss (0.665 V, 125 °C) | ff (0.735 V, −40 °C) | limit |
|---|---|---|---|---|
| offset at 0.35 V, ps | +0.47 | +0.90 | −0.35 | 1.0 |
| reset pulse, ps | 20.4 | 27.4 | 15.2 | 30 |
| mask (pfd_mask_ok) | 1 | 1 | 1 | 1 |
| gain, fC/ps | −0.097 | −0.099 | −0.094 | |
| up/dn mismatch over the window, % | 0.77 | 1.37 | 1.08 (shunt) | 5 |
| leakage into vctrl over the window, nA | 0.19 | 1.34 | 0.50 (shunt) | 1.5 |
| pump / PFD supply power at 3.2 GHz, µW | 16.6 / 9.9 | 16.2 / 8.7 | 17.6 / 11.8 | |

Faults found and fixed on the way:
- **Mask failed at ss** (dn rose to vdd/2 after the first ref edge). Cause: the dn flop's x node was
  left floating high while masked; when arm rose it shared its charge with the stack's inner nodes and
  drooped. Fix: a PMOS keeper (gate mk) holds it high until the first ref edge.
- **Up won at zero phase error** (+1.3 fC a cycle, about +13 ps, first hand-run at tt). Cause: the
  pulses are about 25 ps wide and the PFD's outputs reach only 0.55–0.65 V; up is restored to full
  swing by the pump's inverter, dn drove a high-threshold (sram) switch directly. Fixes: rvt dn switch
  of 24 fins (half the load), and the up inverter skewed (8-fin rvt pull-up, 4-fin lvt pull-down).
  The offset is trimmed by that skew: one fin moves it by about 2 ps, so it stays a sizing, not a
  design, margin (0.9 ps at ss).
- **Reset pulse 35.6 ps at ss** with the new pump's load. Fix: 3-fin reset AOI, x pull-ups and output
  pull-downs.
Not run: the offset at the window's ends, mismatch seeds, the crossings (ss cold, ff hot).

## Window monitor (bench `vmon`, tt, schematic)
`signoff sim ... vmon --corner tt` (4 min, over the 3 min aim): vc_lo clears at 0.1999 V,
vc_hi sets at 0.512 V, vmon_ok = 1. The pump's clamps now sit outside its trips (0.173 / 0.532 V at
tt, 0.171 / 0.500 V at ss, 0.172 / 0.563 V at ff, against trips of 2/7 and 5/7 of vdd), so both flags
can set. Not yet done: the block has 34 devices (budget 30); ss and ff not run.
