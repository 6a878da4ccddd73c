# Leakage on vctrl in the model's standby

**Seen.** In standby only the pump's leakage moves `vctrl`, so the model needs the idle pump's leakage
as the pump has it. The model's pump deck adds 10 GΩ from every node to ground at −40 °C (ff), as the
pump's bench does, because its transient decks do not converge there without it. The shunt on the node
that the deck holds at `vctrl` adds its own current to the leakage that the deck reads. At ff and
mid-window (0.35 V) the pump deck read −339 pA, and the idle pump alone reads −21 pA (schematic, the
whole sign-off run's ff header).

| corner | pump deck at 0.35 V | idle pump without shunts at 0.35 V |
|---|---|---|
| tt (25 °C) | −150.8 pA | −150.9 pA |
| ss (125 °C) | −372.7 pA | −372.7 pA |
| ff (−40 °C) | −339.2 pA | −21.4 pA |

**Fix.** The fit runs a DC deck of the idle pump (up, dn and preset off) with no shunts, over vctrl from
0.05 V to 0.05 V below vdd, and the loop's pump source uses that table for its leakage at every corner. The
DC operating point converges at all three corners without the shunts. A sweep that stops short or
holds a value that is not finite fails the fit, and the leakage is never set to zero in its place. The
bench prints the leakage at mid-window (`fit_ileak_free_mid_pa`) and, for each case, the value at the
`vctrl` where standby starts (`c16_stby_leak_pa`, `c32_stby_leak_pa`).
