# bias: vctrl -> vbp response too slow for the loop

**Seen.** `signoff sim ... bias --corner tt` (schematic), first cut: a 50 mV vctrl step at
mid-window reached 63 % on vbp after 394 ps, an equivalent pole of 0.40 GHz, where the plan asks
for a bias pole above 1 GHz (loop bandwidth about 100 MHz).

**Cause.** 20 fF decoupling on vbn and on vbp, plus the gates of 7 stages (six line stages and the
receiver's trim stage), against two diodes (vbn, then vbp) carrying about 19 µA each: two poles
near 0.8 GHz in cascade.

**Fix.** Decoupling 5 fF on each (pole 0.98 GHz), then the replica diodes doubled to half a stage's
foot and head (the bias copies twice the current; the stages' current is unchanged): 1.77 GHz,
5 % settling in 245 ps, bias power 56 µW (same bench, tt, schematic).

## Second cut of the line: the pole fell below 1 GHz again

**Seen.** `bias` bench, schematic, after the line's second cut (diodes at 1/6 of the 12-fin foot and
the 18-fin head): 0.61, 0.45 and 0.82 GHz at tt, ss and ff.

**Cause.** The second cut's stages carry 12 and 18 fins of gate on `vbn` and `vbp` at a lower
current a fin, so the diodes' gm fell against a larger load.

**Fix.** The replica at 4 × a stage's current, made for the bias's noise (note "bias: its noise on vbn and vbp dominated the random jitter"):
the diodes' gm rose 24 times against about twice the capacitance. Same bench: 8.8, 6.6 and 11.3 GHz
at tt, ss and ff, settled to 5 % in 37, 49 and 29 ps. The step's own 10 ps edges set part of these
figures, so they are lower bounds.
