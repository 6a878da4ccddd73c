# Pump clamps with up or dn held on, and the PFD's stopped-clock leaks

**Seen.** In a closed-loop run with the receiver stopped, the PFD's up stayed on and vctrl ran through the
high clamp to vdd − 50 mV (design review, R12). The first release had shown its clamps only as the vctrl at
which a static pump's current falls to 1 % (27–38 mV outside the window at tt, ss and ff).

**Cause.** The clamps only lifted the up source's gate (vbpu) to vdd, or pulled the dn source's gate
(vbnm) to vss. That leaves the source's subthreshold current (0.1–1 µA at 125 °C), and nothing opposes it
on the loop capacitor, so vctrl integrates on until the source runs out of headroom near the rail. The
comparator outputs also swing only to the pair's tail node (kh falls to about 0.35 V, kl rises to about
0.45 V), so the cut-off was partial.

**Fix (`blocks/cp.sp`).**
- Two inverters after each clamp comparator give full-swing drives (khb, kh2 and klb, kl2): kh2 and kl2 cut
  the sources hard, khb and klb switch a bleed (one sram device in series with an always-on one, about
  5–15 µA) that pulls vctrl back against what leaks. vctrl then settles at the comparator's trip.
- The two bleed-device stacks first had both devices gated: the node between two off devices carries
  femtoamperes and the deck's operating point failed at tt. The lower device of each stack is now always on.
- Both references come from one vdd divider (0.76 and 0.254 of vdd), since the window's ends are now
  fractions of vdd (2/7 and 5/7); the low one had come from the 2 µA reference's diode (about 0.175 V on
  every corner), which put the low clamp 37 mV under the window's end at ff.

**Seen in the first clamp runs (bench `pdcp`, ss, schematic).** With ref stopped low, the PFD's mask node
mk floated low and rose by leakage at 125 °C (0.22 V to 0.6 V in 60 ns). The dn flop then armed, dn floated
up to 0.27 V, the pump's dn switch conducted and the PFD finally reset up: vctrl fell back into the window.
**Fix (`blocks/pfd.sp`).** A keeper on mk (an inverter and two gated feedback pairs): it holds mk low while
ref is low and high while arm is high, and lets go when ref rises or arm falls. Its gate on rb is matched by
a second fin on fbb's dummy inverter, so that ref and fb still see the same load (offset 0.44 ps at tt).

**Bench.** `pdcp` now holds up on (ref stopped low, fb running at 1.6 GHz) and dn on (fb stopped high, ref
running) for 60 ns from mid-window and prints the mean vctrl over the last 10 ns, its distance outside the
window's end and its drift from the 10 ns before. A run with a single fb edge was dropped: up is a dynamic
node of the PFD and decays once its clock stops low. The PFD's other outputs still float when both clocks
stop low; the bench does not cover that case.

**Leakage.** pdcp_leak_na is the idle pump's current into vctrl at mid-window with both switches off. At
ff (−40 °C) the deck's operating point still needs the 10 GΩ node shunt (1 TΩ and single-point sweeps were
tried and failed), so the ff figure includes the shunt and the bench prints `pdcp_leak_shunt_gohm = 10`
beside it.
