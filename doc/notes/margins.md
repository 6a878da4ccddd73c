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
