# Window monitor: the NMOS comparators tripped 7–10 mV late

**Seen.** Bench `vmon` at tt (schematic), vctrl rising through the four thresholds at 0.4 mV a ns: the
PMOS-input comparators (vc_lo, vs_lo) tripped within 0.1 mV, the NMOS-input ones late, vs_hi by 7.0 mV and
vc_hi by 10.0 mV (the first release's vc_hi: 12 mV). Four 200 fF capacitors on the divider's taps instead of
50 fF changed nothing, and the taps sat within 0.1 mV of their ideal values, so neither kickback nor gate
current was the cause.

**Cause.** In the NAND set-reset latch behind each NMOS comparator the input devices sat at the output side
of their stacks. Their gate load on the comparator's two outputs then depended on the latch's state (an
inverted channel under one, none under the other), and the heavier output lost the race: hysteresis, which
a rising ramp shows as a late trip. The PMOS comparators' NOR latches already had their input devices at the
rail.

**Fix.** The input devices of both NAND latches now sit at the rail (`blocks/vmon.sp`). Trips at tt: all
four within 0.07 mV of 2, 2.5, 4.5 and 5 sevenths of vdd (bench `vmon`, tt, schematic). Each comparator
also precharges its input pair's drains, so no decision is remembered into the next one.
