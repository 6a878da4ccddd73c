# gastrel — design review findings and the runs that show them

The ten findings R1–R10 of the plan's design review ("gastrel — design review of the plan", its table), each
with the test or run in this project that shows it, and its state. "Shown" means the named run was made and
its figure is quoted; "open" means the run does not exist yet, with the release that brings it.

| id | finding | test or run that shows it | state |
|---|---|---|---|
| R1 | Lock is never declared in a noiseless loop | window samplers (`samp` bench: flags at ±Δ); lock declared by the logic bench around the model, noiseless, each corner; a 30 ps offset case stays unlocked | REVIEW_R1 |
| R2 | The loop locks outside the control window | `cp` clamp in the `pdcp` bench; band search at 1.6 GHz on the model/logic bench | REVIEW_R2 |
| R3 | `cg` switching makes runt pulses | `enable` bench: line and four regenerators through a drain-and-arm enable, no pulse under 40 % of T; model through standby and wake | REVIEW_R3 |
| R4 | Standby stops the logic that must end it | `div8` clocked from the free-running `ckf`; model run of 10 µs standby | REVIEW_R4 |
| R5 | Re-arming pairs the wrong edges | PFD masks the first `ref` edge after `arm` (`pdcp` bench); harmonic samplers (`samp` bench); model/logic cases of wake with ±100 ps drift and 1.6 ↔ 3.2 GHz steps | REVIEW_R5 |
| R6 | Receiver trim can't meet range and step | `rx` bench: range and worst step at 1.6 and 3.2 GHz; `rxdd` at 60 % | REVIEW_R6 |
| R7 | Ends of the line and ref/fb edges differ | S0 and the dummy S5 in `dline`; every tap loaded alike in `gastrel`; `loop` prints the static error d0→d4 | REVIEW_R7 |
| R8 | The transistor loop can't fit CI | `loop` prints its wall time and ms per time point at each corner, in CI's log | REVIEW_R8 |
| R9 | Relock budget double-counted | `model` bench prints the relock error at 1.6 and 3.2 GHz with the fitted leakage | REVIEW_R9 |
| R10 | Smaller slips (load 46.0 fF, SAR rounding, synchronisers) | load: `blocks/ckload.sp` = 64 × cpin + 104 × cwire × wscale; rest covered by R1, R6, R7 runs | REVIEW_R10 |

A second review of the plan (by reading, no simulation) raised five more cases; they are in
`doc/design_review.rst` with what was run for each.
