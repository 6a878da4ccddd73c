# Charge-pump bench: operating point and bias-source slips

What was run: `signoff sim signoff/gastrel.toml pdcp --corner tt` (schematic) and hand-run DC decks
of the pump alone at tt.

1. **Reference current written as a voltage source.** The bench's 2 µA reference into `ibias` was
   written `vib vdd ibias dc 2u`: a 2 µV source, which tied `ibias` to vdd. Every mirror ran at
   ~10 µA and the DC sweep failed to converge. Cause: a V element where an I element was meant.
   Fix: `iib… vdd ib… dc 2u`, one source per pump instance (three pumps had shared one reference).
2. **Whole-deck DC sweep did not converge.** The bench holds three static pumps and the
   PFD + pump + loop capacitor. The loop capacitor's node had no DC path, and a tight `abstol`
   (1e-15) was set before the DC part. Fix: a 100 GΩ hold resistor to a 0.35 V source (under
   1 pA), the tight tolerances only before the transient part, and the DC sweeps started at
   mid-window (0.35 V) and run outwards in two halves. The bench still runs this way with the
   redesigned pump (1.5 min at tt).
3. **Pump mismatch over the window (open).** First cut (1 µA, 4-high stacks in weak inversion):
   4.4 % at tt. Redesigned pump (110 µA, self-cascode sources with the switch in the middle):
   **10.4 % at tt, over the 5 % limit** (bench `pdcp`, schematic; up 101.8 µA, dn 105.1 µA at 0.35 V).
   Cause: at 20 nm even a self-cascode has a low output resistance, and the up source's top device
   leaves saturation above about 0.45 V (up falls ~10 % from 0.2 to 0.5 V while dn rises ~5 %).
   In hand-run DC decks at tt, two-fin-per-µA density and slvt devices gained a few percent;
   single devices moved 13 %, 2-high stacks 7.5 %, 3-high stacks 5.5 % over 0.2 → 0.5 V.
   Not yet fixed. Candidates: a replica of the switch in each bias diode, a cascode on its own
   bias, or a window narrowed at the top end.
4. **Clamp thresholds.** Single skewed inverters on vctrl trip at 0.42–0.47 V and 0.22–0.27 V
   (hand-run DC sweep, tt/ss/ff): inside the window. Two sram devices in series on the weak side
   put the trips at 0.510 V and 0.180 V (bench `pdcp`, tt, schematic), inside the 50 mV allowance.
   In the standalone DC sweep those stacked inverters did not converge at −40 °C (an operating-point
   problem of the sweep deck, not seen in the pump bench). At ss the clamps sit at 0.145 V and 0.520 V,
   55 mV past each end of the 0.2 … 0.465 V window (`pdcp-first-run.md`); ff not run.
