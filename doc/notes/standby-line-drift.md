# Standby: a wake with the line moved by 100 ps searches again

**Seen.** Logic bench (model), `signoff sim` at tt of commit 9162f1e, cases "wake with the line +100 ps, 2.4
GHz" and "−100 ps". Calibrated at 2.4 GHz in band 3 with `vctrl` at 0.356 V, the line's delay moved by 100 ps
over 2000 `lclk` of standby, then the wake. Both relocked at one period, but only after a search from band 0.
At +100 ps the relock ended in band 0 after 392 `lclk` (presets in band 0 only), and at −100 ps in band 5
after 601 `lclk` (bands 0 to 5). Each case failed its check of no band search, and the bench listed both as
misses.

**Cause.** Between the window ends a band tunes ±12 % of its delay, about ±50 ps for band 3 at 2.4 GHz and ±77
ps at most (band 7 at 1.6 GHz). No `vctrl` on the held band brings a line 100 ps away back to one period, so
the relock ends at a window end or without lock, and the logic calibrates again, as the control logic guide
states under Standby and wake. The wake pairs the right edges, and the line never locks at two periods.

**Fix.** None in the logic. The check was wrong: the plan asks a wake with the line drifted by ±100 ps to
relock at one period (design review record, R5), and a relock that ends at a window end calibrates again.
The two cases now check a relock at one period after a search from band 0, and pass. A wake without a search holds for the drift that the held band can tune, such as
the ±30 mV of `vctrl` in the bench's other wake cases (15 ps at 1.6 GHz). Larger drifts take the calibration,
which is the recovery that the search thresholds' margin leaves for them.
