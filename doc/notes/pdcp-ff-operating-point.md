# pdcp at ff: the transients' operating point fails after the clamp change

**Seen.** `signoff sim signoff/gastrel.toml pdcp --corner ff` (schematic), with the clamp drive, bleeds and
vdd-ratio references in `blocks/cp.sp` and the mask keeper in `blocks/pfd.sp`: the down sweep of the static
pumps stops at vctrl = 0.183 V ("timestep too small", node ib1, the up pump's reference) and every
transient's operating point fails after it, except the low-clamp case. The figures that do print at ff are in
the run's log; the offset, reset pulse, mask, high-clamp case and the low static clamp are void there. The
same bench ran whole at tt and ss, and at ff before these circuit changes (with the 10 GΩ node shunt).

**Tried, not fixed.**
1. The down sweep in 1 mV steps: mends tt (it had stopped at 0.172 V), not ff.
2. The up pump's input taken low below the window before the rest of the down sweep: the sweep then runs,
   but the 1 % current point is not found and the transients still fail.
3. The transients first and the sweeps last, parameters restored before the sweeps: the first transient's
   operating point fails as well, so the failed sweep was not the cause. A single transient of the same deck
   from a fresh start did converge at ff.

**Bisection (hand-run copies of the ff run deck, one 20 ps transient each, schematic).**
- The bench's first transient fails, the same transient with no `alterparam`/`reset` before it converges.
  `reset` reloads the circuit and drops every `option` set in the control block: after it, `$rshunt`,
  `$reltol` and `$chgtol` are gone. So from the first transient on, ff ran without its 10 GΩ shunt, and every
  corner's transients have run at the default reltol and chgtol, not the 1e-4 and 1e-18 the deck sets.
  The same transient with `option rshunt=1e10` set again after `reset` converges.
- Without the shunt, the ff operating point converges once the low clamp's bleed (Mlb1, Mlb2) is taken out,
  and still fails with only the high bleed, only the PFD's mask keeper, or only the clamp drive left in. The
  low bleed is the element that ngspice can't solve at −40 °C without the shunt, not a node without a state:
  at DC every vctrl of the deck is held (a source, or the loop capacitor's `.ic`), klb is a static full-swing
  inverter output (vdd inside the window), and lb sits at vdd through the always-on Mlb2. The low bleed closes
  a loop on vctrl only when vctrl is left free: a plain `op` (no `.ic`) puts the loop capacitor at the low
  clamp's trip, 0.183 V, where the bleed balances the leakage, a single regulated point.
- The down sweep with the shunt stops at 0.183 V, the static pumps' low-clamp trip, on ngspice's default
  of 50 iterations a sweep point; with `itl2=500` it runs to 0.05 V.
- The high-clamp transient with the shunt restored collapses its step under trap at the first fb edge
  (1.31 ns, "timestep too small"); the same run with gear goes through.

**Cause.** The circuit is sound; the ff deck lost its node shunt at the first `reset`, and the new low bleed
made the operating point at −40 °C fail without it. Before the clamp change the transients converged at ff
without the shunt, so its loss went unseen.

**Fix (`benches/pdcp.sp`, ff only; tt and ss run as before).**
- The shunt is set again after every `reset`, so every ff analysis runs with it, as the deck's comment says.
- `itl2=500` for the DC sweeps at ff.
- Gear for the high-clamp transient at ff: its figure is vctrl's mean over 10 ns after 50 ns, a settled
  level, not a charge integral (trap was not compared: it does not run there).

**Result (bench `pdcp`, schematic).** At ff the whole bench runs: high clamp 21.8 mV over 5/7 vdd (drift
0.03 mV in the last 10 ns), low clamp 25.2 mV under 2/7 vdd, both cases held, offset −0.90 ps, reset pulse
15.2 ps, mask right, static clamps 22.8 / 27.0 mV, I_CP 98.0 / 97.4 µA, mismatch 0.91 %. The ff lines don't
run at tt and ss, so those corners run the same analyses as before; their figures, run after the change:
I_CP 97.4 / 96.8 µA, mismatch 0.74 / 1.18 %, held clamps 18.9 / 24.8 mV (high) and 26.3 / 32.0 mV (low),
offset +0.44 / +0.90 ps, reset pulse 20.4 / 27.4 ps (tt / ss).

The tight reltol and chgtol still apply to nothing: restoring them after each reset would change the charge
figures at every corner, so that is left to the next change of the bench, with a rerun at tt, ss and ff.
