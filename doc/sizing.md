# Sizing tables

gastrel's circuits are sized from gm/ID and delay tables that ngspice sweeps of the kit's BSIM-CMG
models produce. The tables are small CSV files in `doc/tables/`, made by one script,
`benches/tables.py`, at the three corners of the specification:

| corner | process | vdd | temperature |
|---|---|---|---|
| tt | tt | 0.70 V | 25 °C |
| ss | ss | 0.665 V | 125 °C |
| ff | ff | 0.735 V | −40 °C |

The script reads these conditions from the limits file and loads the same model card
(`7nm_TT.pm`, `7nm_SS.pm`, `7nm_FF.pm`) and OSDI library (`bsimcmg.osdi`) as the sign-off's header.
Every figure in the tables is a schematic simulation. The tables are not a bench and take no part in the
sign-off run.

## What the tables hold

| file | what | against |
|---|---|---|
| `nmos_rvt.csv`, `nmos_lvt.csv`, `nmos_slvt.csv`, `nmos_sram.csv`, `pmos_rvt.csv`, `pmos_lvt.csv`, `pmos_slvt.csv`, `pmos_sram.csv` | one fin, l = 20 nm: current, gm, gds, gm/ID, gm/gds, Cgg, fT | vgs in steps of vdd/28, \|vds\| = vdd/2 and vdd |
| `dl_stage.csv` | the line's stage: delay and transitions | vctrl from 2/7 to 5/7 of vdd in steps of vdd/14, band 0 to 7 |
| `inv_rvt.csv`, `inv_lvt.csv`, `inv_slvt.csv` | kit-style inverter (equal P and N fins): delay and transitions | fins 1 to 8, load 1 to 50 fF |

These are the eight device flavours that `blocks/` uses. Each file opens with a comment line that says
how it was generated and at which conditions. Values carry four significant digits.

### Device tables

| column | meaning |
|---|---|
| `corner`, `vdd`, `temp` | corner, supply (V), temperature (°C) |
| `vds`, `vgs` | \|VDS\| and \|VGS\| (V) |
| `id_ua` | channel current of one fin (µA), the model's `ids` |
| `idrain_ua` | drain-terminal current of one fin (µA), with gate and junction leakage, resolved to about 0.1 pA |
| `gm_us`, `gds_us` | transconductance and output conductance (µS) |
| `gm_id` | gm/ID (1/V), from `id_ua` |
| `gm_gds` | intrinsic gain |
| `cgg_af` | total gate capacitance (aF): intrinsic plus overlap and fringe |
| `ft_ghz` | gm/(2π·Cgg) (GHz) |

The figures are the model's operating-point quantities (`@n...[ids]`, `[gm]`, `[gds]`, `[cgg]`) along a
DC sweep of the gate in steps of vdd/140, of which the table keeps every fifth point. A PMOS is listed
by magnitude. Two checks run each time the tables are made, and the script stops if either fails:

- gm is compared with the slope of ln(ids) along the fine sweep at every corner, and must agree within
  2 %. It agreed within 0.06 % in the last run.
- fT is computed a second way at tt for every flavour at vgs = 2/7, 1/2 and 1 of vdd. A 1 V AC gate
  drive at 1 GHz, with the drain held by a DC source, gives gm = Re(i_drain) and
  Cgg = Im(i_gate)/(2π·f), and the two fT values must agree within 2 %. They agreed within 0.01 %.

### Stage table

The measured stage (`blocks/dl_stage.sp`) is the middle one of three in a chain, each chain with its
own bias (`blocks/bias.sp`) at its vctrl and a 2-fin diode standing for the pump's on `ibias`. The
first stage turns an ideal 20 ps edge into a line edge. Its output d0 and the measured output d1 each
carry a tap's loads as in the line (two tap-buffer inputs, one regenerator input and 1 fF of wire),
and the third stage loads d1 as the next stage does. All 56 chains of a corner run in one transient.

| column | meaning |
|---|---|
| `vctrl`, `vctrl_share` | control voltage (V) and its share of vdd |
| `band`, `band_ff` | band code, and the capacitance it switches onto each of mid and out (fF, before `cscale`) |
| `tp_rise_ps`, `tp_fall_ps`, `tp_ps` | d0 to d1 delay at vdd/2 for a rising and a falling d1, and their mean |
| `tr_ps`, `tf_ps` | 20–80 % rise and fall times at d1 |

### Inverter tables

The inverter under test is driven by an inverter of the same size that also drives an inverter of
three times its fins (a fanout of four, with 1 fF a fin on the extra inverter's output). That input
edge (`t_in_ps`) is 6 to 12 ps over the corners and sizes.

| column | meaning |
|---|---|
| `fins`, `load_ff`, `load_per_fin_ff` | fins of each device, load capacitance (fF), and load per fin |
| `t_in_ps` | 20–80 % time of the input edge, mean of rise and fall |
| `tp_rise_ps`, `tp_fall_ps`, `tp_ps` | delay at vdd/2 to a rising and a falling output, and their mean |
| `tr_ps`, `tf_ps` | 20–80 % output rise and fall times |

The delay depends on the load per fin and hardly on the size. For example, slvt at ss gives a 21.1 ps
rise time both for 4 fins on 4 fF and for 8 fins on 8 fF. You can therefore read a larger gate by its
load per fin.

## Regenerating the tables

    make tables

The command prints its progress and the two device checks. It took 7.5 minutes on one core of a
machine with a load average of about 6. Most of that time is the stage table (about 110 to 130 s a
corner). Work files go to `build/tables/`. A failed ngspice run, a log with an error, a truncated or
garbled output file, a sweep that stopped early, a missing edge or a failed check stops the script with
a non-zero exit, and it then writes no table. Commit the regenerated files together with any change to
the script.

`python3 -m benches.tables --corners ss --parts stage inverter --out DIR` writes a subset elsewhere.
`--step-scale` multiplies every largest time step. The stage runs with a largest step of 5 ps. The
inverter runs with 1 ps for loads up to 8 fF and 5 ps above. Against a run at `--step-scale 0.4` at ss,
every stage delay and transition agreed within 0.35 ps (0.8 %), and every inverter figure within
0.2 ps.

## Reading gm/ID for a bias device

1. Divide the device's current by its fins.
2. In the flavour's file, take the rows of the corner at the |vds| nearest the device's own, and find
   the two rows whose `id_ua` straddle that current. Interpolate ln(ID) linearly in vgs.
3. Read `gm_id` there. Compare it with the first row (vgs = 0), which is the weak-inversion value
   1/(n·Vt), 37 to 39 /V at tt, 27 to 29 /V at ss and 48 to 50 /V at ff for every flavour. A device
   at about half of that value is in moderate inversion. At a quarter and below it is in strong
   inversion.
4. `gm_gds` gives the gain that a mirror or a current source can hold, and `ft_ghz` gives the speed
   of the node that the device's gate sets.

A mirror's devices match best in strong inversion. A low-noise current source wants low gm/ID, and a
transconductor wants high gm/ID.

## Reading the stage table

Find the rows of the corner, band and vctrl. `tp_ps` is one stage's delay, so four stages give the
line's d0 to d4 delay, which is one period at lock. The line locks at a frequency f when the band holds
a vctrl between the search thresholds (2.5/7 and 4.5/7 of vdd) at which `tp_ps` = 1/(4·f). The rows at
2/7 and 5/7 are the window's ends, where the monitor flags the band as out of range. `tr_ps` and
`tf_ps` give the tap's edges that the regenerator and the phase detector see.

## Checks of sizes in the blocks

These readings were taken from the tables of the last `make tables` run (schematic). The bias
voltages come from the `bias` bench (schematic), run once at each corner.

### The line's bias: the current density of the vbn diode and the stage foot

The bias block's vbn diode (`Md1`, nmos_lvt, 48 fins) and each stage's foot (`Mf1`, `Mf2`, 12 fins)
share vbn and run at the same current a fin. The `bias` bench gives vbn = 0.339, 0.319 and 0.297 V at
tt for vctrl at 2/7, 1/2 and 5/7 of vdd. It gives 0.327, 0.309 and 0.288 V at ss, and 0.347, 0.326
and 0.304 V at ff. `nmos_lvt.csv` at |vds| = vdd/2 gives:

| corner | ID a fin, 2/7 … 1/2 … 5/7 of vdd | gm/ID at vdd/2 | weak-inversion gm/ID | fT at vdd/2 |
|---|---|---|---|---|
| tt | 5.1 … 3.8 … 2.6 µA | 16.4 /V | 37.7 /V | 257 GHz |
| ss | 4.1 … 3.3 … 2.4 µA | 13.3 /V | 28.3 /V | 206 GHz |
| ff | 6.8 … 4.7 … 3.0 µA | 18.8 /V | 48.3 /V | 314 GHz |

The feet therefore run in moderate inversion, at 0.39 to 0.47 of the weak-inversion gm/ID, with vbn
near 0.3 V, which is the low current density that the line's second cut chose. The diode carries 48 × 3.8 = 182 µA at tt and mid-window (123 to 245 µA over the window). The stage's comment
says "about 3 µA a fin", which is the table's figure at the slow end of the window (vctrl high). At
mid-window the figure is 3.3 to 4.7 µA a fin over the corners. The same comment calls the foot
"6 × the bias's 2-fin vbn diode", but the bias's diode now has 48 fins, four times a foot. The head's
comment likewise calls the head "6 × the bias's 3-fin vbp diode", while that diode now has about
71.6 fins. At vbp = 0.384 V (tt, mid-window) `pmos_lvt.csv` gives 2.6 µA a fin, so the 18-fin head
carries 47 µA against the 12-fin foot's 45 µA. That matches the line's rule that heads and feet carry
the same current.

### The bias's reference: the β multiplier's inversion level

The comment on the β multiplier gives Iref ≈ n·kT/q·ln 4 / Rr in weak inversion. With the table's
n·Vt = 1/37.7 V at tt and Rr = 32 kΩ, that is 1.15 µA. An operating point of the bias block at tt
(vctrl = vdd/2, schematic) gives 2.03 µA in `Mr1` (1 fin), 1.82 µA in `Mr2` (4 fins) and its 58.3 mV
across Rr, and 2.06 µA out of `ibias`. The two branches differ by 11 % because the PMOS mirror's
devices sit at different drain voltages. `nmos_lvt.csv` at tt reproduces that operating point: 2.03 µA
a fin needs vgs = 0.286 V, 0.455 µA a fin needs 0.229 V, and the difference of 57 mV is the voltage
across Rr within 1.5 mV. The gm/ID there is 21.4 /V for `Mr1` and 31.3 /V for `Mr2`, against 37.7 /V in
weak inversion. `Mr1` therefore runs in moderate inversion, and the reference current is 1.6 times
the comment's weak-inversion formula. The current and its temperature dependence should be read from
the table or the `bias` bench, not from that formula.

### The regenerator's rclk driver: 44/38 fins of slvt into 46 fF

`rcomb`'s comment says that the driver (`Mpd` 44 fins, `Mnd` 38 fins, slvt) gives a 20–80 % slew of
22 ps at ss into 46 fF. Because the delay follows the load per fin, read `inv_slvt.csv` at 8 fins and
interpolate between 8 and 12 fF. The rise takes 46/44 = 1.05 fF a PMOS fin, and the fall takes
46/38 = 1.21 fF an NMOS fin:

| corner | rise time (table) | fall time (table) | slew, `regen` bench at 3.2 GHz |
|---|---|---|---|
| tt | 14.9 ps | 14.2 ps | 15.5 ps |
| ss | 22.0 ps | 19.5 ps | 22.2 ps |
| ff | 10.5 ps | 10.8 ps | 11.6 ps |

The table agrees with the comment and the bench within 1.1 ps. The table's input edge is 7 to 9 ps, faster
than the one that rcomb's NAND (10/14 fins into 82 fins of gate) gives n5, so the bench reads a
little slower. An average current of 46 fF × 0.6 × 0.665 V / 22 ps = 0.83 mA matches the comment's
0.8 mA. `pmos_slvt.csv` gives 22 µA a fin at ss with |vds| = vdd/2, so 44 fins give about 1 mA.

### The line's stage: range over the bands

Four times `tp_ps` at the search thresholds gives the lock range that the `dline` bench (schematic)
reports:

| corner | band 0 at 2.5/7 | highest frequency (table, bench) | band 7 at 4.5/7 | lowest frequency (table, bench) |
|---|---|---|---|---|
| tt | 66.0 ps | 3.79, 3.80 GHz | 206.4 ps | 1.21, 1.21 GHz |
| ss | 77.4 ps | 3.23, 3.25 GHz | 231.6 ps | 1.08, 1.08 GHz |
| ff | 56.2 ps | 4.45, 4.46 GHz | 172.3 ps | 1.45, 1.45 GHz |

The table agrees with the line bench within 0.6 %. At ss the line reaches 3.2 GHz in band 0 with only
0.8 ps a stage to spare (78.1 ps is needed), which is the narrowest margin in the line's range. The
tables do not cover the doubled wire loads or the crossings. Each band step of 0.8 fF adds about
12 ps a stage at tt and mid-window (78.6 ps in band 0 to 164.2 ps in band 7).

### The pump's sram devices: leakage at 125 °C

`cp`'s comments give the sram devices' leakage. The ss rows at vgs = 0 (125 °C) give:

| device | comment | table (`idrain_ua`, \|vds\| = vdd/2 … vdd) |
|---|---|---|
| `Mups`, pmos_sram | 0.27 nA a fin off at 125 °C | 0.26 … 0.32 nA a fin |
| `Mhb1`, nmos_sram, 1 fin | 25 pA off at 125 °C | 24 … 32 pA |
| `Mlk`, nmos_sram, 4 fins | 0.1 nA off | 0.10 … 0.13 nA |

Each agrees with its comment. For comparison, an rvt NMOS leaks 0.26 to 0.32 nA a fin and an lvt NMOS
1.8 to 2.2 nA a fin at ss.
