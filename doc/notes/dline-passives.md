# Line with the passives at the opposite spread

**Seen.** Run through a copy of its deck that names `rscale` and `cscale` (`make crossings`, passives' cases,
schematic), the line misses three rows. At ss with rscale 0.8 and cscale 0.9 a stage shifts the duty by
0.403 % of T (limit 0.1) and the least band tuning is 11.87 % (limit 12). At ff with rscale 1.2 and cscale 1.1
the duty shift is 0.300 % and band 0 reaches only 3.177 GHz at the lower search threshold. The earlier runs
applied `cscale` alone, since signoff refuses `rscale` for this deck, and read 0.119 and 0.153 %.

**Cause.** The β-multiplier in `bias` sets its current through one resistor (`Rr`, 32 kΩ), and that current
moves about as 1/R²: ibias is 3.59 µA at ss with the fast passives and 1.48 µA at ff with the slow ones, against
2.24 and 2.25 µA at the corners (`bias`). The line's stage current follows ibias, so each band moves by about
1.6× each way. The stage's duty balance is trimmed at tt by the ideal capacitor `Cm2` against the devices' own
capacitance, and it no longer balances at another current.

**Fix.** Not made. The line's third cut must set its delay from a reference that does not follow one
resistor's spread, or carry the spread inside its bands, and its duty balance must not rest on a capacitor set
against one current. The rows are listed in `signoff/pending` as `crossing-dline-passives`.
