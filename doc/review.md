# gastrel — design review findings and the runs that show them

The ten findings R1–R10 of the plan's design review ("gastrel — design review of the plan", its table), each
with the test or run in this project that shows it, and its state. "Shown" means the named run was made and
its figure is quoted; "open" means the run does not exist yet, with the release that brings it.

| id | finding | test or run that shows it | state |
|---|---|---|---|
| R1 | Lock is never declared in a noiseless loop | window samplers (`samp` bench: flags at ±Δ); lock declared by the logic bench around the model, noiseless, each corner; a 30 ps offset case stays unlocked | window samplers shown (`samp`, tt, schematic: Δ = 15.5 ps early, 19.5 ps late, flags right); lock declared by the logic: open, second release |
| R2 | The loop locks outside the control window | `cp` clamp in the `pdcp` bench; band search at 1.6 GHz on the model/logic bench | clamp shown (`pdcp`, schematic: 27/32 mV outside the window's ends at tt, 29/35 at ss, 28/28 at ff); band search at 1.6 GHz: open, second release |
| R3 | `cg` switching makes runt pulses | `enable` bench: line and four regenerators through a drain-and-arm enable, no pulse under 40 % of T; model through standby and wake | shown on transistors (`enable`, schematic: no pulse under 40 % of T at any output through an enable and a disable, no pulse while cg = 0, none missing; shortest output pulse 45.9 % of T at tt, 42.9 % at ss, 43.8 % at ff (rows `enable_*`, bench `enable`, schematic, whole sign-off run)); standby and wake on the model: open, fourth release |
| R4 | Standby stops the logic that must end it | `div8` clocked from the free-running `ckf`; model run of 10 µs standby | `ckf` free-running from the input inverter, `div8` on it (`div`, tt, schematic: ÷8 at 1.6, 3.2 and 4 GHz); 10 µs standby on the model: open, fourth release |
| R5 | Re-arming pairs the wrong edges | PFD masks the first `ref` edge after `arm` (`pdcp` bench); harmonic samplers (`samp` bench); model/logic cases of wake with ±100 ps drift and 1.6 ↔ 3.2 GHz steps | mask shown (`pdcp`, schematic: no pulse between the first and second ref edge at tt, ss, ff); harmonic samplers h1 = 0, h3 = 1 at one period (`samp`, tt); wake and frequency-step cases on the model: open, second release |
| R6 | Receiver trim can't meet range and step | `rx` bench: range and worst step at 1.6 and 3.2 GHz; `rxdd` at 60 % | shown at tt (`rx`, schematic: range +19.8/−15.7 % of T and worst step 0.36 % at 3.2 GHz, +17.7/−14.5 % and 0.33 % at 1.6 GHz, monotonic on the codes run); open at ss (the trim stage stops toggling) and ff (range +9.7/−11.8 %); `rxdd` not built |
| R7 | Ends of the line and ref/fb edges differ | S0 and the dummy S5 in `dline`; every tap loaded alike in `gastrel`; `loop` prints the static error d0→d4 | S0 and S5 in `blocks/dline.sp`, taps loaded alike in `blocks/gastrel.sp`; static error d0→d4 0.74 ps at tt (`loop`, schematic), and at ss and ff in README's table; `quad` not built |
| R8 | The transistor loop can't fit CI | `loop` prints its wall time and ms per time point at each corner, in CI's log | shown: `loop` prints `wall_s` and `ms_per_point` at every corner in CI's log; 663 s for 25 ns at tt (25.6 ms a time point, 578 transistors plus the host driver), 1035 s for 40 ns at ss, 699 s at ff (last whole sign-off run) |
| R9 | Relock budget double-counted | `model` bench prints the relock error at 1.6 and 3.2 GHz with the fitted leakage | open: the model bench comes with the second release |
| R10 | Smaller slips (load 46.0 fF, SAR rounding, synchronisers) | load: `blocks/ckload.sp` = 64 × cpin + 104 × cwire × wscale; rest covered by R1, R6, R7 runs | window samplers shown (`samp`, tt, schematic: Δ = 15.5 ps early, 19.5 ps late, flags right); lock declared by the logic: open, second release0 |

A second review of the plan (by reading, no simulation) raised five more cases; they are in
`doc/design_review.rst` with what was run for each.
