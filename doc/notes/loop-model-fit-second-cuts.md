# Loop and agree stop in the model's fit on the second cuts

**Seen.** `loop` and `agree` at tt after the line's, the receiver's and the pump's second cuts were merged.
With the line's and the receiver's second cuts the model's receiver deck (`fit_rx`) failed: its measure of
ckr's first rise at code −63 found no edge. A hand run of that deck (band 0, vctrl = vdd/2, 3.2 GHz, 40 %
input, schematic) showed ckr toggling at code 0 and staying low for 3 ns at code −63. With the line's cut
alone the same deck failed the same way. With the pump's second cut the model's pump deck (`fit_pump`)
stopped at its transient operating point (time step too small). Both benches stop there, before any transistor
run, and exit non-zero.

**Cause.** The model's block decks were written for the first cuts: the receiver deck starts at code −63,
which passes no clock on the new bias at band 0, and the pump deck's start does not converge with the new
clamps.

**Fix (not made here).** The model's decks follow the second cuts (the receiver deck skips or reports a code
that passes no clock, and the pump deck starts from a converged operating point); the receiver's own bench
shows whether code −63 at band 0 and mid-window must pass the clock. The last figures of `loop` and `agree`
with the model's codes are on the first cuts.
