# Fit decks in one transient

The model's fit measures the blocks at each corner with seven decks, and the `model` and `loop` benches
run it six times a sign-off. The decks ran one transient a point (a receiver code, a detector trial, a line
point), each from its own operating point. The receiver's and the detector's sweeps now run inside one
transient, and those decks and the pump's solve with KLU, falling back to the default Sparse solver where
KLU finds no operating point. The line's deck keeps one run a point. This note compares the fit before
(commit 5a51da2) and after (the same tree with the new decks), from runs of the `model` bench
(`signoff sim signoff/gastrel.toml model --corner C`, three ngspice processes at once, schematic block decks,
model cold starts), and gives the evidence for every figure that moved. The held and paired runs below are
the fit's own decks, modified as each table says and run by hand with ngspice on the corner's header and
cells (schematic).

## What each deck runs

| deck | before | after |
|---|---|---|
| receiver (`fit_rx0`, `fit_rx1`) | 9 runs of 1.63 ns at 1 ps, each code from its own operating point, read on the first ckr pulse after 0.6 ns | one run of 12.2 ns at 1 ps, the code stepped on PWL trim sources a tenth of a period before the input falls, held four periods, read on the pulse that starts in its last period |
| detector (`fit_dd0`, `fit_dd1`) | 5 runs of 4.7 ns at 2 ps, each trial decided on clk's second edge | one run at 2 ps that pauses at each decision while the control script sets the next trial's duty, 14.7 ns and 2.5 ns more for each trial but the last that read 0 |
| line (`fit_line0`, `fit_line1`) | 12 runs a deck at 2 ps, each point from its own operating point, read on the third pulse | the same, on Sparse |
| pump (`fit_pump`) | DC sweeps and two transients | the same, on KLU |

At ff KLU found no operating point for the receiver's deck at 4.5/7 of vdd, which stopped at once and ran
again on Sparse. On the line's deck KLU found none for some points at 5/7 of vdd (ss bands 1 and 6, ff band
0), and a line deck runs on through its other points before the fallback can start, so the line stays on
Sparse. KLU gains little on decks this small: in a line run ngspice spent 0.9 of 22.7 s factoring and solving
the matrix and 20.6 s loading the devices' model, and the line's second half took 131.8 s on KLU against
135.3 s on Sparse, run at the same time at tt.

## Cost

CPU seconds of each ngspice process, read from `/proc` while it ran. The machine was shared with other
runs whose load changed from minute to minute, and an unchanged deck's CPU time moved with it (the same
receiver deck took 19.5 and 30.5 s at tt in two runs). The first table therefore pairs the decks at tt: each
old deck ran at the same time as its new one, so both saw the same load. The line's decks did not change.

| deck | before (s) | after (s) | after / before |
|---|---|---|---|
| `fit_dd0` | 107.4 | 75.3 | 0.70 |
| `fit_dd1` | 96.8 | 69.1 | 0.71 |
| `fit_rx0` | 67.6 | 54.0 | 0.80 |
| `fit_rx1` | 78.2 | 65.8 | 0.84 |
| `fit_pump` | 68.1 | 58.9 | 0.86 |
| these five | 418.1 | 323.1 | 0.77 |

With the line's two decks unchanged (185.4 s in the same pairing), the fit's seven decks take 509 s against 604 s, 0.84 of before.

The fits inside the `model` bench runs compared below, each deck's CPU seconds:

| deck (CPU s) | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `fit_line0` | 80.0 | 65.1 | 96.1 | 105.2 | 82.7 | 78.4 |
| `fit_line1` | 120.5 | 93.8 | 127.8 | 148.2 | 95.3 | 101.3 |
| `fit_dd0` | 97.1 | 56.2 | 106.3 | 60.1 | 97.6 | 63.8 |
| `fit_dd1` | 89.5 | 61.0 | 98.7 | 87.5 | 101.2 | 70.7 |
| `fit_rx0` | 62.0 | 47.0 | 64.7 | 57.9 | 59.0 | 53.1 |
| `fit_rx1` | 59.0 | 43.9 | 67.5 | 58.3 | 70.5 | 57.0 |
| `fit_pump` | 46.7 | 45.0 | 46.6 | 60.8 | 48.5 | 54.3 |
| the seven decks | 554.6 | 411.9 | 607.7 | 578.0 | 554.8 | 478.6 |
| fit wall (s) | 272.4 | 199.4 | 355.4 | 336.5 | 208.2 | 201.8 |
| `model` bench CPU (s) | 887 | 686 | 937 | 1102 | 942 | 841 |
| `model` bench wall (s) | 564 | 373 | 592 | 546 | 497 | 445 |

The run at ss after the change still tried the line's decks on KLU first. They ran 114 and 74 s before
their operating points failed and the decks ran again on Sparse; the table gives the Sparse runs, and the
bench's CPU includes both (914 s without the KLU attempts). The line's decks are the same before and after,
so their rows show the machine's load. The fit's wall time is that of the line's second half, its longest
deck.

## Receiver

The old deck read ckr on its first full pulse after rx_on rose. The sources of the trim legs float behind
their switches (1 GΩ shunts), and from the operating point they take many periods to reach their cycle:
held for eight pulses, the old deck's duty drifts down by up to 0.37 % of T at tt (code 0 at 4.5/7 of vdd)
and by up to 2.16 % of T at ff, and at the large positive codes it is still drifting after eight. The new deck steps
the code from the one before, so the legs are already cycling, and four periods settle each code to within
0.02 % of eight periods.

ckr duty (%) at tt, vctrl at 4.5/7 of vdd (`fit_rx1`):

| code | old deck | old deck, first pulse over T | old deck, eighth pulse | new, two periods | new, four periods | new, eight periods |
|---|---|---|---|---|---|---|
| -63 | 44.633 | 44.639 | 44.606 | 44.622 | 44.611 | 44.606 |
| -48 | 48.699 | 48.732 | 48.653 | 48.594 | 48.648 | 48.653 |
| -32 | 52.681 | 52.781 | 52.569 | 52.533 | 52.569 | 52.569 |
| -16 | 57.178 | 57.316 | 56.998 | 56.967 | 56.998 | 56.998 |
| +0 | 62.249 | 62.389 | 62.015 | 61.992 | 62.014 | 62.013 |
| +16 | 66.810 | 66.928 | 66.556 | 66.525 | 66.555 | 66.557 |
| +32 | 70.296 | 70.317 | 70.096 | 70.047 | 70.072 | 70.074 |
| +48 | 74.096 | 74.098 | 74.024 | 73.928 | 73.958 | 73.971 |
| +63 | 78.986 | 78.986 | 78.979 | 78.873 | 78.909 | 78.925 |

ckr duty (%) at tt, vctrl at 2.5/7 of vdd (`fit_rx0`), positive codes (the negative ones moved by 0.01 % or
less):

| code | old deck | old deck, first pulse over T | old deck, eighth pulse | new, two periods | new, four periods | new, eight periods |
|---|---|---|---|---|---|---|
| +16 | 64.689 | 64.744 | 64.610 | 64.601 | 64.610 | 64.611 |
| +32 | 67.572 | 67.621 | 67.467 | 67.454 | 67.466 | 67.466 |
| +48 | 70.323 | 70.337 | 70.224 | 70.194 | 70.211 | 70.214 |
| +63 | 73.498 | 73.499 | 73.451 | 73.398 | 73.414 | 73.424 |

ckr duty (%) at ff, vctrl at 4.5/7 of vdd (`fit_rx1`):

| code | old deck | old deck, first pulse over T | old deck, eighth pulse | new, four periods |
|---|---|---|---|---|
| -63 | 41.288 | 41.293 | 41.263 | 41.269 |
| -48 | 46.931 | 46.934 | 46.925 | 46.920 |
| -32 | 51.582 | 51.630 | 51.530 | 51.530 |
| -16 | 56.685 | 57.462 | 56.039 | 56.039 |
| +0 | 61.730 | 62.640 | 60.476 | 60.476 |
| +16 | 66.128 | 66.155 | 65.431 | 65.431 |
| +32 | 69.674 | 69.703 | 69.561 | 69.410 |
| +48 | 74.018 | 74.021 | 73.974 | 73.875 |
| +63 | 80.320 | 80.320 | 80.318 | 80.266 |

"Old deck" is what the old deck printed, the first pulse's high time over its own rise-to-rise time;
"first pulse over T" and "eighth pulse" are the same deck held longer and read as the new deck reads, the high
time over the period. "New, two periods" and "new, eight periods" are the new deck with `RX_HOLD` at 2 and 8.
Two periods read up to 0.06 % from eight, so the deck holds four. The receiver's printed figures
(`fit_rx_*`) move by the old deck's own settling error, towards the settled duty. At ss they moved by
0.07 % or less, in the same direction; no held run of the old deck was made there.

## Detector

A first single-transient deck stepped the trials one clk edge apart, and at tt it turned at 48.94 % where the
old deck turned at 48.69 % (chop 0): at 48.75 % it read 0 after a trial of 0, where the old deck's run of its
own read 1. The comparator leans to its previous decision, and the old deck read each trial on the second
decision of its run, after a first decision that lies more than 1 % below the threshold and so is 1 near it.
The deck now reads every trial after a decision of 1: after a trial that read 0, the next clk edge decides at
52 % first (and the fit checks that it read 1). With that, the bisection takes the same path as before at
every corner and chop:

| corner | chop | before, at the source (%) | after (%) | before, at a0 (%) | after (%) | trials after (duty %: decision) |
|---|---|---|---|---|---|---|
| tt | 0 | 48.6875 | 48.6875 | 49.4572 | 49.4545 | 50.000: 1 49.000: 1 48.500: 0 48.750: 1 48.625: 0 |
| tt | 1 | 48.6875 | 48.6875 | 49.4572 | 49.4545 | 50.000: 1 49.000: 1 48.500: 0 48.750: 1 48.625: 0 |
| ss | 0 | 50.0625 | 50.0625 | 49.4912 | 49.4895 | 50.000: 0 51.000: 1 50.500: 1 50.250: 1 50.125: 1 |
| ss | 1 | 50.0625 | 50.0625 | 49.4912 | 49.4895 | 50.000: 0 51.000: 1 50.500: 1 50.250: 1 50.125: 1 |
| ff | 0 | 48.4375 | 48.4375 | 49.4325 | 49.4321 | 50.000: 1 49.000: 1 48.500: 1 48.250: 0 48.375: 0 |
| ff | 1 | 48.4375 | 48.4375 | 49.4325 | 49.4321 | 50.000: 1 49.000: 1 48.500: 1 48.250: 0 48.375: 0 |

The threshold at a0 (`fit_dd_threshold_*`) adds a0's measured duty to the source's, now read two pulses
after the last trial's duty was set instead of on the third pulse of a fresh run. The threshold at the
source is the same, and the one at a0 moved by that reading only (0.003 % of T or less).

## Line

A single-transient line deck was built and run at tt, ss and ff: one run a band from its operating point at
the first point, vctrl stepped at the start of a clock cycle (and the clock's period with it where the next
point runs at another period), each point read on the third pulse after its step. It was not cheaper. A
step must wait until the read pulse has left the regenerator, 2.5 periods and about 1.7 delays after it,
rounded up to whole clock cycles, which is what a run from the operating point costs, and the operating
points take only 193 of a run's 13,729 iterations. Run at the same time at tt, the old deck and the single
transient took 113.0 and 72.5 s (bands 4–7 and 0–3) against 106.5 and 78.8 s on KLU and 129.7 and 68.5 s on Sparse.

Its readings showed two things about the line's deck, which it keeps:

- After a step that changes the clock's period where the delay exceeds 1.3 periods, the line settles over
  ten pulses. At tt, band 0, 5/7 of vdd, 326.9 ps, the old deck's third pulse reads 439.064 ps and d4 142.501
  ps wide, and the same run's tenth pulse 438.945 ps and 143.620 ps.
- At ss, in bands 0–3, a run from the operating point drifts for many nanoseconds: d4's width grows by 0.4 to
  0.9 ps from the third pulse to the twelfth and is still growing there (band 0 at 1/2 of vdd 157.674 to
  158.088 ps, at 5/7 of vdd 171.461 to 172.325 ps; band 3 at 1/2 of vdd 312.138 to 312.558 ps, at 5/7 of vdd
  307.779 to 308.519 ps). The stage's duty shift that the fit reads there is about 0.1 % of the delay short
  of the settled one, enough to move the model's DCC code at ss by one (−61 to −62 at 3.2 GHz when the
  single-transient deck read nearer the settled width).

## Fit figures

Every `fit_...` line of the `model` bench, before and after; a star marks a figure that changed.

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `fit_dly_b0_lo_ps` | 245.13 | 245.13 | 293.82 | 293.82 | 205.86 | 205.86 |
| `fit_dly_b0_hi_ps` | 439.06 | 439.06 | 445.33 | 445.33 | 410.89 | 410.89 |
| `fit_kdl_b0_ps_per_v` | 646.5 | 646.5 | 531.6 | 531.6 | 650.9 | 650.9 |
| `fit_g_b0` | 0.131 | 0.131 | 0.099 | 0.099 | 0.141 | 0.141 |
| `fit_shift_b0_pct_of_delay` | -1.518 | -1.518 | 0.021 | 0.021 | -1.844 | -1.844 |
| `fit_dly_b0_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b0_ps` | 1.76 | 1.76 | -3.87 | -3.87 | 3.24 | 3.24 |
| `fit_dly_b1_lo_ps` | 277.81 | 277.81 | 334.47 | 334.47 | 228.70 | 228.70 |
| `fit_dly_b1_hi_ps` | 506.81 | 506.81 | 520.36 | 520.36 | 462.23 | 462.23 |
| `fit_kdl_b1_ps_per_v` | 763.3 | 763.3 | 652.2 | 652.2 | 741.4 | 741.4 |
| `fit_g_b1` | 0.155 | 0.155 | 0.121 | 0.121 | 0.160 | 0.160 |
| `fit_shift_b1_pct_of_delay` | -0.324 | -0.324 | 0.378 | 0.378 | -0.626 | -0.626 |
| `fit_dly_b1_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b1_ps` | 1.80 | 1.80 | -4.18 | -4.18 | 3.32 | 3.32 |
| `fit_dly_b2_lo_ps` | 316.48 | 316.48 | 381.87 | 381.87 | 257.11 | 257.11 |
| `fit_dly_b2_hi_ps` | 581.66 | 581.66 | 606.33 | 606.33 | 520.12 | 520.12 |
| `fit_kdl_b2_ps_per_v` | 883.9 | 883.9 | 787.6 | 787.6 | 835.0 | 835.0 |
| `fit_g_b2` | 0.179 | 0.179 | 0.146 | 0.146 | 0.181 | 0.181 |
| `fit_shift_b2_pct_of_delay` | -0.236 | -0.236 | 0.509 | 0.509 | -0.563 | -0.563 |
| `fit_dly_b2_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b2_ps` | 1.83 | 1.83 | -4.48 | -4.48 | 3.51 | 3.51 |
| `fit_dly_b3_lo_ps` | 347.80 | 347.80 | 443.07 | 443.07 | 280.77 | 280.77 |
| `fit_dly_b3_hi_ps` | 644.71 | 644.71 | 682.55 | 682.55 | 568.51 | 568.51 |
| `fit_kdl_b3_ps_per_v` | 989.7 | 989.7 | 840.3 | 840.3 | 913.5 | 913.5 |
| `fit_g_b3` | 0.201 | 0.201 | 0.156 | 0.156 | 0.198 | 0.198 |
| `fit_shift_b3_pct_of_delay` | -0.160 | -0.160 | 0.033 | 0.033 | -0.558 | -0.558 |
| `fit_dly_b3_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b3_ps` | 1.89 | 1.89 | -5.31 | -5.31 | 3.55 | 3.55 |
| `fit_dly_b4_lo_ps` | 400.96 | 400.96 | 507.70 | 507.70 | 314.38 | 314.38 |
| `fit_dly_b4_hi_ps` | 731.83 | 731.83 | 773.38 | 773.38 | 628.97 | 628.97 |
| `fit_kdl_b4_ps_per_v` | 1102.9 | 1102.9 | 932.2 | 932.2 | 998.7 | 998.7 |
| `fit_g_b4` | 0.223 | 0.223 | 0.173 | 0.173 | 0.216 | 0.216 |
| `fit_shift_b4_pct_of_delay` | -0.257 | -0.257 | -0.035 | -0.035 | -2.241 | -2.241 |
| `fit_dly_b4_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b4_ps` | 1.69 | 1.69 | -5.37 | -5.37 | 3.70 | 3.70 |
| `fit_dly_b5_lo_ps` | 435.35 | 435.35 | 554.82 | 554.82 | 337.24 | 337.24 |
| `fit_dly_b5_hi_ps` | 795.80 | 795.80 | 853.06 | 853.06 | 685.98 | 685.98 |
| `fit_kdl_b5_ps_per_v` | 1201.5 | 1201.5 | 1046.5 | 1046.5 | 1107.1 | 1107.1 |
| `fit_g_b5` | 0.243 | 0.243 | 0.194 | 0.194 | 0.239 | 0.239 |
| `fit_shift_b5_pct_of_delay` | -0.204 | -0.204 | 0.097 | 0.097 | -0.483 | -0.483 |
| `fit_dly_b5_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b5_ps` | 1.76 | 1.76 | -5.49 | -5.49 | 3.74 | 3.74 |
| `fit_dly_b6_lo_ps` | 476.30 | 476.30 | 609.22 | 609.22 | 368.57 | 368.57 |
| `fit_dly_b6_hi_ps` | 870.84 | 870.84 | 940.22 | 940.22 | 744.42 | 744.42 |
| `fit_kdl_b6_ps_per_v` | 1315.1 | 1315.1 | 1161.4 | 1161.4 | 1193.2 | 1193.2 |
| `fit_g_b6` | 0.266 | 0.266 | 0.216 | 0.216 | 0.258 | 0.258 |
| `fit_shift_b6_pct_of_delay` | -0.200 | -0.200 | 0.132 | 0.132 | -0.402 | -0.402 |
| `fit_dly_b6_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b6_ps` | 1.83 | 1.83 | -5.61 | -5.61 | 3.65 | 3.65 |
| `fit_dly_b7_lo_ps` | 511.12 | 511.12 | 654.35 | 654.35 | 392.96 | 392.96 |
| `fit_dly_b7_hi_ps` | 934.30 | 934.30 | 1015.11 | 1015.11 | 792.83 | 792.83 |
| `fit_kdl_b7_ps_per_v` | 1410.6 | 1410.6 | 1265.8 | 1265.8 | 1269.4 | 1269.4 |
| `fit_g_b7` | 0.286 | 0.286 | 0.235 | 0.235 | 0.275 | 0.275 |
| `fit_shift_b7_pct_of_delay` | -0.166 | -0.166 | 0.179 | 0.179 | -0.378 | -0.378 |
| `fit_dly_b7_resid_ps` | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `fit_regen_b7_ps` | 1.91 | 1.91 | -5.77 | -5.77 | 3.74 | 3.74 |
| `fit_icp_ua` | 101.31 | 101.31 | 102.08 | 102.08 | 97.31 | 97.31 |
| `fit_iup_mid_ua` | 97.41 | 97.41 | 96.32 | 96.32 | 98.65 | 98.65 |
| `fit_idn_mid_ua` | 97.15 | 97.15 | 96.34 | 96.34 | 98.06 | 98.06 |
| `fit_ipre_mid_ua` | 24.25 | 24.25 | 22.03 | 22.03 | 25.91 | 25.91 |
| `fit_ileak_max_na` | 0.194 | 0.194 | 1.161 | 1.161 | 0.593 | 0.594 * |
| `fit_pump_offset_ps` | 0.524 | 0.524 | 0.948 | 0.948 | -1.024 | -1.024 |
| `fit_pfd_reset_ps` | 18.27 | 18.27 | 24.33 | 24.33 | 13.75 | 13.75 |
| `fit_pump_dc_over_charge` | 0.960 | 0.960 | 0.944 | 0.944 | 1.011 | 1.011 |
| `fit_rx_vslo_range_pos_pct` | 12.47 | 12.40 * | 13.11 | 13.04 * | 11.98 | 11.92 * |
| `fit_rx_vslo_range_neg_pct` | -11.75 | -11.74 * | -12.90 | -12.89 * | -11.07 | -11.06 * |
| `fit_rx_vslo_duty0_pct` | 61.02 | 61.01 * | 63.07 | 63.06 * | 60.07 | 60.07 |
| `fit_rx_vshi_range_pos_pct` | 16.74 | 16.89 * | 15.34 | 15.31 * | 18.59 | 19.79 * |
| `fit_rx_vshi_range_neg_pct` | -17.62 | -17.40 * | -15.51 | -15.48 * | -20.44 | -19.21 * |
| `fit_rx_vshi_duty0_pct` | 62.25 | 62.01 * | 63.52 | 63.47 * | 61.73 | 60.48 * |
| `fit_dd_threshold_c0_pct` | 49.457 | 49.455 * | 49.491 | 49.489 * | 49.433 | 49.432 * |
| `fit_dd_threshold_c1_pct` | 49.457 | 49.455 * | 49.491 | 49.489 * | 49.433 | 49.432 * |

The line's and the pump's figures did not move (the pump's leakage by one digit at ff), the detector's
threshold at a0 moved by the a0 reading above, and the receiver's by the old deck's settling error shown
above.

## Cold starts

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `c16_band` | 4 | 4 | 4 | 4 | 6 | 6 |
| `c16_vctrl_v` | 0.4374 | 0.4353 * | 0.3602 | 0.3602 | 0.4560 | 0.4562 * |
| `c16_code` | -53 | -53 | -61 | -61 | -45 | -45 |
| `c16_duty_err_pred_pct` | 0.562 | 0.550 * | 0.480 | 0.491 * | 0.769 | 0.790 * |
| `c16_duty_err_run_pct` | 0.605 | 0.596 * | 0.558 | 0.570 * | 0.847 | 0.864 * |
| `c16_locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `c16_cal_done` | 1 | 1 | 1 | 1 | 1 | 1 |
| `c16_cal_fail` | 0 | 0 | 0 | 0 | 0 | 0 |
| `c16_loop_gain` | 0.305 | 0.303 * | 0.195 | 0.195 | 0.351 | 0.351 |
| `c16_spe_ps` | 0.637 | 0.636 * | 0.684 | 0.682 * | -1.052 | -1.102 * |
| `c32_band` | 0 | 0 | 0 | 0 | 0 | 0 |
| `c32_vctrl_v` | 0.3509 | 0.3508 * | 0.2663 | 0.2666 * | 0.4172 | 0.4125 * |
| `c32_code` | -48 | -48 | -61 | -61 | -39 | -40 * |
| `c32_duty_err_pred_pct` | 1.021 | 1.046 * | 0.695 | 0.708 * | 1.339 | 1.439 * |
| `c32_duty_err_run_pct` | 1.051 | 1.089 * | 0.421 | 0.431 * | 1.353 | 1.552 * |
| `c32_locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `c32_cal_done` | 1 | 1 | 1 | 1 | 1 | 1 |
| `c32_cal_fail` | 0 | 0 | 0 | 0 | 0 | 0 |
| `c32_loop_gain` | 0.131 | 0.131 | 0.066 | 0.067 * | 0.169 | 0.166 * |
| `c32_drift_held` | 1 | 1 | 1 | 1 | 1 | 1 |
| `c32_spe_ps` | 0.924 | 0.927 * | 1.332 | 1.439 * | -0.757 | -1.245 * |
| `model_cold_start_ok` | 2 | 2 | 2 | 2 | 2 | 2 |

Both cold starts reach cal_done with lock at every corner (`model_cold_start_ok` 2), and the drift case
holds. The band is the same in every case, and the DCC code in all but one. The line's and the pump's fits
are the same, so every move below comes from the receiver's fit and, by 0.004 % or less, from the detector's
threshold at a0:

- At 3.2 GHz, ff, the code found moved from −39 to −40. There the receiver's fit at 4.5/7 of vdd moved most
  (code 0 from 61.73 to 60.48 % of T, the settled duty of the old deck held longer), and at the codes
  between −48 and −32 by up to 0.05 %. The duties that the fits predict at code −39 fall by 0.025 %, enough
  to move the last step of the search. The `loop` bench starts its ff transistor run from the model's code,
  so its ff figures start one code lower than before.
- The model's vctrl at the end of a case moved by up to 4.7 mV (3.2 GHz, ff), and by 2.1 mV at tt and
  1.6 GHz, where band and code are unchanged. In the model, vctrl steps by 2 to 5 mV as the DCC search's trial codes change the receiver's
  output, and the runs before and after hold the same vctrl until those trials: at ff, 3.2 GHz, 0.4125 and
  0.4124 V at 0.5 µs, then 0.4170 V before and 0.4122 V after at 0.6 µs; at tt, 1.6 GHz, 0.4352 and 0.4351 V
  at 2.0 µs, then 0.4376 and 0.4349 V at 2.3 µs.
- The model's duty errors and static phase errors follow from these (up to 0.2 % and 0.5 ps, at ff and
  3.2 GHz).

