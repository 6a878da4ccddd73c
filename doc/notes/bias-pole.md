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
