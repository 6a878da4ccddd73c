# div, samp and pdcp benches: no operating point at −40 °C

**Seen.** `signoff sim ... div` and `samp` at ss −40 °C and at the plain ff corner (also −40 °C), and
`pdcp` at ss −40 °C (schematic): the operating point failed, the runs were void. For div and samp ngspice's
dynamic and true gmin stepping and source stepping failed and its own transient operating point (100 ns
steps for 10 µs) stopped on a too-small step. pdcp's first DC sweep failed at vvc = 0.35 V ("trouble with
node ib1") and every figure after it was empty.

**Cause.** Not traced node by node for div and samp; the likely one: nodes between two off devices (in
the divider's TSPC stages, e1 and g1 and the like in reset; the samplers' latch nodes), which at −40 °C
only leakage defines. Both blocks run once started. pdcp: its −40 °C
settings (10 GΩ node shunt, `itl2=500`) were chosen by vdd > 0.72 V, so only ff got them; at ss −40 °C the
shunt was missing. With the shunt but `itl2=500`, gmin stepping at the first sweep point ends in NaN at
ss −40 °C (copies of the run's deck: a plain `op` with the default 50 iterations converges by gmin
stepping, the same `op` with 500 fails; all three sweeps run with the shunt and the default).

**Fix (bench decks only).**
- `benches/div.sp`, `benches/samp.sp`: `optran 1 1 1 10p 5n 0`: when the three usual steps fail, the
  operating point is a 5 ns transient at 10 ps from the sources' levels at t = 0 (the divider held in
  reset), as the receiver's bench does at ff. Where the usual steps converge nothing changes (tt below).
- `benches/pdcp.sp`: the shunt (set again after every `reset`) and gear for the high-clamp case now go by
  temperature below 0 °C (ff, and ss −40 °C); `itl2=500` stays at vdd > 0.72 V (ff). tt, ss and ff run
  exactly the analyses and options they ran before.

**Runs (schematic).** Before: the run's deck of `div` at ss −40 °C without the new line (by hand, the same
ngspice) fails as above, ratio 0 at every frequency.
- tt: `div` and `samp` read the same with and without the new line (the usual steps converge; copies of
  the run's decks): ratio 8, duty 49.47 / 49.73 / 49.35 %; Δ 15.5 and 19.5 ps, flags right. `pdcp` at tt,
  ss and ff prints every figure as the whole sign-off run of 951a48d did (273, 329, 376 s).
- `div`, ss −40 °C: ratio 8 at 3.2, 1.6 and 4 GHz, lclk duty 49.34 / 49.67 / 49.17 %, first edge 0.32 /
  0.60 / 0.50 ck periods after reset (59 s). ff: ratio 8, duty 49.66 / 49.83 / 49.58 %, start 0.20 /
  0.53 / 0.33 (35 s).
- `samp`, ss −40 °C: Δ 13.5 ps early and 16.5 late, samp_flags_ok 1, h1 0, h3 1 (101 s). ff: Δ 8.5 and
  11.5 ps, so win_early is still set at −10 ps and samp_flags_ok is 0 (74 s): the samplers' Δ at ff, a
  finding the void runs hid, not the operating point.
- `pdcp`, ss −40 °C (389 s): high clamp 14.1 mV over 5/7 vdd, low clamp 18.6 mV under 2/7 vdd, both cases
  held (rows clamp_hi, clamp_lo, clamp_hi_case, clamp_lo_case met), I_CP 95.9 / 95.9 µA, mismatch 0.09 %,
  offset +3.03 ps, reset pulse 25.7 ps, mask right, leakage 0.52 nA with the shunt.
