# Duty spreads along the line when the clock entering it is far from 50 %

**Seen.** Loop bench at tt (schematic), locked at 3.2 GHz in band 1. With receiver trim code 0 the four
outputs ran at 60.1 % (d1), 60.8 % (d2), 61.6 % (d3) and 62.5 % (d4); with code −48 (the `rx` bench's code for
50 % at band 0 and vctrl = vdd/2) the taps ran at 38.5 % (d0) down to 29.1 % (d4), and the outputs at
37.5 / 35.5 / 32.8 / 29.4 %.

**Cause.** The starved stages' edges are slow against half a period at 3.2 GHz, so a stage's internal node does
not settle between a narrow pulse's edges: a pulse narrower than half a period comes out narrower and a wide
one wider, by a factor of about 1.16 on the deviation from 50 % per stage (38.5 → 29.1 % over four stages). The
receiver's trim also acts harder at the loop's vctrl (0.398 V, band 1) than in the `rx` bench (0.35 V, band 0),
so the bench's code overshot.

**Fix (first release).** The loop bench presets the code the DCC search would settle on: two loop runs bracket
it, code 0 (outputs about 61 %) and −48 (about 33 %), and linear interpolation gives −19. A run at −19 gave
outputs of 48.1–49.8 % (mean 49.0 %), and −17 centres them: worst |duty − 50 %| 1.29 % at tt (loop bench, tt,
schematic). Near 50 % the deviation is small, so the four taps stay close; the residual spread is part of
`duty_loop`, which stays pending at the other corners until the DCC search closes it. A line stage with faster edges (less starving at band 1) would shrink
the factor; that is for the line's second cut.
