# gastrel control logic

The control logic calibrates the delay-locked loop and keeps it calibrated. It runs on `lclk` (the host
clock divided by 8, 200 to 400 MHz), except for the register bus, which runs on `pclk`. It finds the
coarse band in which the line locks to one period, turns the outputs on, finds the receiver's duty
trim code, and then tracks the duty and watches for loss of lock. You can also restore a calibration
through the registers and put the part into standby with the codes held.

The logic is the SystemVerilog in `rtl/`. Its top is `ctrl`; `ctrl_cosim` wraps it in one input vector
and one output vector for the behavioural loop in ngspice, with the register bus tied off.

## Ports

| port | direction | meaning |
|---|---|---|
| `lclk` | in | logic clock, `ckf`/8 |
| `rst_n` | in | reset, active low; asserted asynchronously, released on `lclk` (and `pclk`) |
| `stby` | in | standby request from the pin; ORed with the register bit |
| `win_early`, `win_late` | in | window samplers: d4 more than Δ before or after d0 |
| `h1`, `h3` | in | harmonic samplers: d1 and d3 at d0's rise (0 and 1 at one period) |
| `vc_lo`, `vc_hi` | in | `vctrl` beyond the control window's ends |
| `vs_lo`, `vs_hi` | in | `vctrl` beyond the search thresholds |
| `dd_out` | in | duty detector: 1 when the outputs' duty is above 50 % |
| `arm` | out | arms the phase detector and pump |
| `rx_on` | out | opens the receiver's gate into the line |
| `vc_preset` | out | pulls `vctrl` to the short-delay end |
| `cg` | out | clock gate of the four regenerators (outputs on) |
| `chop` | out | swaps the duty detector's comparator inputs |
| `band[2:0]` | out | coarse band, 0 is the shortest delay |
| `trim_up[5:0]`, `trim_dn[5:0]` | out | receiver trim: code c > 0 drives `trim_up` = c, c < 0 drives `trim_dn` = −c |
| `locked`, `cal_done`, `cal_fail`, `dcc_sat`, `low_margin`, `loss` | out | status, as in the STATUS register |
| `pclk`, `psel`, `penable`, `pwrite`, `paddr[3:0]`, `pwdata[31:0]` | in | register bus |
| `prdata[31:0]`, `pready`, `pslverr` | out | register bus; `pready` is always 1 and `pslverr` always 0 |

Every input from the analog side passes a two-flop synchroniser on `lclk`, and so does `stby`.

## Registers

The bus is APB-style without wait states: a write takes effect in the access phase (`psel` and
`penable` high), and `paddr[3:2]` selects the register. Values cross between `pclk` and `lclk`
through two-flop synchronisers in both directions, so a command reaches the logic two to three `lclk`
after the write, and status reaches the bus one `lclk` and two `pclk` after it changes.

| address | bits | field | access | meaning |
|---|---|---|---|---|
| 0x0 CTRL | 0 | `stby` | read/write | standby request (ORed with the `stby` pin) |
| | 1 | `start` | write 1 | restart calibration from the band search; reads 0 |
| | 2 | `load` | write 1 | load the codes in LOAD; reads 0 |
| | 3 | `clear_loss` | write 1 | clear the sticky `loss` flag; reads 0 |
| 0x4 STATUS | 0 | `locked` | read | lock detector reports lock |
| | 1 | `loss` | read | lock was lost since the last clear (sticky) |
| | 2 | `cal_done` | read | valid codes are in place, searched or loaded |
| | 3 | `cal_fail` | read | the band search found no band |
| | 4 | `dcc_sat` | read | the trim code is at the end of its range (±63) |
| | 5 | `low_margin` | read | the kept band locked between a window end and a search threshold |
| | 6 | `stby` | read | standby requested by the pin or the register |
| | 7 | `cg` | read | outputs on |
| 0x8 CODES | 2:0 | `band` | read | band in use |
| | 14:8 | `trim` | read | applied trim code, two's complement (0 while the DCC search runs) |
| 0xC LOAD | 2:0 | `band` | read/write | band to load |
| | 14:8 | `trim` | read/write | trim code to load, two's complement (−63 to 63) |

Every write to CTRL also writes the `stby` bit, so write it again with each command (write 0x3 to
restart calibration while you keep standby requested). CODES shows the applied trim code, the mean
of the two crossings that tracking follows, never the code of a tracking trial. It crosses into `pclk`
bit by bit, so while the code tracks, read CODES twice and use it when both reads agree. Write LOAD
before you write the `load` command.

## Drain and arm

Every change of band, `vctrl` preset or `cg` takes the same path, so that the line is empty when it
changes and the phase detector pairs the right edges when it restarts:

1. `arm` goes low (the pump stops), then `rx_on` goes low (no new edge enters the line).
2. After 2 `lclk` the band, `cg` and `vc_preset` change. `vc_preset` is held for `PRESET_LCLK`.
3. `arm` goes high, then `rx_on` goes high. The phase detector masks the first reference edge.

When the line has already been empty for 2 `lclk` (in standby), step 2 follows at once. Reset is the one
exception: it clears every output together.

## Reset

While `rst_n` is low every output is 0 except `pready`, and `prdata` reads 0 at every address. After the
release the logic starts calibration with the band search's first drain and arm. Counting `lclk` rising
edges from the release, `vc_preset` rises at the 6th with band 0 and `cg` = 0 and falls at the 14th,
`arm` rises at the 15th and `rx_on` at the 16th. Every other output keeps its reset value through the
24th and beyond, while the band settles.

Hold `rst_n` low for at least 8 µs after `vdd` is within its range, so that the window monitor's thresholds
have settled before the band search judges `vc_lo`, `vs_lo`, `vs_hi` and `vc_hi`. The datasheet's Reset
paragraph gives the ladder's time constants behind this figure.

## Calibration

Calibration starts by itself when `rst_n` is released, and again on a `start` command, after loss of
lock and on a wake without a valid calibration. It clears `cal_done`, `cal_fail` and `low_margin`.

**Band search.** The outputs are off (`cg` = 0). The search starts at band 0, the shortest delay, so
that the line cannot lock at two periods, and moves only to longer bands. At each band the logic
drains, presets `vctrl` to the short end, arms, and waits `SETTLE_LCLK`, during which only `vc_hi`
is judged. It then watches the band for up to `JUDGE_LCLK`:

- On `vc_hi` the band is too short, and the next band is tried.
- On `vc_lo` the band is too long. Every later band is longer, so the search ends here.
- A lock with `vctrl` between `vs_lo` and `vs_hi` keeps the band.
- A lock with `vctrl` beyond a search threshold leaves too little room for drift. The band is remembered
  (the first such band only) and the next band is tried.
- Without lock within `JUDGE_LCLK` the next band is tried.

When the search ends without a kept band (by `vc_lo`, or past band 7), the remembered band is taken again
and must lock inside the window ends; it is then kept with `low_margin` set. Without a remembered band, or
if it fails to lock again, `cal_fail` is set, the line is drained with `cg` = 0, and the logic waits for
a `start` command, a load, a wake from standby or reset.

**Outputs on.** With the band kept, the logic drains and arms again with `cg` = 1 and no preset, and
waits for lock (`RELOCK_LCLK` at most). A lock with `vc_lo` or `vc_hi` set is not accepted, and neither
is a timeout: both start calibration again.

**DCC search.** With the outputs running, a 7-bit successive-approximation search on `dd_out` finds
the trim code: first with `chop` = 0, then with `chop` = 1, and the code is the mean of the two, which
cancels the comparator's offset. `dd_out` = 1 lowers the code. Each decision waits 2 + `DD_SETTLE_LCLK`
`lclk` after the code or `chop` changes, for the comparator, its synchroniser and the detector's two RC
poles. `cal_done` is set at the end of the search.

**Tracking.** A decision at the applied code cannot tell which way the duty has moved while the
error is smaller than the comparator's offset, so the logic does not track the applied code itself. It
tracks the two crossings that the search found, the plain one (`chop` = 0) and the chopped one
(`chop` = 1), as two codes, and applies their mean. Every `TRIAL_EVERY_LCLK` (128) `lclk` it runs one
trial, plain and chopped in turn: it sets the crossing's own code and `chop`, takes the decision after
the same wait as in the search (7 `lclk`), and goes back to the mean with `chop` = 0. A crossing's code
steps by one only after two agreeing decisions in a row, the latest at its present code (`dd_out` = 1
lowers it). Each code therefore dithers between the two codes around its crossing, and it follows the
crossing when the duty drifts or when the offset moves with temperature. The first trial comes
120 `lclk` after `cal_done`. `dcc_sat` is set while the applied code sits at −63 or 63.

During a trial the outputs run at a crossing's code, which is off the applied code by the detector's
offset and up to one step more. That excursion is what this tracking costs. The figures below are from
the logic bench (model), `signoff sim` at tt of commit 9162f1e, with a detector offset of ±0.8 % and a
trim step of 0.22 % of duty:

| figure | value |
|---|---|
| share of `lclk` at a crossing's code | 7 of 128 (5.5 %), 5.2 % over the first 2000 `lclk` after `cal_done` |
| outputs' distance from the applied code during a trial | 4 codes (0.88 % of duty) |
| tracking time for a +0.7 % input duty step, applied code within one step of the right code | 1024 `lclk` at most (5.1 µs at 1.6 GHz, 2.6 µs at 3.2 GHz) |
| measured over 512 step times, one every `lclk` | 770 `lclk` at worst, 492 on average |

An offset trim in the detector's comparator, set from the search's plain and chopped codes, would let
the logic track one code at the applied point with no excursion. It needs a change to `dd` and is not
built.

## Lock and loss of lock

The lock detector judges windows of 16 `lclk`. A window is clean when no synchronised sample shows
`win_early`, `win_late`, `h1` = 1 or `h3` = 0. Lock is declared after 4 clean windows in a row. Once
locked, a window that is not clean sets `loss` (sticky until cleared through CTRL or by reset), turns the
outputs off and starts a full band search from band 0.

A trim code change moves a `ckr` edge, so the samples of `win_early` and `win_late` in the 5 `lclk` that
follow it are not judged. The harmonic samplers are always judged and every window is judged on its other
samples, so a line at two periods shows as a loss even while the code changes in every window, as it
does every 7 `lclk` during the DCC search.

## Standby and wake

Standby (the pin or the CTRL bit, each through its synchroniser) drains the line with `cg` = 0 and leaves
`arm` and `rx_on` low. It holds the band, the applied trim code and `vctrl`. A tracking trial in progress
ends at the applied code and decides nothing, and tracking pauses. `lclk` and the logic keep running, and
no output to the analog side changes while the request stays. Only the status moves, as `locked` falls
and STATUS shows `stby`. A standby request interrupts a search.

On wake with `cal_done` set, the logic raises `cg` on the empty line, arms and opens the gate on the held
codes without a preset, and goes back to tracking once locked. On wake without `cal_done` (standby came
during a search, or after loss) the logic starts calibration from the band search, so the DCC search always
runs with the outputs on. The logic bench (model) gives these times, counted in `lclk` from the pin's
change, of which the first two are the synchroniser's:

| event | `lclk` |
|---|---|
| entry: `arm` low | 4 |
| entry: `rx_on` low | 5 |
| entry: `cg` low | 7 |
| wake: `cg` high | 5 |
| wake: `arm` high | 6 |
| wake: `rx_on` high | 7 |
| wake: lock declared, four clean windows | 72 to 73 |

The held `vctrl` drifts by the pump's leakage during standby, and the line's delay moves with temperature
and supply. The relock absorbs what the held band can tune. A line moved further than that ends the relock
at a window end or without lock, and the logic then calibrates again from band 0. In the logic bench a
`vctrl` moved by ±30 mV relocks on the held band at 1.6 and 3.2 GHz, while a line moved by ±100 ps at
2.4 GHz is outside the held band's reach (about ±50 ps there) and is calibrated again.

On transistors, the bench `enable` (schematic, `signoff sim` of commit 0ae0215 at tt, ss and ff) drives the
receiver, the line and the four regenerators through a standby entry, 2 ns of standby with `vctrl` raised
by 30 mV and a wake. It saw no pulse under 40 % of T, no output pulse in standby, and no period after the
wake's first with a missing or a doubled pulse at any corner.

A request that arrives while the wake drains and arms drains the line again with `cg` = 0, and the logic
stays in standby with the codes held. A pin pulse shorter than one `lclk` reaches the logic for one `lclk`
or not at all. A one-`lclk` request runs the whole entry, and the wake follows at once.

A `start` written while standby is requested is kept for the wake. The logic stays drained, `cal_done`
stays set and the codes are held until standby is released, and then it starts calibration from the
band search instead of relocking on the held codes. A `load` written after the `start` replaces it.

## Restoring a calibration

Write the band and trim code to LOAD and then write `load` to CTRL. The logic drains, sets the band and
trim code, presets `vctrl`, sets `cal_done` and skips both searches. If it is running it arms with
`cg` = 1, waits for lock and goes to tracking. In standby it stays drained, and the next wake locks from
the loaded codes. A loaded band that cannot lock inside the window starts calibration again.

A standby request that changes while the load's drain and arm runs redirects it, and the loaded codes
are kept either way. A request that arrives ends in standby with `cg`, `arm` and `rx_on` low, and a
release arms with `cg` = 1. Writing `load` and `stby` together and then 0 therefore wakes on the loaded
codes. Tracking starts with both crossings at the loaded code and walks them apart to the detector's
crossings.

## Parameters

| parameter | default | meaning |
|---|---|---|
| `SETTLE_LCLK` | 48 | wait after a preset before `vc_lo` is judged (384 reference cycles; a loop gain of 0.04 settles a full-period error to 5 ps in about 120) |
| `JUDGE_LCLK` | 192 | longest wait for lock in one band |
| `RELOCK_LCLK` | 256 | longest wait for lock after the outputs are turned on, a wake or a load |
| `PRESET_LCLK` | 8 | `vc_preset` pulse while drained |
| `DD_SETTLE_LCLK` | 4 | detector settling before a DCC decision (10 to 20 ns, 10 to 20 RC time constants) |

The lock detector's window (16 `lclk`), its count (4 windows) and the mask after a trim change (4 `lclk`
after the one in which the change is seen) are parameters of `lock_detect`. The spacing of the tracking
trials (`TRIAL_EVERY_LCLK`, 128) is a parameter of `dcc_search`.

## Verification

The bench `logic` (`benches/logic.sh`, or `make logic`) lints the logic with Verilator `-Wall`, builds a
Verilator testbench (`tb/ctrl_tb.cpp`) that closes the loops around a behavioural model of the analog
blocks, and runs an Icarus reset test (`tb/ctrl_reset_tb.sv`). It prints `failures` (failed checks),
`misses` (the cases with a failed check, each listed by name), `reset_unknown` (output bits of `ctrl` and
`ctrl_cosim` unknown after an asynchronous reset) and `reset_wrong` (output bits that differ from the
values given under Reset, in reset and in the first 24 `lclk` after each of two releases). It fails when
either count of the reset test is missing, and needs `verilator`, `iverilog` and `vvp` on the path. The
testbench runs `ctrl_cosim` beside `ctrl` on the same inputs and counts every `lclk` edge at which its
output vector differs from `ctrl`'s outputs while the register bus has not been used. The model's line
has 8 bands 11.4 % apart, each tuning ±12 % over the control window; the pump integrates the phase error
into `vctrl` with a loop gain of 0.046 to 0.098 a reference cycle (0.16 to 0.34 in the high-gain cases,
0.039 to 0.083 in the low-gain sweep). The window samplers hand the logic one decision a `lclk`, that of
the last reference cycle before the `lclk` edge, as the samplers' flops and the two-flop synchroniser
make it. Its cases are:

| case | what is checked |
|---|---|
| cold start at 1.6, 2.4 and 3.2 GHz, and at 1.6 and 3.2 GHz with the high loop gain | band, lock at one period, `cg`, trim code within one step, `cal_done`, search from band 0, bands only grow |
| cold starts from 1.6 to 3.2 GHz in 0.1 GHz steps (duty 40 to 60 %), at three loop gains | band, lock at one period, trim code within one step, search from band 0 |
| input above (4.0 GHz) and below (1.2 GHz) the range | `cal_fail` without a hang, outputs off, `start` tries again |
| 3.7 GHz | band 0 taken again with `low_margin` after `vc_lo` in band 1 |
| 30 ps offset at the window samplers | no lock, `cal_fail` |
| drift after lock | `vctrl` moves 45 mV without loss or search |
| input step 1.6 to 3.2 GHz | harmonic samplers flag loss at two periods, search from band 0, lock at one period |
| input step 3.2 to 2.4 GHz | loss, `cg` off, search from band 0, new band, DCC again |
| band 7 restored at 3.2 GHz | no lock there, search from band 0 |
| DCC at 40 % and 60 % with ±0.8 % detector offset, at 1.6 GHz | chopped mean within one step, no loss while codes step |
| DCC at 30 % and 72 % | `dcc_sat`, code at ±63 |
| input step 1.6 to 3.2 GHz during the DCC search | loss within three windows while the code changes every 7 `lclk` |
| tracking with detector offsets of 0 and 0.05 %, and with 0.8 % and a 25 ps window-sampler disturbance in the `lclk` after each trim change, then an input step 1.6 to 3.2 GHz | tracking changes the code without loss, applied code within one step; the line at two periods is seen as loss, search from band 0 |
| ±0.8 % detector offset held for 2000 `lclk` after `cal_done` (1.6 GHz, and +0.8 % at 3.2 GHz), then a +0.7 % input duty step | applied code within one step of the right code throughout, each crossing's code at its crossing, no `dcc_sat`, outputs at a crossing's code at most 6 % of `lclk`, CODES shows the applied code during a trial; after the step, within one step in at most 1024 `lclk` |
| the same duty step at 512 consecutive `lclk` | followed within 1024 `lclk` every time |
| code load, standby and wake (pin and register) | no search, codes and `vctrl` held, wake with `cg` = 1 |
| LOAD, then `stby` 0, 4 and 20 `pclk` later (register), and 0 `pclk` later (pin) | ends in standby with `cg`, `arm` and `rx_on` low and the loaded codes, wakes on them without a search |
| `load` and `stby` in one write, then 0 at once and 40 `pclk` later | no search, locks on the loaded codes |
| `start` written in standby (pin and register) | stays in standby, wake calibrates from band 0 on the new duty |
| standby during the band search and during the DCC search | wake restarts calibration from band 0 |
| standby of 2000 `lclk` at 1.6 GHz and 4000 `lclk` at 3.2 GHz (10 µs each) | no output to the analog side changes, band and code held, STATUS shows `stby` and `cal_done`, the wake relocks at one period without a search |
| `vctrl` moved by +30 and −30 mV during standby, at 1.6 and 3.2 GHz | relock at one period without a band search, on the held code |
| the line moved by +100 and −100 ps during standby, at 2.4 GHz | relock at one period after a search from band 0, since the held band tunes about ±50 ps there |
| `stby` pin pulses of 1 to 7 reference cycles at each of the 8 phases of `lclk` | each one ignored or taken whole (drained, woken and relocked on the held codes) |
| standby asked again 1 to 10 `lclk` after the pin falls | back in standby with the codes held each time, then one wake without a search |
| standby during a tracking trial | the applied code held, the trial decides nothing, trials resume after the wake |
| register read-back | LOAD, STATUS, CODES, CTRL |
| reset in every state of every machine | outputs cleared while `rst_n` is low, then a full cold start |

Every case also checks that each band, preset and `cg` change followed the drain-and-arm order, and
that `ctrl_cosim` matched `ctrl`. Every case that fails is listed after the cases, and its failed checks
count in `failures`.

The two cases with the line moved by ±100 ps first checked for a relock without a band search, and both
failed it. The held band at 2.4 GHz tunes about ±50 ps between the window ends, so no relock on it absorbs
100 ps. They now check what the plan asks of such a wake: a relock at one period, here after a search from
band 0 (+100 ps ends in band 0, −100 ps in band 5).

| run (logic bench, model, tt) | checks | failures | wall | CPU |
|---|---|---|---|---|
| `bash benches/logic.sh` with the ±100 ps cases' search check | 583 | 0 | 10 s | 11.6 s |
| `signoff sim` of commit 9162f1e, the ±100 ps cases checked for no search | 583 | 2 in 2 cases (the line moved by ±100 ps) | 10 s | 14.2 s |
| `signoff sim` of commit dc16718 | 511 | 0 | 11 s | 18.0 s |
| the same bench on the logic of commit e1605e2, its one trim code read as the applied code | 503 | 25 in 12 cases | not timed | not timed |
| `signoff sim` of commit e1605e2, its own bench | 387 | 0 | 9 s | 16.4 s |

Most of the wall time is the Verilator build.
