# Loop at 1.6 GHz: the outputs' duty from the model's code

**Seen.** Whole sign-off run of af4a533, `loop` bench, 1.6 GHz with 60 % input, transistors from the model's
band and DCC code (schematic): the outputs sat 3.39 % (tt), 2.76 % (ss) and 3.74 % (ff) from 50 %, against the
row `duty_loop_1g6`'s 1.5 %. In single-corner `loop` runs of that release the model predicted 49.28–49.64 % at
tt where the transistors ran 46.61–46.97 % (band 4, code +39), and 48.98–49.78 % at ff where they ran
46.00–46.39 % (band 6, code +36).

**Cause.** The model's receiver fit was made at 3.2 GHz, band 0 and 40 % input only, and moved to the other
bands by the line's delay. Three things were wrong at 1.6 GHz, each read on the receiver's deck (schematic,
tt unless named):

1. The trim at one band, frequency and duty does not carry to another. At code 46, 60 % input, band 4 and
   0.4373 V the old fit (3.2 GHz, band 0, 40 % input, scaled by the line's delay) put ckr at 50.96 %, where
   the receiver ran 49.51 %; at code 48, 51.36 % against 49.96 %. Part of it is the input's duty (below).
   The band alone scales close to the line's delay: at ff, 1.6 GHz, 2.5/7 of vdd and 60 % input, code 63
   lengthened ckr by 10.1 % of T in band 6 and by 8.8 % in band 4, a ratio of 1.15 where the line's delay
   grows by 1.18.
2. The trim depends on the input's duty. At 3.2 GHz, band 0, 4.5/7 of vdd, code 0 leaves ckr 2.0 % of T
   longer than the inverted input at 40 % input, 0.5 % shorter at 50 % and 3.0 % shorter at 60 %.
3. S0 shifts the duty by more than a line stage. Driven by the trim stage, S0 took ckr from 49.50 % to
   48.70 % at d0 (1.6 GHz, band 4, 0.4373 V, 60 % input, code 46), where the line's fit gives −0.12 % a
   stage. The line's deck drives S0 from a kit inverter and fits only S1–S4.

**Fix.** The receiver's fit runs at each input frequency at the band and vctrl where the fitted line locks
(as the band search keeps it), at 40, 50 and 60 % input, and is read at d0, so it holds S0's shift; the model
gives S0 no stage shift of its own and uses the fit at the input's own duty and nearer frequency (the
user guide of the fitted behavioural model, section The receiver's fit). The codes and duties step inside
one transient a frequency, each code held two periods (one period read up to 1.3 % of T off at 3.2 GHz), at a
2.5 ps step cap at 3.2 GHz and 3 ps at 1.6 GHz. At ff the 1.6 GHz deck stopped at 3 ps on a too small
time step at the host driver's inner node (2.6 ns into the run), so a deck that stops so runs again at 2 ps.

Step caps on the receiver's deck (tt, schematic, worst difference of ckr duty over 27 codes and duties):

| cap | 3.2 GHz, band 0, 0.3509 V | 1.6 GHz, band 4, 0.4352 V |
|---|---|---|
| 1 ps against 2 ps (4.5/7 of vdd, both frequencies, a deck of the first design) | 0.05 % | 0.05 % |
| 2.5 ps against 2 ps | 0.048 % | 0.026 % |
| 3 ps against 2 ps | 0.093 % | 0.038 % |

**Cost.** CPU seconds of the receiver's decks at tt, the old two (3.2 GHz, 40 % input, 2.5/7 and 4.5/7 of vdd,
9 codes, 1 ps) and the new two run at the same time (user and system seconds of each ngspice process,
schematic). The same deck's time moves with the machine's load, so only a pairing compares:

| pairing | old decks | new decks | new / old |
|---|---|---|---|
| first design read at ckr, four decks alone on the machine | 48.4 + 44.5 = 92.9 | 31.6 + 53.5 = 85.0 | 0.91 |
| final decks (as the tt `loop` run wrote them), beside a `model` run | 52.8 + 54.5 = 107.3 | 42.1 + 63.2 = 105.3 | 0.98 |
| final decks, four decks alone on the machine | 30.6 + 30.4 = 60.9 | 22.0 + 32.9 = 54.9 | 0.90 |

The full grid of both frequencies at both search thresholds at 2 ps took 96.1 + 106.1 s against the old
46.1 + 39.1 s (2.4 times); one deck a frequency at its lock point, and the larger caps, bring it back. The
receiver's decks now wait for the line's, which adds their time to the fit's wall time where the fit runs
seven decks at once.

**Attempts.** `loop` runs, `signoff sim signoff/gastrel.toml loop --corner C` with `GASTREL_JOBS=2`, the three
corners at once (six ngspice processes), schematic transistors from the model's codes. The model's figures
are the model's prediction at that code.

| figure | tt before | tt 1 | tt 2 | ss before | ss 1 | ss 2 | ff before | ff 1 | ff 2 |
|---|---|---|---|---|---|---|---|---|---|
| `duty_err_max_1g6_pct` (≤ 1.5) | 3.39 | 1.643 | **1.132** | 2.76 | 0.723 | **0.476** | 3.74 | 2.406 | **1.284** |
| code at 1.6 GHz (band) | +39 (4) | +46 (4) | +48 (4) | +38 (4) | +47 (4) | +48 (4) | +36 (6) | +42 (6) | +46 (6) |
| outputs at 1.6 GHz, transistors | | 48.36–48.63 | 48.87–49.11 | | 49.28–49.37 | 49.52–49.65 | | 47.59–47.94 | 48.72–49.03 |
| outputs at 1.6 GHz, model | | 49.18–49.54 | 49.03–49.39 | | 49.32–49.44 | 49.39–49.51 | | 48.98–49.42 | 48.96–49.41 |
| `duty_err_max_pct`, 3.2 GHz (≤ 1.5) | 0.10 | 0.407 | 0.193 | 0.85 | 1.224 | 1.037 | 0.73 | 0.971 | 0.725 |
| code at 3.2 GHz (band 0) | −48 | −50 | −49 | −61 | −63 | −62 | −40 | −41 | −40 |
| `spe_ps` (≤ 5) | 0.94 | 0.906 | 0.927 | 1.49 | 1.486 | 1.487 | 1.41 | 1.430 | 1.430 |
| `power_mw` (≤ 4) | 1.07 | 1.0667 | 1.0661 | 0.96 | 0.9589 | 0.9584 | 1.28 | 1.2766 | 1.2754 |
| `step_err_pct` (≤ 20) | 5.1 | 5.1 | 5.1 | 10.4 | 9.7 | 10.0 | 6.2 | 6.1 | 6.2 |
| `locked`, `locked_1g6` | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 | 1, 1 |
| bench CPU / wall (s) | 1581 / 1404 | 1364 / 705 | 1494 / 776 | 1626 / 1362 | 1421 / 736 | 1552 / 808 | 1926 / 1795 | 1872 / 974 | 1688 / 907 |

The `model` bench after attempt 2 (`signoff sim signoff/gastrel.toml model --corner C`, `GASTREL_JOBS=2`,
model cold starts on schematic block decks) keeps its rows; before is the whole sign-off run of af4a533:

| figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| `model_cold_start_ok` (2), `c32_drift_held` (1) | 2, 1 | 2, 1 | 2, 1 | 2, 1 | 2, 1 | 2, 1 |
| `model_g_min`, `model_g_max` (0.04…0.35) | 0.131, 0.286 | 0.131, 0.286 | 0.099, 0.235 | 0.099, 0.235 | 0.141, 0.275 | 0.141, 0.275 |
| `model_pump_offset_ps` (±2) | +0.52 | +0.524 | +0.95 | +0.948 | −1.02 | −1.024 |
| codes found, 1.6 and 3.2 GHz at 40 % input | | −49, −49 | | −56, −62 | | −42, −40 |
| bench CPU / wall (s) | 968 / 773 | 691 / 382 | 1018 / 784 | 545 / 307 | 904 / 627 | 594 / 365 |

"Before" is the whole sign-off run of af4a533 (its bench times on 8 cores shared by the whole spec group).
Attempt 1 is the fit at each input's duty, frequency, band and vctrl, read at ckr, with S0 given the line's
stage shift; attempt 2 (kept) reads the fit at d0. An earlier try of attempt 2 stopped in the fit because the
last window's d0 fell after the deck's end; the deck now runs one period past the last read pulse.

In attempt 1 the model stood 0.9 % (tt) and 1.5 % (ff) above the transistors at every output, and the same
offset was already at d0: tt, code 46, the model's d0 49.39 % against the transistors' 48.39 %, while the
line from d0 to d4 and the regenerators agreed within 0.2 %. That offset was S0's own shift (cause 3).

**What is left.** In attempt 2 the model stands 0.2–0.4 % above the transistors at 1.6 GHz at tt and ff, and
the transistors' outputs sit 0.9–1.3 % under 50 %, since the model's search centres its outputs on the
detector's threshold (49.45 % at its inputs at tt) and the transistors run that much lower. The 0.3 % at tt
is S0's load. The top with vctrl held at 0.4373 V (1.6 GHz, band 4, code 48, 60 % input, schematic) runs ckr
at 49.95–49.96 % as the fit's deck does (49.96 %), and d0 at 48.87–48.88 % against the deck's 49.17 %, with
`arm` low or high alike, so the pump's pulses play no part. In the top d0 drives S1, two dummy regenerator
inputs, the phase detector and the samplers; in the deck 1 fF. With the whole line and a regenerator on
every tap instead (no detector, no samplers) the deck's d0 read 49.28 %. A deck that loads d0 with the
phase detector and the samplers would close it, at about 90 more devices in a deck of about 200. At 3.2 GHz the
model's line shift a stage (−0.38 % at tt, −0.62 % at ff, band 0) spreads its outputs by 1.2–1.9 % where the
transistors' spread by 0.1–0.5 %, and the two errors partly cancel in the mean that the detector sees; the
line's fit reads the shift of a stage fed by a 50 % pulse, where the loop's pulses arrive near the
detector's threshold from a trim stage.
