# dline bench: a fixed 1.6 GHz clock lost the slow bands' first pulse; the op needed a shunt

**Seen (1).** `signoff sim ... dline --corner tt` (schematic) with the host clock fixed at 1.6 GHz:
the slowest points of bands 5–7 found no d4 edge ("measure dd found nothing"), which voids the
whole run.

**Cause.** Near the top of the window those bands give 240 ps or more a stage: the taps no longer
swing rail to rail in a 312 ps half period, so the first pulse of a run (starting from full rails)
shrinks a little at every stage and dies before d4. In the loop a band is used only where a
stage is T/4, so the taps always swing fully there.

**Fix.** The bench sets the clock period of each point from the point before:
T = max(625 ps, 1.3 × the previous delay), close to the locked condition, and the stop time from
it; the points of a band run from the short end up, so each is under 1.6 × the one before.

**Seen (2).** At vctrl = 0.2 V the transient's operating point failed ("timestep too small"):
gmin and source stepping stall on the bias's β multiplier and on the floating band-capacitor plates.
**Fix.** Benches that hold the bias carry `.option rshunt=1e10` (70 pA a node at 0.7 V: no effect on
delay or bias currents).

**ngspice control note.** A vector made with `let` belongs to the plot that was current; after
the next analysis it is out of reach (the bench first read empty vectors). Values needed across
analyses are made before the first one or kept as `set` variables.
