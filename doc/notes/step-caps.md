# Step caps of the receiver benches

**Seen.** The search transient of bench `rxdd` ran at a 2 ps cap and took 1.93 ps a point on average at
1.6 GHz and 1.85 ps at 3.2 GHz (tt, schematic, 44680 and 24664 accepted points), so the cap, not the waveforms,
set the time step. Of its analysis time, 90 % went to loading the matrix (the BSIM-CMG devices) and 6 % to
factoring and solving it, so the number of points sets the bench's time and the solver does little.

A fixed-code probe of the same deck shows where the cap binds (tt, 1.6 GHz, band 4, vctrl 0.4443 V, code
51, 10 ns, KLU, schematic, duty over the last 5 ns):

| cap | points | analysis (s) | rclk0 | rclk90 | rclk180 | rclk270 |
|---|---|---|---|---|---|---|
| 2 ps | 5198 | 74.2 | 49.820 % | 50.027 % | 49.972 % | 49.906 % |
| 4 ps | 2702 | 45.1 | 49.838 % | 50.035 % | 49.990 % | 49.914 % |
| 6 ps | 1854 | 35.5 | 49.695 % | 49.915 % | 49.858 % | 49.773 % |
| 10 ps | stopped at 0.56 ns | | | | | |

A 6 ps cap moves every output by about 0.13 % of T, which is more than the detector's resolution, so 4 ps is
the largest cap kept. At 10 ps the transient stopped with the time step too small on the host driver's
inner node `xdrv.n_m0_d`, as the whole-loop deck does at ff (note "Time step of the whole-loop runs").

**Fix.** The search transient runs at 4 ps at tt and ss and at 3 ps at ff, and solves with KLU. A deck
whose operating point KLU does not find runs again on the default Sparse solver. The line runs that find
the lock point stay at 2 ps, because the `quad` bench takes its lock point from the same runs. The number
of decisions (7 plain, 7 chopped), the settling and the eight measured periods are unchanged.

At ff a 4 ps cap stops at 3.2 GHz on the same driver node (0.79 ns into the search, band 0, vctrl 0.4302 V,
code 0), with KLU and with Sparse alike. A 3 ps cap runs through with either solver (6 ns probe, 2258
points against 3236 at 2 ps). The bench reported that stop as "rclk0 not toggling"; it now reports the
stop itself, since the probe's missing pulses followed from it.

**Reference step.** At exactly 1 ps ngspice ignored every `stop when time = ...` breakpoint of the search's
control script ("would set breakpoint in the past"), so the transient ran to its end in one piece and all
fourteen decisions read its last point. A 2 ps, 1.01 ps or 0.99 ps step stops at each breakpoint, so the
reference runs use 0.99 ps.

## Figures against the reference

Bench `rxdd`, schematic, the search runs with the lock point of the new bench's own line runs (2 ps, the
same band and vctrl at every cap). CPU seconds are the whole bench's user and system time where the bench
ran under `signoff sim` and the two search transients' where a search was rerun alone. Codes are plain,
chopped and mean, at 1.6 GHz / 3.2 GHz. Duty error is `duty_err_pct`, the worst output of the worse
frequency, with each frequency's in brackets.

| deck, corner | cap, solver | CPU (s) | codes | duty error (%) |
|---|---|---|---|---|
| `rxdd`, tt | 2 ps, Sparse (before) | 1030 (whole bench, 714 s wall) | 51 51 51 / 48 48 48 | 0.179 (0.179, 0.065) |
| `rxdd`, tt | 4 ps, KLU (after) | 631 (whole bench, 418 s wall) | 51 51 51 / 48 48 48 | 0.161 (0.161, 0.086) |
| `rxdd`, tt | 0.99 ps, KLU | 1810 (searches 1167 + 643) | 51 51 51 / 48 48 48 | 0.182 (0.182, 0.074) |
| `rxdd`, ss | 2 ps, Sparse (before) | not rerun | not printed | 0.52 (whole sign-off run of 3d6993c) |
| `rxdd`, ss | 4 ps, KLU (after) | 622 (whole bench, 397 s wall) | 48 48 48 / 44 44 44 | 0.496 (0.392, 0.496) |
| `rxdd`, ss | 0.99 ps, KLU | 1657 (searches 1142 + 516) | 48 48 48 / 44 44 44 | 0.516 (0.389, 0.516) |
| `rxdd`, ff | 2 ps, Sparse (before) | not rerun | not printed | 0.54 (whole sign-off run of 3d6993c) |
| `rxdd`, ff | 4 ps, KLU (tried) | 452 (stopped at 3.2 GHz) | 49 49 49 / stopped | 1.6 GHz 0.321 |
| `rxdd`, ff | 3 ps, KLU (after) | 760 (searches 477 + 283), plus about 60 s of line runs | 48 48 48 / 48 48 48 | 0.585 (0.585, 0.423) |
| `rxdd`, ff | 0.99 ps, KLU | 1775 (searches 1145 + 631) | 48 48 48 / 48 48 48 | 0.545 (0.545, 0.470) |

Every corner finds the same codes at the new cap as at 0.99 ps, and every verdict is the same. The
outputs' duty moves by at most 0.032 % of T at tt (4 ps), 0.061 % at ss (4 ps) and 0.094 % at ff
(3 ps), and each frequency's duty error by at most 0.021, 0.020 and 0.047 % of T, against the row's
1.5 %. At 2 ps the tt outputs sit within 0.010 % of the reference. At ff the last decision at 1.6 GHz is close: the 4 ps
run took code 49 where 3 ps and 0.99 ps take 48, so a one-code difference of the last bit is within what a
cap can move, and that run's 1.6 GHz duty error read 0.321 % against 0.545 % at 0.99 ps.

The whole bench at tt fell from 1030 to 631 CPU seconds (39 %), and the searches' points from 44680 and
24664 to 23197 and 13230. A second run of the committed bench at tt printed every figure again in 535 CPU
seconds (346 s wall) on a less loaded machine. At ff the 3 ps searches take 30502 and 17175 points. These runs were single-corner
runs (`signoff sim`, or the search alone from the same lock point) on the blocks of commit 5a51da2, on
the shared machine at a load of 8 to 16.

## The receiver bench

The `rx` bench's decks are bound by the cap as well, but its step row needs the finer step. A probe of
its sweep deck at tt (40 % input, vctrl at vdd/2, codes -63, -32, -31, -1, 0, 1, 31, 32 and 63, two periods
each, Sparse, schematic) gave:

| frequency | cap | points | analysis (s) | largest ckr duty difference from 0.99 ps | step 0 to 1 |
|---|---|---|---|---|---|
| 1.6 GHz | 0.99 ps | 13149 | 42.7 | | 0.242 % |
| 1.6 GHz | 2 ps | 6654 | 22.3 | 0.009 % | 0.241 % |
| 1.6 GHz | 3 ps | 4550 | 13.5 | 0.033 % | 0.260 % |
| 1.6 GHz | 4 ps | 3478 | 17.1 | 0.110 % | 0.200 % |
| 3.2 GHz | 0.99 ps | 6758 | 21.3 | | 0.295 % |
| 3.2 GHz | 2 ps | 3511 | 12.9 | 0.035 % | 0.295 % |
| 3.2 GHz | 3 ps | 2457 | 7.7 | 0.075 % | 0.359 % |
| 3.2 GHz | 4 ps | 1895 | 7.1 | 0.302 % | 0.383 % |

The worst trim step row reads 0.32 to 0.36 % against its 0.4 % limit, and a 3 ps cap at 3.2 GHz already
moves a step by 0.064 %, so the 3.2 GHz runs keep 2 ps. The 1.6 GHz runs at 3 ps move a duty by at most
0.033 % and save about 39 % of their time; that cap has not yet been run over the whole bench at tt, ss and
ff, so the bench stays at 2 ps and Sparse. Matrix loading is 91 % of the deck's analysis time here too, so
KLU would save little.
