# Loop bench: a pulse from the operating point reached the PFD after arm

**Seen.** `loop` bench at tt (schematic), band 1, trim code −17, vctrl started at 0.342 V, with `arm` at
0.6 ns and `rx_on` at 0.8 ns as in the first release. d0 pulsed at 0.4 ns and d4 at 0.7 ns, before the gate
was opened. After arm the PFD took that d4 edge as an fb edge with the first ref edge masked, held `up` on,
and vctrl ran from 0.342 V to the high clamp at 0.66 V in 3 ns. The line then stopped, and the run had no
phase error to judge.

**Cause.** At the operating point the receiver's gate is not yet closed, so it passes one pulse before the
trimmed clock's first low closes it. In the first release the run started at 0.28 V, where the line is short
enough for that pulse to leave d4 before 0.6 ns; from 0.342 V it left d4 after arm.

**Fix.** The deck arms as the logic does, with the line empty: `arm` at 1.6 ns and `rx_on` at 1.8 ns, after
that pulse has left the longest line (about 1.2 ns). The logic itself waits 2 `lclk` (5 ns at 3.2 GHz) before it
arms, which is longer still.
