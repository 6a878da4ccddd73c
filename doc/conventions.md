# gastrel circuit conventions

Every block in `blocks/` and every bench in `benches/` keeps these rules, so that the blocks fit together.
Keep them when you add a block or a bench.

## Files and netlists

- One subcircuit a file, `blocks/NAME.sp`, subcircuit `NAME`, ports in the order of the plan, supplies last
  (`vdd vss`). Buses are expanded MSB first, so `band[2:0]` is `band2 band1 band0` and `trim_up[5:0]` is
  `trim_up5 … trim_up0`.
- Leaf blocks hold the transistors. Parents (`dline`, `regen`, `gastrel`) hold only instances of leaf
  blocks and passives. A deck includes the parents itself (`.include ../blocks/dline.sp`), while signoff
  supplies the leaf cells listed in `signoff/gastrel.toml`.
- Transistors are written `M…` with `l=20n nfin=N` on the kit's models (`nmos_lvt`, `pmos_slvt`, …), and
  signoff renames them to `N…` for the OSDI models.
- Every internal net carries its wire load, `C… net vss {cwire*wscale}`, and every net between blocks in a
  parent carries `{1f*wscale}`. Ideal resistors are `{R*rscale}` and ideal capacitors `{C*cscale}`.
- No ideal source, switch, delay or amplifier stands inside or between blocks (no B, E, F, G, H, S or W
  element in `blocks/`). `make test` checks these netlist rules.

## Signal senses

- A higher `vctrl` means a **longer delay**. The control window is 0.2 V to vdd − 0.2 V. `vc_preset`
  (active high) pulls `vctrl` to the shortest-delay end (low). `vc_lo` flags `vctrl` under 0.2 V and
  `vc_hi` over vdd − 0.2 V, where the band cannot reach one period.
- The PFD compares `ref` = d0 with `fb` = d4, one period later at lock. `up` is high while `fb` leads `ref`
  (the line is too short, so `vctrl` rises and the line lengthens), and `dn` is high while `ref` leads
  `fb`. The pump sources its current into `vctrl` on `up` and sinks it on `dn`.
- `band` 0 is the shortest delay, with no band capacitance switched in, and 7 the longest.
- `ibias` is a current node. The bias block sources its reference current out of `ibias` into the pump's
  diode-connected NMOS to `vss`.
- `arm`, `rx_on`, `cg`, `vc_preset`, `chop` and `rst_n` are static logic levels (0 or vdd) that the logic
  drives, or the bench where the logic is absent.
- `win_early` is 1 when d4 rises more than Δ before d0, and `win_late` is 1 when d4 rises more than Δ after
  d0. `h1` and `h3` are d1 and d3 sampled at the rise of d0.

## Taps

Every tap d0 to d4 of the line carries the same load: one stage input, one regenerator input (`ck` of a
`regen`, real or dummy) and two tap-buffer inputs (PFD or sampler inputs, real or dummy). A PFD or sampler
input presents exactly one inverter to its tap.
