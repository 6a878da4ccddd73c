# The pump fault on the model bench

**Seen.** The circuit fault that stands for a slip in a fitted block was first the pump's dn source at twice
its mirror ratio, aimed at the model bench's loop-gain row. At tt it raised the fitted loop gain only to 0.348,
under the row's 0.35, so the row could not catch it there (`model` on a patched copy, schematic decks). A
second slip, the pump's reference diode drawn in the rvt flavour, stopped the pump deck: with its ideal 2 µA
reference the diode found no operating point ("timestep too small" on the reference node), and a crash is no
catch.

**Cause.** The replica sets the up source from the reference, not from the dn source, so doubling the dn
mirror raises the pump's charge slope by only about 1.2 times (123 against 101 µA at tt) while it moves the
charge at zero phase error a great deal.

**Fix.** The fault keeps the dn mirror at twice its ratio and aims at the row that the slip moves, the pump's
zero-charge offset from the model's fit within ±2 ps: it reads −4.06 / −3.54 / −5.33 ps at tt / ss / ff under
the fault against +0.52 / +0.95 / −1.02 ps without it (whole sign-off run of af4a533, faults check).
