# The mismatch bench in one transient a seed

## Both vctrl points of a seed in one transient

Bench `quad` reads each seed at two vctrl values at each frequency (the bench guide, The mismatch bench).
Each point used to be a run of its own, so a seed paid two operating points and two start-ups at each
frequency. The bench now runs ngspice in pipe mode. The transient pauses at the end of the first point, the
bench reads that point and works out the second vctrl, and vctrl steps to it before the transient resumes.
The second point is read over the same three periods, from 1 ns and one period after the step, because the
receiver's delay settles with a time constant of about 0.15 ns (the quadrature note, A step of vctrl read too
early). That settling costs about as much simulated time as a fresh run's start-up, so what a seed saves is
mostly the second operating point. A third point, where the second lands more than 6 ps from T, is one
more step in the same transient. The nominal line's two points are read the same way. At the same time the
time step cap went from 2 ps to 3 ps at tt and ss and to 2.5 ps at ff.

The table compares the earlier bench ("two runs", 2 ps, as in 5a51da2) with the new one (as in a75fdd5, the
cap set by `QUAD_STEP`) on seeds 1 to 3 (`QUAD_SEEDS=1,2,3`). Each row is one single-corner run of
`signoff sim signoff/gastrel.toml quad`, schematic, two ngspice processes. "Largest change" is the largest
difference of one seed's worst spacing error at one frequency against the two-run bench, over the three
seeds and both frequencies. Time points are the transient's accepted points summed over the nominal and
seed runs. The lock search's line runs are the same in both forms and sit in the CPU and wall seconds. The
machine was shared with other runs at a load of 7 to 13, so the time points and operating points are the
steadier measure, and CPU and wall seconds move with the load.

| corner | bench | step cap | `spacing_err_max_pct` | largest change | time points | operating points | CPU s | wall s |
|---|---|---|---|---|---|---|---|---|
| tt | two runs | 2 ps | 3.351 % | | 30706 | 16 | 433 | 254 |
| tt | one transient | 3 ps | 3.353 % | 0.004 % | 19928 | 8 | 379 | 220 |
| tt | one transient | 1 ps | 3.352 % | 0.004 % | 56658 | 8 | 628 | 382 |
| tt | one transient | 4 ps | 3.350 % | 0.022 % | 15328 | 8 | 300 | 180 |
| ss | two runs | 2 ps | 2.471 % | | 32266 | 16 | 562 | 332 |
| ss | one transient | 3 ps | 2.471 % | 0.051 % | 20471 | 8 | 368 | 232 |
| ss | one transient | 1 ps | 2.469 % | 0.054 % | 58179 | 8 | 706 | 444 |
| ff | two runs | 2 ps | 3.882 % | | 30628 | 16, 3 again on Sparse | 535 | 320 |
| ff | one transient | 3 ps | 3.883 % | 0.013 % | 19919 | 8 | 364 | 199 |
| ff | one transient | 1 ps | 3.884 % | 0.011 % | 56595 | 8 | 674 | 376 |
| ff | one transient | 2 ps | 3.882 % | 0.012 % | 29074 | 8 | 509 | 281 |
| ff | one transient | 2.5 ps | 3.884 % | 0.010 % | 23546 | 8 | 405 | 222 |

The row's figure moved by 0.002 % of T at most. At the caps kept, the one change over 0.013 % is seed 3 at
3.2 GHz at ss (1.420 % in two runs, 1.471 % in one transient at 3 ps and 1.474 % at 1 ps). Its first point
lands 11.8 ps short of T and its second 2 ps short, so its reading at T + 2 ps is an extrapolation 4 ps past
the second point. The nominal slope read 370 ps/V in two runs and 373 to 374 ps/V in one transient, which
moved the seed's second point by 0.5 mV and 0.35 ps of line delay, and the extrapolation moved by 0.16 ps
with it. This is the straight-line reading's own sensitivity to where the second point lands, not the step
cap's, since the one-transient bench reads 1.471 % at 3 ps and 1.474 % at 1 ps.

**Step cap.** Each seed's worst spacing error and the nominal's, at the cap against 1 ps (one transient):

| corner | 3 ps | 4 ps | 2.5 ps | 2 ps |
|---|---|---|---|---|
| tt | 0.008 % (seed 3, 1.6 GHz) | 0.026 % (seed 3, 1.6 GHz) | | |
| ss | 0.010 % (seed 2, 3.2 GHz) | | | |
| ff | 0.023 % (seed 3, 3.2 GHz), nominal 3.2 GHz 0.027 % | | 0.011 % (seed 1, 3.2 GHz), nominal 3.2 GHz 0.015 % | 0.005 % (seed 2, 1.6 GHz), nominal 3.2 GHz 0.009 % |

4 ps was not kept. At ff the edges are faster and 3 ps moved the 3.2 GHz figures by 0.014 to 0.027 % of
T, so ff takes 2.5 ps, whose largest move is the nominal's 0.015 % (the row's figure read 3.884 % at both).
The 2.5 ps run was made with the bench as committed with this cap, the others before the change of every
stop to `stop when time >=` (the quadrature note, A stop was missed at 1 ps and 2.5 ps), which pauses at
the same time points wherever the earlier form paused.

**Whole bench.** Single-corner runs of all ten seeds (schematic, two processes) against the two-run bench's
single-corner runs (the quadrature note, 2 ps). The one-transient runs at tt are the bench as in 351cb02 and
as in 8cf9c54, which read every figure the same; the ff run is 8cf9c54 at 2.5 ps.

| corner | bench | `spacing_err_max_pct` | worst | seeds' mean, sd | nominal 3.2 / 1.6 GHz | CPU s | wall s |
|---|---|---|---|---|---|---|---|
| tt | two runs, 2 ps | 5.02 % | seed 10, 1.6 GHz, 0 → 90 +31.4 ps at T − 2 ps | 3.10 %, 1.23 % | 0.72 %, 0.42 % | | 889 |
| tt | one transient, 3 ps (351cb02) | 5.032 % | seed 10, 1.6 GHz, 0 → 90 +31.45 ps at T − 2 ps | 3.106 %, 1.226 % | 0.727 %, 0.416 % | 795 | 415 |
| tt | one transient, 3 ps (8cf9c54) | 5.032 % | the same | 3.106 %, 1.226 % | 0.727 %, 0.416 % | 760 | 404 |
| ff | two runs, 2 ps | 6.25 % | seed 10, 1.6 GHz, 0 → 90 +39.1 ps at T − 2 ps | 3.78 %, 1.51 % | 0.74 %, 0.41 % | | 1010 |
| ff | one transient, 2.5 ps (8cf9c54) | 6.247 % | seed 10, 1.6 GHz, 0 → 90 +39.04 ps at T − 2 ps | 3.779 %, 1.505 % | 0.733 %, 0.403 % | 766 | 409 |

At tt the one-transient runs took 55623 time points in 22 operating points, and seed 4 at 1.6 GHz took a
third point in its transient. At ff they took 68502 time points, and no run fell back to Sparse (the two-run
bench's ff run had three). The two-run bench's CPU seconds were not recorded. ss was not run whole.
