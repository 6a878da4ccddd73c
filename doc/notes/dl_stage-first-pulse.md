# dl_stage: the first pulse after an idle line shrank and died

**Seen.** Hand-run decks of six stages with the real bias (tt, schematic), the line at rest and then
clocked at 1.6 GHz: the first pulse narrowed by 25–60 ps a stage and was gone by d4, while later
pulses went through at their steady delay.
- Band capacitors switched at the top plate (NMOS between the node and the capacitor), band 7: an
  enabled capacitor charges only to about vdd − Vt through its NMOS while running, but to vdd after
  a long high idle; the first falling edge then has the extra charge to remove.
- Switched at the bottom plate (capacitor on the node, NMOS from the plate to vss), band 0: a
  disabled capacitor's plate floats; after a long high idle it has leaked to 0 V, so the first
  falling edge drives it under vss, the off switch conducts and that edge sees the whole capacitor.
  The first pulse went from 310 ps at d0 to 63 ps at d4.

**Why it matters.** The line idles at every drain-and-arm, in standby (10 µs: the plates leak in
about a microsecond) and after each band change (a capacitor just switched off holds the node's
level). A pulse shrunk at wake is a runt at the regenerators' outputs, and a lost fb edge is a
wrong first comparison at the PFD.

**Fix.** Bottom-plate switching (an enabled capacitor is the same on both edges and keeps no
history) and a 20 MΩ × rscale leaker across each band capacitor: a disabled capacitor holds no DC
charge, so its plate follows the node after any idle time and never goes below vss (τ ≥ 26 ns,
far above a period; an enabled one leaks 35 nA). The switches are lvt (less off leakage than
slvt). Run after the fix: the same deck, band 0 at vctrl = 0.5 V, the first edge's d0 → d4 delay
within 2 ps of the steady one (tt, schematic). In silicon the leaker is a long, always-off
device or a poly resistor; the schematic uses the ideal R the conventions allow.
