# Margins: what failed at the crossings and with the wire loads doubled

Runs of `python3 -m gastrel.margins` (the targets `make crossings` and `make margins`), schematic, on the blocks
of commit 3d6993c (unchanged since). The tables are in the user guide on margins; this note keeps what was seen,
its cause and the mend, for the owners of the benches and blocks named.

## The line misses the lock range at both temperature crossings
**Seen.** `dline`, ss at −40 °C: band 0 is 341.9 ps long at the lower search threshold, so the line reaches
2.925 GHz, not 3.2 (`lock_range_high`); no band holds 3.2 GHz (`op_band_3g2 = -1`). `dline`, ff at 125 °C and
0.665 V: band 7 is 557 ps long at the upper search threshold, so the line reaches down to 1.795 GHz, not 1.6
(`lock_range_low`); no band holds 1.6 GHz.

**Cause.** The stage's current spreads about 3× between the two crossings (band 0 at the lower threshold: 341.9
ps against 218 ps), more than the eight bands span beside the tuning that each keeps at the corners.

**Mend (the line's).** A ninth band at each end, or bands spaced by the ratio that the crossings need with the
overlap kept (each band tunes ±24 % at ss −40 °C, ±14.7 % at ff 125 °C), or a bias whose current tracks
temperature against the stage. Kept as the pending row on the crossings.

## The line's bench stops at ss −40 °C
**Seen.** `dline`, ss at −40 °C: ngspice stops on `alterparam tper=` after the measure of band 7's delay failed
(`meas dd ... out of interval`); signoff voids the run, so none of the line's rows has a figure there.

**Cause.** Each band's sweep starts from a delay of 0.48 ns and stops each point's transient at 0.2 ns + T + 1.6
× the delay before. Band 7 at ss −40 °C is 775 ps long at its first point, more than 1.6 × 0.48 ns, so the
second edge has not left d4 when the transient ends.

**Mend (the line's bench).** Start each band from the delay that the band before it gave at the same point, or
stop at 2.5 × the delay before. A copy of the run's deck with the stop at 2.5 × ran through (ss −40 °C,
schematic): f_low 0.776 GHz, f_high 2.925 GHz, overlap 74.0 %, tuning 24.1 %, g 0.115–0.271 at vdd/2,
duty shift 0.021 % of T a stage; the steepest slope between the search thresholds gives g 0.361.

**Mended.** The bench now starts each band from the band before; the run at ss −40 °C goes through with the
same figures (note "dline bench: band 7 outlasted its run at ss −40 °C").

## The divider's and the samplers' benches find no operating point at −40 °C
**Seen.** `div` and `samp`, ss at −40 °C and the plain ff corner (also −40 °C): ngspice's operating point fails
(gmin and source stepping fail, "timestep too small") and the run is void. The same decks with `uic` on the
transient (copies of the run's decks, ss −40 °C, schematic) divide by 8 at 3.2, 1.6 and 4 GHz (lclk duty
49.3, 49.7, 49.2 %) and give the window Δ 13.5 ps early and 16.5 ps late with every flag right.

**Cause.** Not traced further. The likely one: the dynamic nodes of the TSPC divider and of the samplers'
latches have no defined DC level, and at −40 °C the leakage that defines one is too small for the stepping to
converge. The blocks work once started.

**Mend (the two benches).** Start the transient with `uic` (with supplies ramped), or give the dynamic nodes
`.nodeset` values, or add `.option rshunt=1e10` as the duty detector's bench does; then run both at ff. No row
reads either bench, so the sign-off run did not show it.

**Mended.** A 5 ns transient operating point in both benches, and the pump's bench's −40 °C settings by
temperature (note "div, samp and pdcp benches: no operating point at −40 °C"). At ff the samplers' Δ is
then 8.5 and 11.5 ps, and the flag check at −10 ps fails.

## The duty detector's bench reads 48 % as above 50 % at ss −40 °C
**Seen.** `dd`, ss at −40 °C: `dd_out` = 1 at 48 % and 52 % at the source with chop 0 and 1 (`dd_ok` = 0).

**Cause.** The bench's outputs, not the detector. A copy of the run's deck that also measures the outputs' duty
(ss −40 °C, schematic, chop 0) shows the kit inverter and the regenerator adding +2.9 % to the source's duty
there: 46, 48 and 52 % at the source give 48.9, 50.9 and 55.0 % at the outputs, and the detector reads 0, 1, 1,
right each time. At ss (125 °C) the same chain subtracts 0.9 %: 47.1 and 51.2 % at the outputs, read 0 and 1.
The regenerator's own bench shows the same move: duty distortion +2.78 % at 3.2 GHz at ss −40 °C against
−1.22 % at ss.

**Mend (the detector's bench).** Judge the decision against the outputs' measured duty (48 % and 52 % at the
outputs, the source set from a first run), not against the source's duty. The loop's DCC search reads the
outputs' duty through the same detector, so the closed loop is not affected; the receiver's trim range
(±13 % of T) holds the extra 4 % between the crossings.

**Mended.** The bench sets and judges the duty at the regenerators' outputs (note "dd bench: the duty was
judged at the source, not at the detector's inputs"): dd_ok 1 at ss −40 °C.

## A line stage shifts the duty with the passives at the opposite spread
**Seen.** `dline` with only `cscale` applied (signoff refused `rscale` for the deck): the worst duty shift a
stage is 0.119 % of T at ss with cscale 0.9 and 0.153 % at ff with cscale 1.1, band 0 the worst in both, against
0.084 % (ss) and 0.087 % (ff) at the corners (limit 0.1 %, `dline_duty_shift`). The shift falls band by band
(ff, cscale 1.1: 0.153, 0.124, 0.109, 0.096 ... 0.072 %).

**Cause.** The stage's rise and fall are balanced by `Cm2` (1.5 fF × cscale on the middle node), an ideal
capacitor trimmed at tt against the devices' own capacitance. At ss the stage's shift is already positive and
a smaller `Cm2` adds to it; at ff it is negative and a larger one adds to it. Band 0 has no band capacitor
beside it, so `Cm2` weighs most there.

**Mend (the line's).** Balance the stage with a device (a dummy gate on the middle node, which spreads with the
transistors) instead of an ideal capacitor, or set `Cm2` so that the shift sits mid-way over the cscale spread
at ss and ff; then run `dline` at both passives' cases again.

## The enable bench's fixed receiver code over-trims with slow passives at ff
**Seen.** `enable`, ff with rscale 1.2 and cscale 1.1: 11 runts after the enable, 1 around the disable, 27
periods without a pulse; rclk90 pulses at 30.6 % of T and rclk0 (from d4) not at all.

**Cause.** The bench holds ff's code (−52), the receiver's centring code with the fast passives. With the slow
ones the same code takes the line's input far below 50 %, the pulses shrink along the line and d4 loses them.
A copy of the bench with the code at −20 (ff, rscale 1.2, cscale 1.1, schematic) passes: 0 runts, 0 missing,
shortest pulse 41.3 % of T; at −35 it fails (22 runts, 4 around the disable, 1 missing, shortest 24.6 %).

**Mend (the enable bench).** Take the code from a short search at the case (or the receiver bench's centring
code for it) instead of a table by corner. The receiver's trim gain and centre move with the passives; the
receiver's own bench at the passives' cases says by how much.

## The window samplers' Δ shrinks with the wire loads doubled
**Seen.** `samp`, tt with wscale 2: Δ 9.5 ps early and 12.5 ps late against 15.5 and 19.5 ps at 1×; at ss 13.5
and 16.5 against 28.5 and 26.5 ps. The bench's flag check fails at tt (`samp_flags_ok` = 0): at −10 ps win_early
is set (0.50 V), right for a Δ of 9.5 ps but not what the check expects of a Δ near 15 ps.

**Cause.** Δ is the time that each sampler's first stage needs to lift its x node through the trim capacitor
(`Ctfe`, `Ctfl`, 3 fF × cscale) against the clock's edge; both the x node and the clock nets carry wire loads,
so doubling them moves Δ. Which side moves more was not traced.

**Mend (the samplers').** Set Δ by a ratio of like-loaded paths, or re-trim `Ctfe` and `Ctfl` once the layout's
loads are known; then hold Δ with a row (the plan budgets Δ ≈ 15 ps for the lock detector's window).

## The line stretches the duty at ss with the wire loads doubled (enable bench)
**Seen.** `enable`, ss with wscale 2 (band 0, vctrl 0.249 V and code −29, the bench's ss point at 1×): the
outputs run at 59.7 % (rclk90, from d1), 64.5 % (d2) and 74.7 % (d3) of T, and rclk0 (from d4) stays high, so 8
periods miss a pulse (`enable_missing`). At tt with wscale 2 every output runs at 52–53 %.

**Cause.** Not traced. The stages stretch a duty error that enters them (the line bench reads its duty shift
at d0 = 50 % for that reason), and here each stage adds about half again of the error it receives; the bench's
fixed vctrl and code, set at 1×, may put the line's input well off 50 % with the loads doubled.

**Mend.** First the line bench at ss with wscale 2 (duty shift a stage at d0 = 50 %), then the enable bench
with its code and vctrl taken at the case.

## The duty detector's threshold moves with the wire loads doubled at ff
**Seen.** `dd`, ff with wscale 2: `dd_out` = 1 at 48 % and 52 % at the source, both chops (`dd_ok` = 0). A copy
of the run's deck that measures the outputs (chop 0, schematic) finds them at 47.5, 49.6 and 53.6 % for 46, 48
and 52 % at the source, read 0, 1, 1; at 1× (same copy, wscale 1) 46.9, 48.9 and 52.9 %, read 0, 0, 1.

**Cause.** The kit inverter and the regenerator add 1.6 % to the source's duty at ff with doubled loads (0.9 % at 1×), which puts
the outputs at 49.6 %; the filtered complement (sn2) averages 49.7 % of vdd where the outputs' mirror is 50.4 %,
which takes 0.7 % of the margin, and the comparator then decides the 0.2 % of vdd (1.5 mV) left the wrong way
(its offset or the ripple at the decision; not traced further). Chopping moves the comparator's part to the other
side in the loop's search, but the complement path's part stays.

**Mend.** The detector's: size the complement path's input inverters for the regenerators' slew with doubled
loads (or derive both sums through like paths), so that sn2 mirrors sp2. The bench's: judge against the outputs'
measured duty, as at ss −40 °C.

## The receiver's trim gain spreads with the passives and with temperature
**Seen.** `rx`, ff with rscale 1.2 and cscale 1.1 (schematic): trim range 20.7 % of T at ±63 (14.1 % at ff), worst
step 0.609 % of T at 3.2 GHz and 0.542 % at 1.6 GHz (limit 0.4, `rx_trim_step`), and 5 dead code windows
(`rx_dead`): at the window's top, code +63 with 40 % input at 3.2 and 1.6 GHz (the trim node's least swing 0 %
of vdd) and code −63 with 60 % input at both frequencies and with 40 % input at 1.6 GHz. The code that centres
a 40 % input at 3.2 GHz moves from −48 to −35.

**Cause.** Not traced into the legs. The trim moves an edge by a leg current into the trim nodes' capacitance
(`Cf1`, `Cf2` and the band units, all × cscale); the legs' bias comes through the line's bias, whose reference
resistor spreads with rscale. With both passives at the slow spread at ff the steps grow by 1.7×; the
passives and the devices do not track each other in the trim's gain.

The other side, `rx` at ss with rscale 0.8 and cscale 0.9 (schematic): range 11.5 % of T at 1.6 GHz toward
negative codes, 12.1 % at 3.2 GHz (limit 13), step 0.27 %, no dead window; a 40 % input at 3.2 GHz centres at
code −63 with 50.8 % left at the output (51.3 % at the window's low end), so the DCC search saturates there.

And at ss −40 °C (`rx`, schematic): range 23.7 % at 3.2 GHz and 27.9–28.8 % at 1.6 GHz, worst step 0.743 %,
9 dead windows (codes ±63 at the window's top, −63 with 60 % input at mid-window at 3.2 GHz, +62 and +63 with
40 % input at mid-window at 1.6 GHz). The trim's gain spreads with temperature as much as with the passives.

**Mend (the receiver's).** Size the step for the largest gain (ss −40 °C, and ff with slow passives) (then check the range at the fast one, ss
with rscale 0.8 and cscale 0.9), or derive the legs' current from a reference that tracks the trim nodes'
capacitance; and keep a full edge at ±63 at the window's top with the larger current.

## The model's fit stops at tt with the wire loads doubled
**Seen.** `loop`, `agree` and `model`, tt with wscale 2 (commit 09c51ce, schematic block decks): each run ends
after the fit's block decks in `FitError: dd: threshold at chop 0 outside 50 +-2.0 % of the source duty`, so
signoff voids it and no row of the three benches has a figure. Nothing after the fit ran (no calibration, no
transistor loop). The fit's detector decks read `dd_out` = 1 at every step of the bisection (source duty 50,
49, 48.5, 48.25 and 48.125 %), at both chops.

**Cause.** The fit's, not the detector's. The fit bisects the source's duty between 48 and 52 % in five steps,
and a threshold within the last step (48.0 to 48.125 %) gives the same five readings as one below 48 %, so the
fit takes it for one outside its span. With the loads doubled the kit inverter and the regenerator ahead of the
detector add 1.54 % to the source's duty (0.77 % at 1×, whole sign-off run of 951a48d), which moves the turn
from 48.69 % at the source to 48.03 %. A copy of the fit's detector deck bisecting 47 to 49 % (tt, wscale 2,
chop 0 and 1, schematic) reads 0 at 48.0 % and 1 at 48.0625 % and above: the detector turns at 49.57 % of duty
at its inputs, against 49.46 % at 1×. `rxdd` (tt, wscale 2, schematic) shows the same detector centring the
outputs at 49.4–49.6 % at 3.2 GHz.

**Mend (the model's fit).** Bisect the duty at the detector's inputs rather than at the source, or widen the span
to ±4 % (one step more keeps the 0.125 % step), or read the span's two ends as well and fail only when both read
the same. The last keeps the bisection's points and so every 1× figure (two more short runs a chop); the first
two move the points and the 1× thresholds in their last digit, and the model's benches would run again at tt, ss
and ff. Then run `loop`, `agree` and `model` at tt with wscale 2 again.

## The model's calibration takes cal_fail for a crash
**Seen.** A copy of the tree whose fit bisects the detector's duty over 46 to 54 % (six steps) ran `loop` at tt
with wscale 2 (not a run of the commit; schematic transistor runs). The fit went through (detector 49.61 %,
band 0 316.1 ps at 2/7 of vdd); at 3.2 GHz the logic raised cal_fail at 170 ns in band 0 and never set
cal_done, and `calibrate()` raised `SimulationError: cal_3p2g: 0 stop conditions met, 2 expected`. The bench
ended in a traceback: no `locked = 0` at 3.2 GHz, and none of the 1.6 GHz figures, although that transistor run
had finished (judged from its data by the bench's own `judge()`: locked, 0.802 ps, duty error 2.76 % of T,
band 3, code 42).

**Cause.** The calibration's run pauses at cal_done and again at the time kept after it, and counts a run with
no pause as broken. cal_fail is the logic's own verdict that no band holds the input, which the bench should
print as a miss (`model_locked = 0`, `cal_fail = 1`, `locked = 0`), not a crash. `agree` and `model` call the
same `calibrate()`; `model` would lose both cold starts' lines the same way.

**Mend (the model's calibration).** `calibrate()` now accepts a run that reaches its full length with no
pause, and returns it as it ended (cal_done 0, with cal_fail and the other flags as the logic left them; no
phase error where the line stopped), so that the benches print the miss: `loop` prints `locked = 0`, `model`
counts the cold start as failed, and `agree` stops with its message. No 1× run ends without cal_done, so no
1× figure moves. Checked at tt with a 4.5 GHz input, where the model's receiver passes no pulse: the
calibration returned cal_done 0, cal_fail 0 and locked 0 instead of raising (a script calling `fit` and
`calibrate`, schematic fit). A run that ends in cal_fail itself was not rerun.
