# Window samplers: Δ spreads over the corners

**Seen.** Bench `samp` (single-corner runs, schematic, 3.2 GHz, d4 stepped against d0 by 1 ps a cycle): the
offset at which win_early clears and win_late sets, Δ early / late, is 15.5 / 19.5 ps at tt, 28.5 / 26.5 ps at
ss and 8.5 / 11.5 ps at ff; 13.5 / 16.5 ps at ss −40 °C. The bench's flag check, which expects both flags
right at −20, −10, 0, 10 and 20 ps, fails at ss (win_early not yet set at −20 ps) and at ff (win_early still
set at −10 ps). No sign-off row reads the bench, so no whole run shows it.

**Cause.** Each sampler's first stage sets Δ by lifting its x node through the trim capacitor (`Ctfe`,
`Ctfl`, 3 fF × cscale) against the clock's edge: Δ follows the devices' speed, which spreads about 3× from ff
to ss, and the capacitor's spread (cscale 0.9 at ff, 1.1 at ss) moves it the same way. The plan budgets
Δ ≈ 15 ps for the lock detector's window.

**Fix.** Not made yet. Δ should come from a ratio of like-loaded delays (so that it tracks the line's stage,
whose delay the window is judged against), or the samplers should be re-trimmed per band. Listed in
`signoff/pending` as `samp-delta-spread`.
