# Sizing tables: failures met while building them

Each was met in `benches/tables.py` runs (schematic).

## Inverter decks stopped on a time step too small

**Seen.** The inverter deck at ss with a 10 ps largest step, and later at tt with 5 ps, stopped at the
input's falling edge with "Timestep too small", on the output of a fanout inverter.

**Cause.** The fanout load was three inverters of the same size, whose outputs carried only their
0.15 fF wire load. A node of up to 8 fins on 0.15 fF is too stiff for the step control.

**Fix.** The fanout is one inverter of three times the fins, with 1 fF a fin on its output. Its gate
load on the input edge is the same.

## Fast inverter transitions were off at a 5 ps step

**Seen.** With one 5 ps largest step for every load, the 20–80 % transitions of 6 to 8 fins on 1 to 2 fF
(5 to 7 ps) differed by up to 1.05 ps (18 %) from a 2 ps run at ss. The delays were within 0.4 ps.

**Cause.** Those edges are shorter than two steps.

**Fix.** Loads up to 8 fF run in their own transient (0.6 ns half period) with a 1 ps largest step, and
heavier loads run at 5 ps. Against every step times 0.4 at ss, every inverter figure now agrees within 0.2 ps.

## The stage table took 8 minutes a corner

**Seen.** All 56 chains (7 vctrl points × 8 bands) at tt in one 2.4 ns transient with a 2 ps step took
481 s. The three corners would not fit the 10 minutes that `make tables` should take.

**Cause.** The model evaluations dominate (about 9 µs each, 119 devices a chain, about 3 Newton
iterations a step), and a forced 2 ps step gives 1200 steps.

**Fix.** The transient is 1.7 ns, the largest step is 5 ps, and the deck uses KLU. At ss the delays and
transitions stay within 0.35 ps (0.8 %) of a 2 ps run. A corner then takes 106 to 131 s on a loaded machine.

## Off currents printed as zero at ff

**Seen.** `pmos_sram` at ff, vgs = 0, gave a drain current of exactly 0, and the next points were
multiples of 57 fA.

**Cause.** The PMOS's source is on the swept node, and the current through its drain source is resolved
only to about 2⁻⁴⁴ A.

**Fix.** `id_ua` and gm/ID use the model's channel current (`ids`). The terminal current stays in the
table as `idrain_ua`, because it includes gate and junction leakage, and the user guide states its
resolution.
