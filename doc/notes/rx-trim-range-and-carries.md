# Receiver trim: range, steps at the carries, and the code that did nothing

## First cut (86 devices) — what failed
Trim stage copied from dl_stage's first cut, a base starving device plus binary legs on local bias lines
vbnt / vbpt in series with the inverter devices; trim_up switched pull-down legs in and pull-up legs out in
the first inverter, trim_dn the same in the second. Bench `rx`, tt, schematic, vctrl = vdd/2, 40 % input:
- 3.2 GHz band 0: range -6.5 / +8.2 % of T (needed +-13 %); 15 -> 16 and 31 -> 32 moved the duty the wrong way.
- 1.6 GHz band 7: worst step 0.43 % of T (limit 0.4 %), not monotonic; no code brought 40 % to 50 % at 3.2 GHz.
- code -1 gave exactly the duty of code 0.

**Causes.** (1) The legs hung on the starved source node n1, in series with the inverter device. Their
switches and internal nodes (63 fins a side) made n1's capacitance as large as the output's: when the
input switched, the output shared its charge into n1 at once, so most of the edge was set by charge
sharing, not by the starving current, and the trim had little range. (2) With the switch between n1 and
the leg, a leg's internal node and its fixed wire load (0.15 fF a node, not binary) joined n1 only when
the leg was on, so n1's load changed with the code by a non-binary amount; at the carries that change
outweighed one unit of current, with the wrong sign. Pull-down and pull-up sets added their errors.
(3) Code -1: the bench's control script named a vector `d0` (bit 0 of trim_dn), which is also a node of
the bench (the line stage's output). After each `tran`, `d0` read the node's voltage, so trim_dn0 was
set from v(d0) at the start of the run, the same for every code, never from the code. The circuit was
not at fault.

## Fix (blocks/rx.sp, 58 devices)
- Each code moves one edge of ckr only: trim_up has six NMOS legs on the first inverter's output t1
  (ckr rises sooner), trim_dn six on the second's output t2 (ckr falls sooner). Legs bleed the output node
  directly, not the starved source node, so n1 stays small (one 4-fin switch, one 2-fin foot).
- Each leg's switch is in series on the vss side, in the leg's own fin count (1:2:4:8:16:32 exactly);
  the node always sees the same leg drains, so its load does not change with the code.
- One local bias only: vbnt from one vbp fin into a 50-fin diode (a leg fin = 1/100 of a vbn fin).
- The trim inverters are starved more heavily than a line stage (2-fin foot on vbn, plain pull-ups) and
  carry a fixed load (8 fF on t1, 6.5 fF on t2) so the starved edge is set by the current and doubles from
  band 0 to band 7 as T does from 3.2 to 1.6 GHz. Band capacitors and switches as dl_stage (commit 61a846f).
- Pull-up sizes (3 fins on t1, 8 on t2) set code 0 near the input's own duty.
- Bench: every control-script vector starts with `q` and is made before the first run (vectors made
  after a run live in that run's plot and are lost at the next); each run reads the code back from the
  trim sources (rx_code_readback_err); the code found for 50 % is run and measured; rx power measured.
  Trim codes are set by `alter` of the sources. With the usual 10 Gohm shunt the operating point failed
  after the alter for codes -32 and -31 (the sources of legs that are off float between an off switch and
  the leg); the bench uses 1 Gohm shunts (0.7 nA at most).

## Results now (bench rx, schematic, vctrl = vdd/2, 40 % input, band 0 at 3.2 GHz, band 7 at 1.6 GHz)
Codes run: -63 -32 -31 -16 -1 0 1 16 31 32 63; steps are judged only where neighbouring codes were run
(0 -> +-1, the largest of the 1/(I0 + c u) law, and 31 -> 32 each way); monotonic is judged on that set.

| figure | tt 3.2 GHz | tt 1.6 GHz |
|---|---|---|
| duty at code 0 | 62.5 % | 63.4 % |
| range +63 / -63 | +19.8 / -15.7 % of T | +17.7 / -14.5 % of T |
| worst step run | 0.364 % of T | 0.330 % of T |
| monotonic (set run) | yes | yes |
| code for 50 %, run | -48: 49.7 % | -57: 49.9 % |

tt also: rx_power_uw = 41.7 (3.2 GHz, code 0), rx_code_readback_err = 0; glitch case (band 0 -> 7 at
1.93 ns while t1 rises, rx_on low around it): rx_ckf_extra_edges = 0, rx_gate_runt = 0.

ss and ff, run once each (same bench, schematic):
- **ff** (0.735 V, -40 C): monotonic on the set run at both frequencies, worst step 0.257 % (3.2 GHz) and
  0.223 % (1.6 GHz), but range only +9.7 / -11.8 % and +9.7 / -10.2 % of T (misses +-13 %); code 0 at 60.0 and
  60.5 %; 3.2 GHz: code -51 gives 49.8 %; 1.6 GHz: no code reaches 50 % (-63 gives 50.2 %). Power 48.6 uW.
  Glitch case: rx_ckf_extra_edges = 0 but **rx_gate_runt = 3**: not yet explained.
- **ss** (0.665 V, 125 C): **fails**. At 3.2 GHz ckr stops toggling from code -16 upward (the .meas found
  no edge and kept its old value, so the printed duties from -16 up are stale, not measured), and at 1.6
  GHz from code 1 upward; at vctrl = vdd/2 the 2-fin starved feet are too weak at ss, hot, and the slow
  fall of t1 does not cross before the input turns back. Printed ss figures other than the glitch case
  (0 extra edges, 0 runts) and power (33.8 uW) are not valid.

## Still open
- ss: the trim stage stops passing the clock (above). Cause to fix first: feet sized at tt with vctrl held
  at vdd/2; lighter starving (3-fin feet, less fixed load) with a smaller vbnt diode, or a bench that sets
  vctrl to the line's locked value, then rerun tt, ss and ff.
- ff: range short of +-13 % (about +-10 %), no code for 50 % at 1.6 GHz, and 3 runts in the glitch case.
- The bench does not yet reject a failed duty .meas (a failed .meas keeps its old value): it must print
  a failing figure instead of a stale duty.
- Code 0 sits 2.5 to 3.4 % above the input's own duty (inverted 40 % = 60 %): the 40 % input needs -48 and
  -57 of the -63 codes; the 60 % input of the rxdd bench has the larger +63 side. Balancing code 0 with the
  pull-up sizes is the next change.
- The bench holds vctrl at vdd/2, not at lock, so at ss and ff the trim stage is not at the current the
  locked loop would give it; step and range are shares of T only at lock. Bands 1 and 6 were not run.
- Codes between those listed were not run: steps at 15 -> 16, 7 -> 8 and other carries are not measured.
- Gate still 16 devices (flop 8, clock inverter 2, NAND and driver 6).
- In the closed loop at ss (band 0, vctrl at lock 0.42 V), trim code −25 stopped the trim stage too: the
  whole run of CI's `loop` bench at ss saw no d0 edge after arming and printed locked = 0; code −34 runs and
  locks (outputs 44–47 %). The ss preset keeps −34 until the trim stage is re-sized.
