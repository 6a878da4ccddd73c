# Noise bench: run time, kick size, per-device .noise and the bias's folded noise

**Run time.** The first kicked transient at ss did not finish inside the 15-minute limit. Every stage's lane
carried the whole stage list of kicks (20 for each of its nets), so the kicked cycles were set by the
lanes with the most nets (120 cycles), and a regenerator sat on every tap. Fix: the five stages share the
stage's list between them, only rclk0's regenerator is real (the other taps carry its two input gates, as
the `dline` bench loads them), and only nets that swing by a tenth of `vdd` and carry a noisy device are
kicked. The receiver's lanes then set the length (80 kicked cycles, two runs of about 55 cycles side by
side, 607 s at ss on the first cuts). On the second cuts (152 devices) under a loaded machine that run
passed the 15-minute limit, so the kicked cycles are capped (60) and crowded lanes get fewer than 20 kicks
a net, which the bench prints.

**Kick size.** With 4 aF·V on every net, the crossings of kicked and clean cycles scatter by about 10 fs
(ss run of the bench: the lanes' differences in cycles without a kick of their own), while a kick on the
output driver's net (82 fins into 46 fF) moves rclk0 by about 2 fs. The regenerator's ISF was then mostly
that scatter, and its share came out near 0.65 ps. Fix: a net with more than six fins of drain or source
gets a kick larger in proportion (now at most 8 times, 32 aF·V on rclk0, under 1 mV).

**Per-device noise.** ngspice's `.noise` writes each device's share (`onoise_<device>`,
`onoise_<device>_1overf`) only when the analysis is given its last argument, the points per summary
(`noise v(out) vin dec 5 1e4 1e10 1`). Without it the frozen-operating-point decks failed with "no such
vector".

**Bias noise folded twice.** The first budget folded the bias's noise from above f_ref/2 down into the
band, using its noise referred to `vctrl`. Referred to the input the noise stays flat far above the
`vctrl` to `vbn` pole (1.5e-7 V/√Hz up to 1 GHz, ss), so the folding multiplied a noise that the bias's own
bandwidth cuts. An edge also crosses the line in about one period, which averages the bias over a cycle.
Fix: the bias's noise is used at its baseband density.

**Receiver stopped by the loop's trim code.** After the receiver's and the line's second cuts, the chain at
ss (band 4, vctrl 0.352 V) passed no clock: t2 rose to only 0.34 V and `ckr` stayed low. The trim code
−34 of the loop's slow-corner preset, set for the first-cut receiver at 3.2 GHz, starves the second cut's
trim stage too far at 1.6 GHz. Fix: the bench runs the receiver at code 0 and fails plainly when rclk0
does not toggle.

**Singular matrix in the operating point.** With the second-cut bias the line's operating point went
through gmin stepping with a singular-matrix warning, which voids a run. Fix: source stepping from a
nodeset of the bias's reference near its running point (`gminsteps=0`), as the receiver bench does.

**Time step too small at a kick.** The second-cut run with 60 kicked cycles stopped in the second kicked
transient at 11.75 ns (time step too small) where a 23 aF·V, 2 ps kick started on the recombiner's node
n5. Changed: kicks 4 ps long and at most 8 times the base charge.

**No free lane readings at 30 kicked cycles.** With the cap at 30, every lane carried a kick in every kicked
cycle, so the transient's scatter could not be read and the ss run stopped ("only 0 lane readings without
a kick"). The cap is back at 60, where the stage lanes leave free cycles; that configuration has not yet
completed an ss run on the second cuts.

**Frozen phases packed into fewer decks ran slower.** To save the ngspice start of each of the 251 frozen
operating points, eight phases went into one deck (1,248 devices, one `.noise`, one `wrdata` a phase). The
`.noise` itself took about 4 s, but each `wrdata` of a phase's 312 vectors out of the plot's ten thousand
took 2–3 s, so the frozen part took about 5 minutes at ss instead of 47 s. Reverted: one deck a phase.

**Run time at ss after the bias's change.** The kicked runs take about three quarters of the bench (two runs
of about 40 cycles, 390–460 s each on a machine with a load of about 7). Re-running the budget of an ss run
with a random tenth of its kicks left out moves `rj_ps` by up to 6 % and the block shares by up to 21 % (two
ss runs, eight draws each), so the kicks are not thinned. What was cut without touching the kicks: the run with the linearity pair takes
fewer kicks, so the two kicked runs end together (they differed by four cycles), and the lock point's search
uses the free process of its one-band round for the lowest reaching band's run at the low threshold.
