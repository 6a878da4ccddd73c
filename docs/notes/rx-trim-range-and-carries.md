# Receiver trim: range short at 3.2 GHz, and steps of the wrong sign at the carries

**Seen.** First cut of `blocks/rx.sp` (trim stage copied from dl_stage's first cut, base starving device plus
binary legs on local bias lines vbnt / vbpt, legs of the first inverter for trim_up and of the second for
trim_dn). Bench `rx`, tt, schematic, vctrl = vdd/2 through the real bias, 40 % input:
- 3.2 GHz, band 0: duty of ckr 59.8 % at code 0, 53.2 % at -63, 68.1 % at +63: range -6.5 / +8.3 % of T
  (needed +-13 %); code 15 -> 16 moves the duty by -0.21 %, 31 -> 32 by -0.25 %: not monotonic.
- 1.6 GHz, band 7: 58.8 % at code 0, range -13.3 / +19.4 % of T, worst step 0.43 % of T, not monotonic;
  code -41 brings the 40 % input to 50 %. At 3.2 GHz no code does (rx_code_40_32 = 99).
- Glitch case (3.2 GHz, band 0 -> 7 at 2.23 ns while t1 rises, rx_on low around it): no extra ckf edge, no ckr
  pulse under 40 % of T. ss and ff have not been run.
- code -1 gave exactly the duty of code 0 in both sweeps: bit trim_dn0 had no visible effect (not yet explained;
  the 1-fin legs on vbnt / vbpt carry about 1/20 of a vbn fin, and the sweep's `alter` of that source is to be
  checked first).

**Cause.** (1) The line stage is lightly starved (the bias keeps a floor current, "starve lightly" for flicker
noise), so only part of a stage's delay is set by the head and foot current; the hand estimate assumed all of
it, which gave +-16 % of T. The share is smaller at band 0 (little band load) than at band 7, as measured.
(2) At a carry the pull-down legs (switched in) and the pull-up legs (switched out) change together; their binary
errors (switch fins of leg/2 with a 1-fin floor, and vbnt / vbpt legs with their drains at different voltages)
do not cancel, so at 15 -> 16 and 31 -> 32 the two sides' errors add to more than one LSB, with the wrong sign.

**Fix (not yet made).** Give the trim inverters more starving than the line stage (smaller base, larger leg
share: the trim stage need only track T, not match the line's noise), so the current-set share of the delay
rises at band 0; keep each leg's switch in the same ratio to its leg (no 1-fin floor) and put the switch at the
rail on both sides, so each binary weight is an exact fin multiple; then rerun `rx` at tt, ss and ff.
