# Regenerator (regen): design record and failures of the first cut

Split-output SEU-tolerant regenerator after Dash, Garg, Khatri, Choi, "SEU Hardened Clock
Regeneration Circuits", Sec. III-C/D and Fig. 6, in the short form of its Sec. IV (B1 drives B4):
two chains `sonand2`(ck, cg) -> `soinv`, the soinv input taken from the NAND's n-side output,
op and opd into `rcomb` (upsized NAND2 + driver), cg through a local `cgbuf`.

## Cells and ports (supplies last)

| cell | ports | devices |
|---|---|---|
| `sonand2` | `a b outp outn vdd vss` (a = ck, b = cg) | 10 |
| `soinv` | `a outp outn vdd vss` (one input: the paper's two inputs are tied to the n-side net) | 6 |
| `rcomb` | `op opd rclk vdd vss` | 6 |
| `cgbuf` | `cg_in cg_out vdd vss` | 4 |
| `regen` (parent) | `ck cg rclk vdd vss` | 42 |

Threshold choice: the n-side net swings from a strong 0 to a weak 1 (vdd - Vtn of an slvt cross
NMOS: 0.50 V at ss 0.665 V -40 C, 0.57 V at tt), op/opd from a strong 1 to a weak 0 (0.08 V ss hot
to 0.18 V ss cold). Devices that must turn off at a weak level are rvt (soinv Mp, Mph); devices
that must turn on at it, and the cross devices, are slvt. Weak levels quoted from hand runs of
the regenerator with a stand-in tap, schematic, 3.2 GHz.

## Figures (bench `regen`, schematic, signoff sim; 3.2 GHz / 1.6 GHz)

| corner | tpr ps | tpf ps | slew ps | duty dist % | power uW | first pulse % | cg dip mV |
|---|---|---|---|---|---|---|---|
| tt | 47.2 / 51.1 | 48.6 / 52.2 | 15.5 / 15.5 | +0.43 / +0.17 | 105 / 54 | 49.0 / 49.8 | 73 |
| ss | 66.2 / 72.6 | 61.3 / 66.0 | 22.2 / 22.3 | -1.57 / -1.06 | 94 / 51 | 47.2 / 49.2 | 120 |
| ff | 35.5 / 37.9 | 38.4 / 40.8 | 11.6 / 11.6 | +0.93 / +0.48 | 124 / 63 | 49.6 / 49.9 | 50 |
| ss, -40 C | 55.3 / 61.2 | 63.6 / 69.8 | 17.2 / 17.2 | +2.67 / +1.37 | 87 / 45 | 50.2 / 50.3 | 85 |
| ff, 125 C | 43.5 / 46.3 | 39.9 / 41.8 | 14.5 / 14.5 | -1.16 / -0.72 | 136 / 73 | 48.4 / 49.3 | 64 |

ck is a real line tap (dl_stage biased by `bias` at vctrl = vdd/2; band 0 at 3.2 GHz, band 3 at
1.6 GHz); its 20-80 % edge is 34-53 ps at 3.2 GHz and 58-108 ps at 1.6 GHz over the corners.
cg = 0 holds rclk below 0.35 mV with ck running, also under a 5 fC strike that raises cg. A 5 fC
strike pulling cg down while rclk is high moves no rclk edge by more than 0.1 ps. The last two
rows are the crossings (slow and cold, fast and hot), run once with the same bench
(`signoff sim ... --at temp=-40` / `--at temp=125`), outside CI. Power is the regenerator's own
supply with its 46 fF load: four regenerators take 0.42 mW at 3.2 GHz, tt (budget 1.4 mW).

## Failures met and their fixes

1. **Fall path slower than rise path (duty distortion +3.2 % of T at 3.2 GHz, tt, stand-in tap,
   schematic).** Cause: rclk falls through two weak pulls (NAND outn to its weak 1 through the
   cross NMOS, then op to its weak 0 through the cross PMOS), rclk rises through strong pulls only.
   Fix: slvt on the NAND's ck devices so the falling tap edge starts the fall path early; cross and
   weak-level-path devices upsized (sonand2 Mnx 3 -> 4, Mpha 2 -> 3 fins; soinv Mpx, Mnh 4 -> 5); slvt PMOS
   in the rcomb NAND (its gates see only vdd - |Vtp| at the weak 0). Now +0.4 % at tt; the spread
   over corners (-1.6 % ss hot to +2.7 % ss cold, table above) is common to all four outputs and
   is left to the DCC loop.
2. **Slew 29.4 ps at ss (limit 25), stand-in tap, schematic.** Cause: driver 32/28 fins and a slow
   n5. Fix: rcomb NAND 10 fins PMOS, 14 fins lvt NMOS stack; driver 44/38 fins: 22.2 ps at ss,
   margin kept for the doubled-wire-load report.
3. **cg dip 279 mV at ss under a 5 fC strike with an 8-fin cgbuf (schematic).** Fix: 16 fins on
   each cgbuf device: 120 mV at ss, and the first stage the same, so its node cgb holds too.
4. **Bench: strike window on the rclk edge.** With the slower real tap the fixed strike window
   caught the rising edge of rclk and reported a 670 mV "dip". Fix: the bench now compares the
   struck cycle's rclk edges with the cycle before (`regen_cgstrike_rclk_shift_ps`).

## Strike scan by hand (not the strike bench)

A hand-run scan (outside signoff, stand-in tap of a kit INVx4 through 10 kohm, 3.2 GHz,
schematic) fired the 5 fC, 20 ps / 5 ps strike at 8 times a cycle on every node of chain 1,
rcomb and cgbuf, with the polarities each node's diffusions allow (tt with a 40/34-fin driver,
ss 125 C with the final 44/38-fin driver). tt and ss: no extra,
missing or runt pulse; largest edge shift 18.7 ps (tt) and 30.2 ps (ss), both on the sonand2
internal node xp (Mpx drain / Mnha drain) struck while ck rises; every other node 16 ps or less.
Finding for the strike bench: the ASAP7 BSIM-CMG cards here model no junction current, so a
strike into a small node is not clamped at a diffusion's forward voltage: xp reached 3.6 V in that
run, and p1 (outp) 1.1 V. The 30 ps shift is partly that artefact; the strike bench should clamp
or at least report node peaks. Not run: the scan at ff and at the crossings; chain 2 (a copy).
The strike bench (`strike`) now runs this scan on every node of both chains at tt, ss and ff with
junction clamps; see the note "Strike campaign: node peaks without junctions".

## Not done

- Mismatch (quadrature share of the regenerators) is not run here; it belongs to the `quad` bench.
- The cg port itself (the shared net from the logic into the four cgbuf inputs) is not hardened
  by this block: a strike there passes through cgbuf to every regenerator.
