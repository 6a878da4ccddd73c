# Charge-pump bench: operating point and bias-source slips

What was run: `signoff sim signoff/gastrel.toml pdcp --corner tt|ss|ff` (schematic) and hand-run DC
decks of the pump alone at tt, ss and ff.

1. **Reference current written as a voltage source.** `vib vdd ibias dc 2u` is a 2 µV source that tied
   `ibias` to vdd. Fix: `iib… vdd ib… dc 2u`, one source per pump instance.
2. **Whole-deck DC sweep did not converge.** The loop capacitor's node had no DC path and a tight
   `abstol` was set before the DC part. Fix: a 100 GΩ hold resistor to a source at the start level,
   tight tolerances only before the transient, DC sweeps started at 0.35 V and run outwards.
3. **Pump mismatch over the window.** 10.4 % (tt) and 20.9 % (ss) in the self-cascode pump. Fixed by
   the replica-biased pump (`cp-charge-sharing.md`): 0.77 / 1.37 / 1.08 % at tt / ss / ff.
4. **Clamp thresholds.** Skewed inverters on vctrl tripped at corner-dependent levels (0.510 V at tt,
   0.520 V at ss: 55 mV past the window's top at ss), and the high clamp sat below the window
   monitor's trip. Fix: two mirror-loaded comparators, the high one against 0.783 vdd (vdd divider,
   its pair 2:1 so that its kT/q offset cancels most of the ratio's spread over vdd), the low one
   against 0.587 of the 2 µA diode's voltage (about 0.30 V on every corner). Clamps (current under
   1 % of I_CP): 27 / 29 / 28 mV under 0.2 V and 32 / 35 / 28 mV over vdd − 0.2 V at tt / ss / ff.
5. **Leakage at 125 °C.** 29.6 nA in the self-cascode pump (lvt switches, wide slvt devices). An sram
   up switch leaks 0.27 nA a fin at ss, nearly independent of Vds, but conducts only 30 % less than
   lvt; an rvt dn switch of as many fins leaks about as much the other way. A gate-to-source-tied
   sram compensator was tried and dropped: its leak rises with vctrl while the switch's falls.
   Now −0.7 … +1.34 nA over the window at ss (limit 1.5 nA), 0.19 nA at tt.
6. **DC sweep at ff (−40 °C) stops at the clamps.** Nodes between two off devices carry femtoamperes,
   below `abstol`; the sweep's continuation failed near 0.565 V and 0.2 V whenever the idle pump was on
   the swept node. Fixes: the idle pump has its own source (a separate sweep for the leakage), and at
   ff only the deck sets `option rshunt=1e10` (10 GΩ on every node), which adds about 0.45 nA to
   cp_leak_na and about 0.5 % to cp_mismatch_pct at ff. tt and ss run without it.
