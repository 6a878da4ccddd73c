# PFD, pump and samplers: runs and open faults

## PFD and pump (bench `pdcp`, tt, schematic)
First cut (1 µA pump, 45-device PFD, 2 pF): offset +5.4 ps, reset pulse 36 ps; both over budget.
Causes: the reset path had an OAI and two delay inverters after the flops' output inverters; the
pump's current (sized in ps/mV, `loop-gain-units.md`) made every stray charge count 110× more.
Fixes: the PFD's flops are now falling-edge dynamic flops clocked by the input inverters' outputs,
whose output nodes are up and dn themselves; the reset is one AOI21 (33 devices). The pump is a
switched self-cascode pump at ~110 µA (25 devices). Up passes one inverter in the pump, dn none:
that shifts the up pulse but does not change its width, which is what sets the charge.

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

## PFD and pump at ss (0.665 V, 125 °C; bench `pdcp`, schematic)
Run once: **leakage into vctrl 29.6 nA (relock budget 1.5 nA on 500 fF)**; mismatch 20.9 %;
clamps 0.145 V and 0.520 V (window 0.2 … 0.465 V: 55 mV past each end, limit 50 mV); offset +1.82 ps;
reset pulse 32.7 ps (limit 30); **pfd_mask_ok = 0**: dn reaches 0.333 V (half of vdd) after the
first ref edge. None of these is traced or fixed yet. Likely causes, not verified: the idle pump's
lvt switches and the wide slvt self-cascode devices leak at 125 °C; the dn flop's x node is left
floating high between arm and the first ref edge and droops at 125 °C. ff not run.

## Window monitor (bench `vmon`, tt, schematic)
`signoff sim ... vmon --corner tt` (4 min, over the 3 min aim): vc_lo clears at 0.1999 V,
vc_hi sets at 0.512 V, vmon_ok = 1. The pump's high clamp (0.510 V at tt) sits below vc_hi's
trip, so in the loop vc_hi may never set: the clamp must move up (about 0.53 V) or the comparator
down. The block has 34 devices (budget 30) and was not simplified.
