# Loop gain: a microamp pump does not close the loop

**Seen.** The first behavioural loop (`model/loop_behav.sp`) with a 1.5 µA pump on a 2 pF loop capacitor
moved `vctrl` by about 0.03 mV a cycle from a 39 ps phase error: after 90 reference cycles the error had not
changed.

**Cause.** The per-cycle gain g = K_DL·I_CP/C_loop was sized as if K_DL were in ps/mV. With K_DL = 250 ps/V
(the line's delay moves about 24 % of T over the 0.3 V window at 3.2 GHz), 1.5 µA and 2 pF give
g = 250e-12 × 1.5e-6 / 2e-12 ≈ 2e-4, not 0.2.

**Fix.** Loop capacitor 0.5 pF (× cscale) and a pump of about 110 µA: g ≈ 0.1 at K_DL ≈ 450 ps/V (the line at one
period of 3.2 GHz), 0.2 at 1.6 GHz, inside the plan's 0.04…0.3. With 300 µA on 1 pF the behavioural loop settled from −21 ps to within ±1 ps in about 40 cycles (run of
`model/loop_behav.sp`, behavioural model, tt values). The pump's reference current is mirrored up to that level;
the relock budget's leakage bound scales with C_loop (6 nA per 2 pF is 1.5 nA on 0.5 pF).
