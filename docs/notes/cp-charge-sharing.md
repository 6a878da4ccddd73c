# Charge pump: charge sharing and the switched self-cascode pump

**First design (1 µA).** At I_CP = 1 µA, 1 ps of phase error is 1 aC a cycle, so a drain-switched pump
(switch node swinging 0.2–0.5 V on ~0.4 fF, 50–100 aC a pulse) was out of reach, and the first cut
steered always-on sources between vctrl and a dummy node held at vctrl by a unity-gain amplifier
(61 devices). That current was sized from a loop gain read in ps/mV instead of ps/V
(`loop-gain-units.md`); it was replaced.

**Now (about 110 µA on 500 fF).** 1 ps is about 110 aC a cycle, and the pump is a plain switched pump:
no always-on pump current, no amplifier (25 devices, `blocks/cp.sp`). Its switch nodes are no longer
small: a 110 µA source is 25–31 fins, so a drain switch next to vctrl would share C·(vdd − 2·vctrl)
of order ±0.3 V × 1 fF = ±300 aC (±3 ps), changing sign across the window (hand estimate, not
simulated as a separate circuit). Fix taken: each source is a self-cascode (a bottom device and a
wider top device on the same gate) with the switch between the two, so the node that swings is the
top device's source, whose swing is set by the bias and not by vctrl; up and dn share alike and
their difference is a fixed offset.

Measured (bench `pdcp`, tt, schematic): PFD + pump zero-charge offset +0.55 ps at mid-window
(budget 1.0 ps), gain −0.104 fC/ps (I_CP ≈ 104 µA). The offset's spread over the window and at ss/ff
has not been measured in the transient part (it runs at 0.35 V only).
