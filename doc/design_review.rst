Design review: cases from a second reading of the plan
=======================================================

Five cases were raised by reading the plan and the specification, without simulation. Each held for the
plan as written. For each: what it is, what was run, and its state. Figures name the bench, the corner and
say schematic. The first review's findings R1–R10 are in ``doc/review.md``.

1. Model agreement passes a model with the wrong loop gain
-----------------------------------------------------------
The PFD compares d0 with d4, and an input phase step reaches both, so for one cycle the error is the step
whatever the loop does; afterwards only about g·δ·(1−g)^n is left. A model whose pump does nothing, or whose
gain is half or double, differs from the transistors by at most about g of the step and passes a 20 % row.

*State: not built yet.* The ``agree`` bench does not exist yet. Its rule is written into its description
(``doc/benches.md``, planned ``agree``): it must also start model and transistors from the same ``vctrl``
offset with a steady input and compare the decays as a share of the initial error, printing the worse as
``step_err_pct``. Listed in ``signoff/pending`` as ``review-case-agree-gain``.

2. Band changes switch capacitors in the live path of the logic's clock
------------------------------------------------------------------------
The plan took ``ckf`` after the trim stage, which carries the band capacitors; a band change while a trim
node rises can give ``ckf`` an extra edge or a runt and make the divider miscount.

*State: fixed.* ``ckf`` now comes from the input inverter, ahead of the trim stage (``blocks/rx.sp``), and
``rx_on`` is retimed to the trimmed clock inside the output gate, so a closed gate blocks trim-stage glitches.
The ``rx`` bench switches band 0→7 while the trim node is rising and counts ``ckf`` edges and short ``ckr``
pulses: ``rx_ckf_extra_edges = 0`` and ``rx_gate_runt = 0`` at tt; at ff ``ckf`` has no extra edge but the
gate passes 3 short ``ckr`` pulses, not traced yet; at ss the bench's run is void (the trim stage stops
toggling for part of the code sweep), so the case is not measured there (bench ``rx``, schematic). The case is
kept as two rows of ``signoff/gastrel.toml``, ``rx_glitch_ckf`` and ``rx_glitch_gate``; their misses at ss and
ff are on the pending list.

3. Band search keeps a band with no room for drift
---------------------------------------------------
Climbing from band 0 and keeping the first band that locks without ``vc_hi`` lands a period in an overlap
near the top of the lower band; a few per cent of temperature or supply drift then runs ``vctrl`` into the
clamp, loss is declared and all four clocks stop for a full search.

*State: not built yet.* The band search is part of the logic, which is not written yet. The rule is in the
logic bench's description (``doc/benches.md``, planned ``logic``): judge bands against thresholds inside
``vc_lo``/``vc_hi`` by the simulated drift, and add a drift case after lock. Listed as
``review-case-band-margin``.

4. Standby during the duty search keeps a trial code
-----------------------------------------------------
If ``stby`` rises while the DCC search tries a code, the held code is a trial one; wake relocks phase only,
so the outputs run near the input's duty with no flag.

*State: not built yet.* Standby and the DCC search are logic not written yet. The rule (a
calibration-complete flag; wake from held values only when it is set, otherwise a full band search and DCC
with ``cg`` = 0; ``stby`` raised during each search in the logic bench) is in ``doc/benches.md``. Listed as
``review-case-standby-dcc``.

5. A strike on the shared ``cg`` net reaches both chains
---------------------------------------------------------
``cg`` fed both chains of a regenerator from one weakly specified driver; a strike pulling it low raises both
NAND outputs, so ``op`` and ``opd`` both fall and ``rclk`` = op·opd can drop mid-pulse.

*State: fixed in the regenerator; the strike campaign is not built yet.* Each regenerator now has its own
local ``cg`` driver (``blocks/cgbuf.sp``, two 16-fin inverters) feeding both chains. The ``regen`` bench strikes
the local ``cg`` net through that real driver (5 fC, 20 ps / 5 ps, as current sources on the struck node) while
``ck`` and ``rclk`` are high: the local ``cg`` dips by 73 mV and the ``rclk`` edges move by at most 0.04 ps (bench
``regen``, tt, schematic; 120 mV and 0.07 ps at ss, 50 mV and 0.01 ps at ff). The case is
kept as the row ``cg_strike_shift`` of ``signoff/gastrel.toml`` on that edge shift. The campaign over every node (bench ``strike``) is the third
release's; it must strike the ``cg`` net through its real driver, never an ideal source. Listed as
``review-case-cg-strike``.
