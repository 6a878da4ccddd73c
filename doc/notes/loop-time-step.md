# Time step of the whole-loop runs

**Seen.** The 3.2 GHz run of the `loop` bench (40 % input, release-one codes: band 1, 0, 2 and trim −17,
−34, −33 at tt, ss, ff; schematic) was run with the same deck at 2 ps and at 1 ps at each corner. At ff the
2 ps run stopped at 0.65 ns with the time step too small on an inner node of the host driver (the kit's
INVx4, with its extracted parasitics). It stopped again later with trap damped (xmu 0.45), with gear, with 100
Newton iterations a time point and with a looser current tolerance; 1.5 ps ran through.

| corner | step | locked | static error (ps) | worst duty error (%) | power (mW) | first error (ps) | wall (s) |
|---|---|---|---|---|---|---|---|
| tt | 2 ps | 1 | 0.300 | 1.463 | 0.6607 | −20.29 | 295 |
| tt | 1 ps | 1 | 0.337 | 1.534 | 0.6603 | −20.34 | 425 |
| ss | 2 ps | 1 | 0.968 | 5.657 | 0.5662 | −19.46 | 329 |
| ss | 1 ps | 1 | 1.008 | 5.698 | 0.5660 | −19.50 | 635 |
| ff | 1.5 ps | 1 | 0.927 | 4.371 | 0.8074 | −20.09 | 272 |
| ff | 1 ps | 1 | 0.911 | 4.392 | 0.8071 | −20.11 | 454 |

The figures agree within 0.04 ps of static error and 0.07 % of T of duty (0.2 ps), far inside the rows'
limits, so the settling, agreement and duty runs use 2 ps at tt and ss and 1.5 ps at ff. Note that at tt the
duty error sits 0.04 % under the limit at 2 ps and 0.03 % over it at 1 ps with that code, so a duty figure
within 0.1 % of its limit is not a margin. Wall times are from runs beside another simulation on a shared
machine.

**Fix.** `gastrel/loopdeck.py` sets the step a corner; ff stays at 1.5 ps until the host driver's inner
nodes let a 2 ps step through.

**Tried again with KLU.** The whole-loop deck at ff (3.2 GHz, band 0, code −41, schematic) with the KLU solver
stopped with the time step too small on the same node (`xdrv.n_m0_d`) at 2 ps (0.28 ns), 1.9 ps (0.28 ns) and
1.8 ps (2.47 ns); ff stays at 1.5 ps.
