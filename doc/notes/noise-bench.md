# Noise bench: run time, kick size, per-device .noise and the bias's folded noise

**Run time.** The first kicked transient at ss did not finish inside the 15-minute limit. Every stage's lane
carried the whole stage list of kicks (20 for each of its nets), so the kicked cycles were set by the
lanes with the most nets (120 cycles), and a regenerator sat on every tap. Fix: the five stages share the
stage's list between them, only rclk0's regenerator is real (the other taps carry its two input gates, as
the `dline` bench loads them), and only nets that swing by a tenth of `vdd` and carry a noisy device are
kicked. The receiver's lanes now set the length (80 kicked cycles, two runs of about 55 cycles side by
side).

**Kick size.** With 4 aF·V on every net, the crossings of kicked and clean cycles scatter by about 10 fs
(ss run of the bench: the lanes' differences in cycles without a kick of their own), while a kick on the
output driver's net (82 fins into 46 fF) moves rclk0 by about 2 fs. The regenerator's ISF was then mostly
that scatter, and its share came out near 0.65 ps. Fix: a net with more than six fins of drain or source
gets a kick larger in proportion (at most 16 times, 55 aF·V on rclk0, about 1.2 mV).

**Per-device noise.** ngspice's `.noise` writes each device's share (`onoise_<device>`,
`onoise_<device>_1overf`) only when the analysis is given its last argument, the points per summary
(`noise v(out) vin dec 5 1e4 1e10 1`). Without it the frozen-operating-point decks failed with "no such
vector".

**Bias noise folded twice.** The first budget folded the bias's noise from above f_ref/2 down into the
band, using its noise referred to `vctrl`. Referred to the input the noise stays flat far above the
`vctrl` to `vbn` pole (1.5e-7 V/√Hz up to 1 GHz, ss), so the folding multiplied a noise that the bias's own
bandwidth cuts. An edge also crosses the line in about one period, which averages the bias over a cycle.
Fix: the bias's noise is used at its baseband density.
