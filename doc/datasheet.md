# gastrel datasheet

gastrel is a four-phase clock generator for the DRAM interface of a radiation-tolerant many-core processor.
You give it the host's clock between 1.6 and 3.2 GHz, and it delivers duty-corrected clocks at 0, 90, 180
and 270 degrees, each able to drive 64 flip-flop clock pins. A delay-locked loop sets the phases, and a
receiver trim corrects the duty. Each output leaves through a split-output regenerator, whose internal nodes
can only be flipped by a particle strike in the direction that its recombining gate ignores. A control logic
calibrates the loop by itself after reset and keeps it calibrated, and you reach it through a small register
bus.

The design is pre-layout on the ASAP7 predictive FinFET models (BSIM-CMG) at 0.7 V ± 5 % from −40 to 125 °C,
simulated in ngspice. Its resistors and capacitors are ideal with a stated spread over the corners. Every
figure in this datasheet says whether it comes from the transistor netlists (schematic), from the behavioural
loop fitted to them (model), from the RTL, or from the routed layout of the logic. No figure comes from an
extracted layout of the analog blocks.

## Block diagram

```
 ck_in ─▶ rx: input inv ─┬─ ckf (free-running) ─▶ div8 (TSPC) ─▶ lclk 200–400 MHz ─▶ ctrl (SystemVerilog)
 (host)                  └─▶ trim stage (trim_up/dn) ─▶ gate (rx_on, retimed) ─▶ ckr          │ seq, band_search,
                                                                                               │ dcc_search,
     ckr ─▶ S0 ─d0─▶ S1 ─d1─▶ S2 ─d2─▶ S3 ─d3─▶ S4 ─d4─▶ S5 (dummy)   band[2:0], vbn, vbp      │ lock_detect, regs
             │        ▼        ▼        ▼        ▼                                             │ (APB on pclk)
             │     regen90  regen180 regen270  regen0 ─▶ rclk{0,90,180,270} ─▶ 64 × CLK pin (cg)│
             ▼                                                                                 │
   pfd: ref=d0, fb=d4, arm ─▶ up/dn ─▶ cp ─▶ vctrl ═ Cloop ─▶ bias ─▶ vbn, vbp                  │
   samp: d4 against d0 ±Δ, d1 and d3 at d0 ──────────────── win_early, win_late, h1, h3 ───────▶│
   vmon: vctrl against the window ends and the search thresholds ── vc_lo, vc_hi, vs_lo, vs_hi ▶│
   dd: Σ rclk and Σ complements ─▶ RC ─▶ StrongARM @ lclk ─────────── dd_out ──────────────────▶│
   ctrl ─▶ arm, rx_on, vc_preset, cg, chop, band[2:0], trim_up/dn[5:0]; status and codes on the register bus
```

The receiver squares the host clock into `ckf`, which runs freely into the divider, and into `ckr`, which
passes the duty trim and a gate. The line delays `ckr` through four current-starved stages (S1 to S4) by
one period, between a replica stage S0 and a dummy S5. The phase detector compares the tap d4 with d0 and the
charge pump moves `vctrl` on the loop capacitor, and the bias maps `vctrl` onto the stages' tuning bias. Eight
coarse bands of switched capacitors extend the range. Taps d1 to d4 feed the regenerators. The window
samplers, the window monitor and the duty detector report to the logic, which runs on `lclk`, the host
clock divided by 8.

## Operating conditions

| quantity | value |
|---|---|
| supply `vdd` | 0.665 to 0.735 V (0.7 V ± 5 %) |
| temperature | −40 to 125 °C |
| input clock | 1.6 to 3.2 GHz, 40 to 60 % duty |
| load of each output | 64 flip-flop clock pins and their wire, 46 fF |
| corners | tt (0.7 V, 25 °C), ss (0.665 V, 125 °C), ff (0.735 V, −40 °C) |
| logic clock `lclk` | input / 8, 200 to 400 MHz |
| register clock `pclk` | independent of `lclk` |

## Ports

The analog top (subcircuit `gastrel`) brings the nets between the analog blocks and the logic out as pins.
The logic's own ports, including those it shares with the analog top, are in the logic guide (section
Ports).

| pin | direction | meaning |
|---|---|---|
| `ckin` | in | host clock |
| `rclk0`, `rclk90`, `rclk180`, `rclk270` | out | the four phases, each into 64 clock pins |
| `lclk` | out | `ckf` divided by 8, the logic's clock |
| `rst_n` | in | divider reset, active low |
| `arm` | in | arms the phase detector and pump |
| `rx_on` | in | opens the receiver's gate into the line |
| `vc_preset` | in | pulls `vctrl` to the short-delay end |
| `cg` | in | clock gate of the four regenerators |
| `chop` | in | swaps the duty detector's comparator inputs |
| `band2` to `band0` | in | coarse band, 0 is the shortest delay |
| `trim_up5` to `trim_up0`, `trim_dn5` to `trim_dn0` | in | receiver trim, code c > 0 on `trim_up`, c < 0 as −c on `trim_dn` |
| `win_early`, `win_late` | out | window samplers, d4 more than Δ before or after d0 |
| `h1`, `h3` | out | harmonic samplers, d1 and d3 at d0's rise (0 and 1 at one period) |
| `vc_lo`, `vc_hi` | out | `vctrl` beyond the control window's ends |
| `vs_lo`, `vs_hi` | out | `vctrl` beyond the search thresholds |
| `dd_out` | out | duty detector, 1 when the outputs' duty is above 50 % |
| `vdd`, `vss` | supply | 0.7 V ± 5 % |

The host sees the logic's pins `rst_n`, `stby`, the register bus and the status flags `locked`, `cal_done`,
`cal_fail`, `dcc_sat`, `low_margin` and `loss`.

## Registers

The bus is APB-style without wait states on `pclk`. A write takes effect in the access phase, `paddr[3:2]`
selects the register, and a command reaches the logic two to three `lclk` after the write.

| address | bits | field | access | meaning |
|---|---|---|---|---|
| 0x0 CTRL | 0 | `stby` | read/write | standby request, ORed with the `stby` pin |
| | 1 | `start` | write 1 | restart calibration from the band search |
| | 2 | `load` | write 1 | load the codes in LOAD |
| | 3 | `clear_loss` | write 1 | clear the sticky `loss` flag |
| 0x4 STATUS | 0 | `locked` | read | the lock detector reports lock |
| | 1 | `loss` | read | lock was lost since the last clear |
| | 2 | `cal_done` | read | valid codes are in place, searched or loaded |
| | 3 | `cal_fail` | read | the band search found no band |
| | 4 | `dcc_sat` | read | the trim code is at ±63 |
| | 5 | `low_margin` | read | the kept band locked between a window end and a search threshold |
| | 6 | `stby` | read | standby requested by the pin or the register |
| | 7 | `cg` | read | outputs on |
| 0x8 CODES | 2:0 | `band` | read | band in use |
| | 14:8 | `trim` | read | applied trim code, two's complement |
| 0xC LOAD | 2:0 | `band` | read/write | band to load |
| | 14:8 | `trim` | read/write | trim code to load, −63 to 63 |

Every write to CTRL also writes `stby`, so write it again with each command. CODES crosses into `pclk` bit by
bit, so read it twice while the code tracks and use it when both reads agree. The logic guide gives the
full timing of each field.

## Modes and sequences

Every change of band, `vctrl` preset or `cg` takes one path, drain and arm. The logic lowers `arm` and then
`rx_on`, so the line empties. After 2 `lclk` it changes the band, `cg` or preset, and then raises `arm` and
`rx_on` again. The phase detector masks the first reference edge after `arm`. The outputs therefore start and
stop on whole pulses.

**Reset.** While `rst_n` is low every output of the logic except `pready` is 0, so the outputs are off. After you release
it, the logic starts calibration by itself. `vc_preset` rises at the 6th `lclk` with band 0, and `arm` rises
at the 15th. Hold `rst_n` low for at least 8 µs after `vdd` is within its range. The band search judges
`vctrl` against the window monitor's thresholds, which come from a 7 MΩ ladder with 200 fF on each tap.
The ladder's slowest time constant is 0.85 µs, and 1.13 µs with its resistors 20 % and its capacitors 10 %
above nominal (worked out from the `vmon` netlist, no run). After 8 µs, seven of those, every threshold is
within 0.1 % of its final value.

**Calibration.** The band search starts at band 0, the shortest delay, and moves only to longer bands, so the
line cannot lock at two periods. A band is kept when the loop locks with `vctrl` between the search
thresholds, which leaves room for drift after lock. The logic then turns the outputs on by drain and arm and
waits for lock. With the outputs running, a 7-bit search on the duty detector finds the trim code, once with
`chop` = 0 and once with `chop` = 1, and applies their mean, which cancels the comparator's offset.
`cal_done` is then set. In the logic bench (model) a cold start reaches `cal_done` in 0.72 µs at 3.2 GHz and
2.77 µs at 1.6 GHz. When no band locks, `cal_fail` is set, the outputs stay off and the logic waits for a
`start`, a load, a wake or reset.

**Tracking.** After `cal_done` the logic follows the duty detector's two crossings and applies their mean.
Every 128 `lclk` it runs one short trial at one crossing's code, so the outputs spend 7 `lclk` in 128 up to
4 codes (0.88 % of duty) from the applied code. A +0.7 % step of the input's duty is followed within
1024 `lclk`. `dcc_sat` is set while the applied code sits at −63 or 63.

**Loss of lock.** The lock detector judges windows of 16 `lclk` and declares lock after 4 clean windows.
Once locked, a window with a sample outside the lock window or a wrong harmonic pattern sets `loss`, turns
the outputs off and restarts the band search from band 0. `loss` stays set until you clear it.

**Standby and wake.** Standby is requested by the `stby` pin or the CTRL bit. The logic drains the line with
`cg` = 0 and leaves `arm` and `rx_on` low, and it holds the band, the trim code and `vctrl`. `lclk` and the
logic keep running. On release with `cal_done` set, the logic raises `cg` on the empty line, arms and opens
the gate on the held codes without a preset, and returns to tracking once locked. In the logic bench
(model) `cg` rises 5 `lclk` after the pin falls and lock is declared 72 to 73 `lclk` after it. Without
`cal_done` (standby came during a search, or after a loss) the wake starts a full calibration. A line that
drifted during standby further than the held band can tune ends the relock in a search from band 0.

On transistors, the enable bench takes the receiver, the line and the four regenerators through a standby
entry, 2 ns of standby with `vctrl` raised by 30 mV and a wake. In single-corner runs at tt, ss and ff
(schematic, commit 0ae0215) it saw no pulse under 40 % of T, no output pulse in standby and no missing or
doubled pulse after the wake, and the whole sign-off run of ca9a7b6 gave the same at every corner. In the model
bench the part sleeps 10 µs after its cold start and wakes on its held codes. The relock error from 100 ns
after the wake is 0.98, 1.71 and 1.26 ps at tt, ss and ff against 5 ps (model, same run); `vctrl` moved by
the pump's leakage by at most 12.4 mV in those 10 µs.

**Code load.** To restore a calibration, write the band and trim code to LOAD and then write `load`. The
logic drains, sets the codes, presets `vctrl`, sets `cal_done` and skips both searches. A loaded band that
cannot lock starts calibration again. A load written in standby is applied at the wake.

## Performance

The [rows table](rows.md) lists every row of the sign-off with its limit, its figure at tt, ss and ff,
its margin, its source and its state. It is generated by `make rows` from the whole sign-off run of ca9a7b6,
whose verdict was SIGNOFF OPEN. The main figures of that run are these.

| quantity | limit | tt | ss | ff | source |
|---|---|---|---|---|---|
| lock range of the line, lowest / highest frequency | ≤ 1.6 / ≥ 3.2 GHz | 1.21 / 3.80 | 1.08 / 3.25 | 1.45 / 4.46 | schematic |
| static phase error, 3.2 GHz, nominal devices | ≤ 5 ps | 0.90 | 1.51 | 1.43 | schematic |
| worst output duty error, 3.2 GHz, 40 % input, nominal devices | ≤ 1.5 % | 0.19 | 0.66 | 0.47 | schematic |
| worst output duty error, 1.6 GHz, 60 % input, nominal devices | ≤ 1.5 % | 1.13 | 0.48 | 1.28 | schematic |
| quadrature error, 10 mismatch seeds | ≤ 1.5 % of T | 5.03 | 3.31 | 6.25 | schematic |
| added random jitter, 1.6 GHz | ≤ 0.8 ps rms | | 0.797 | | schematic estimate |
| bad pulses for a 5 fC strike on any regenerator node | 0 | 0 | 0 | 0 | schematic |
| largest strike edge shift (stretch) | ≤ 15 ps | 9.74 | 15.87 | 8.28 | schematic |
| power, 3.2 GHz, four loaded outputs | ≤ 4 mW (stretch 2.5) | 1.07 | | | schematic |
| model against transistors, decay and phase step | ≤ 20 % | 5.1 | 11.5 | 6.4 | schematic against model |
| relock error from 100 ns after a 10 µs standby | ≤ 5 ps | 0.98 | 1.71 | 1.26 | model |

The logic, routed by the kit's stock OpenROAD flow, meets its timing with a 5 % derate in the same run
(routed layout). Its worst slack is 52.8 ps at the slow corner and 18.2 ps at the fast corner, both hold,
and the route has no DRC violation, unrouted net or antenna violation. The flow guide describes the flow.

Random jitter is an estimate, since ngspice has no periodic noise analysis and its devices are silent in
transient. The noise guide says how it is made and how far it moves with the kicks chosen.

## What is not met

These rows are open in the whole sign-off run of ca9a7b6, or in the run that a row names. The sign-off lists each of them
with its reason, and only SIGNOFF PASS signs the part off.

| row | figure | why |
|---|---|---|
| quadrature (≤ 1.5 % of T) | 5.03 / 3.31 / 6.25 % at tt / ss / ff | The threshold offsets of the line stages' starved feet set most of the spread (81 % of a stage's variance). Larger stages reach 1.76 % at tt but take the part over 4 mW, so the line needs a stage whose edge no starved foot sets. |
| output duty and static phase error with threshold mismatch | an output's duty up to 5.355 % from the four outputs' mean under the fixed mismatch seeds (`quad`, tt, seed 3, 1.6 GHz, whole sign-off run of 1038b58, schematic), and a static phase error that can exceed 5 ps (seen in a closed loop on transistors with threshold mismatch, tt, 3.2 GHz, 40 % input, calibrated by the DCC search, which is not a run of this repository's benches) | The receiver's trim corrects only the outputs' mean duty, so each output's duty is set by its own line stages and regenerator. |
| window samplers' flags and their early and late side | flags wrong at ss and ff, window 28.5 ps at ss and 8.5 ps at ff against 8.4 to 10.3 ps | The samplers set their window through a trim capacitor against a clock edge, so it follows the devices' speed instead of the period. They are redesigned with the line's next cut. |
| strike edge shift (stretch, ≤ 15 ps) | 15.87 ps at ss | A strike that raises the recombiner's node n5 as rclk rises moves that edge. The recombiner is not resized, since every bench with a regenerator and the jitter estimate would move. |
| line range with every wire load doubled and at the temperature crossings | 2.94 GHz at tt and 2.48 GHz at ss with doubled loads, 2.93 GHz at ss −40 °C, 1.80 GHz at ff 125 °C 0.665 V | The low end is missed at ff 125 °C with 0.735 V as well, where band 7 is faster than at 0.665 V. The stage current spreads about 3 times over these cases, beyond what eight bands cover. |
| receiver trim and line with the passives at the opposite spread | trim step 0.74 % at ss −40 °C, line duty shift 0.40 % a stage | The bias's reference current moves about as 1/R² of its resistor, and the trim gain spreads about 2 times with temperature and passives. |
| enable with every wire load doubled, and at ff with slow passives | runts and missing periods at ss and ff | The bench holds the lock point and trim code of the nominal loads, so the outputs' duty drifts along the line. A copy of the bench at the code that the loads need passes. |
| model and loop with every wire load doubled | no figure at tt | The model's fit bisects the detector's threshold at the source's duty, and the doubled loads move it to the edge of that span. The fit should bisect the duty at the detector's inputs. |
| random jitter with every wire load doubled | 0.826 ps at ss against 0.8 | The regenerator's and the pump's shares grow as the PFD's on-time grows. |
| loop gain at the steepest slope between the search thresholds | 0.389 at ff against 0.35 | The line's slope is steepest near the search thresholds. |
| wake to arm after standby | 46 reference cycles against the relock budget's 30 | The pin's synchroniser and the drain-and-arm order take 6 `lclk`, 5 at the least. The relock itself meets its row. |
| sign-off run time | 2618 s against an aim of 30 minutes | The loop bench takes 939 to 1217 s a corner against its 12 minutes. |

The margins guide and its [generated tables](margins_tables.md) give every case of the doubled loads and the crossings.

## Plots

The tuning curves of the eight bands at tt (bench `dline`, schematic, whole sign-off run of af4a533):

![tuning curves](dline_tuning.png)

The lock transient at 3.2 GHz and tt from the model's codes, with the input phase step after it (bench
`loop`, schematic, whole sign-off run of ca9a7b6):

![lock transient](loop_lock_tt.png)

The added random jitter at 1.6 GHz and ss by source (bench `noise`, schematic estimate, whole sign-off run of
3d6993c):

![jitter by source](noise_by_source.png)

The receiver's output duty against trim code at tt, at mid-window and at the control window's ends (bench
`rx`, schematic, whole sign-off run of fceefa2):

![duty against code](rx_duty_code.png)

The worst output edge shift by struck node and strike time at tt (bench `strike`, schematic, single-corner
run):

![strike map](strike_map_tt.png)

The routed layout of the logic from the kit's stock OpenROAD flow (bench `flow`, routed layout, whole sign-off
run of ca9a7b6):

![routed logic](logic_layout.png)

## Blocks

| block | devices | figures (bench, tt, schematic) |
|---|---|---|
| `dl_stage` ×6 (`dline`) | 18 each | band 0 reaches 3.80 GHz and band 7 1.21 GHz between the search thresholds, g 0.13 to 0.27 over the bands at vdd/2 |
| `bias` | 16 | replica at 4 times a stage's current, vctrl to vbp pole 8.8 GHz, 0.26 mW, starts in 4.3 ns |
| `rx` | 124 | code +45 brings a 60 % input to 50 % at 3.2 GHz |
| `pfd` + `cp` | 40 + 40 | pump 97.4 / 97.1 µA, up/dn mismatch 0.74 % over the window, reset pulse 20.4 ps, leakage on vctrl 0.15 nA at mid-window |
| `samp` | 48 | window 15.5 ps early and 19.5 ps late, h1 = 0 and h3 = 1 at one period |
| `vmon` | 76 | trips at 0.200, 0.250, 0.450 and 0.500 V |
| `regen` | 42 | ck to rclk 47 to 50 ps, slew 15.5 ps into 46 fF, 54 to 105 µW at 1.6 to 3.2 GHz |
| `div8` | 39 | ÷8 at 1.6, 3.2 and 4 GHz, lclk duty 49.5 % |
| `dd` | 43 | right decision at 48 % and 52 % with chop 0 and 1 at tt, ss and ff |
| `ctrl` | 1530 cells, 300 flip-flops after Yosys synthesis | cold start to `cal_done` in 0.72 µs at 3.2 GHz (logic bench, model) |

The bench guide says what each bench runs and prints. The sizing guide gives the gm/ID and delay tables
that the blocks were sized from.
