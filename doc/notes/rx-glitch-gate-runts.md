# Receiver: three short ckr pulses at ff in the band-change case

## What was seen
The first cut's `rx` bench at ff printed `rx_gate_runt = 3` in the band-change case (3.2 GHz, code 0,
`rx_on` low from 1.5 to 3.5 ns, band 0 -> 7 while t1 rises at 1.93 ns). At tt it printed 0, and at ss the
whole run was void.

## Cause
A rerun of the same case at ff with the waveforms kept (first-cut `blocks/rx.sp`, schematic) shows five full
ckr pulses (185-188 ps) before the gate closes, none while it is closed, and three pulses of 36-37 ps after it
reopens at 3.5 ns. The gate did its job: `en` fell at 1.71 ns and rose at 3.83 ns, both while the trimmed
clock was low. The short pulses came from the trim stage itself, which the case leaves in band 7 at 3.2 GHz.
There the first cut's t1 (a 2-fin starved foot on 8 fF plus 9.1 fF of band capacitors) fell 141 ps after x
rose and never went below 0.26 V, while its plain 3-fin pull-up brought it back 11 ps after x fell. The
second inverter (a strong 8-fin pull-up, a 6.5 fF node) then held t2 high for only 38 ps. The two trimmed
edges had unequal loads and drives, so a slower band cut the high time instead of delaying both edges alike.

## Fix
The second cut starves both edges of both trim inverters from the line's bias (head on vbp, foot on vbn,
equal currents) with equal loads on t1 and t2, so a band moves both ckr edges by the same amount and the duty
stays near the input's. The gate now retimes `rx_on` on a squared-up copy of t2 (two inverters), so its flop
sees sharp clock edges even when t2's edges are slow. The bench counts every ckr pulse of the run, open or
closed, in `rx_gate_runt`.
