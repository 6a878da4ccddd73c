# Random jitter

gastrel adds random jitter to the host's clock in its receiver, its delay line, its regenerators, and
through the control voltage from its bias generator and charge pump. The specification limits the added
jitter to 0.8 ps rms, integrated from 10 kHz to 100 MHz, at 1.6 GHz and the slow corner. The `noise` bench
estimates that figure on the schematic.

ngspice has no periodic noise analysis, and its devices are silent in a transient, so the figure is an
estimate built from simulated sensitivities and device noise. It is never the jitter of a noiseless run.

## Running it

    signoff sim signoff/gastrel.toml noise --corner ss

The bench runs two ngspice processes side by side. At ss it took 530 s on a machine with a load of about
7 on its 8 cores: 37 s for the lock point, 43 s for the noiseless chain, 54 s for the frozen operating
points and about 390 s for the two kicked runs. It took 1018 s inside a whole sign-off run, which loads
the machine more. At tt and ff it reads the netlist, states that it has nothing to estimate and exits,
because the row is the slow corner's. The plot of jitter by source is made from the ss run:

    python3 -m benches.plot_noise build/signoff/gastrel.sim.noise/spec/noise/ss/noise_budget.json

The ss run of the whole sign-off run of commit 3d6993c (noise bench, schematic estimate) gave 0.797 ps:
line 0.594, regenerator 0.345, receiver 0.218, bias and pump 0.342 ps (bias 0.307, pump 0.151), at rclk0
(tap d4), band 4, vctrl 0.344 V, K_DL 1021 ps/V, g = 0.178. The row (0.8 ps) is met by 0.003 ps, which is
well inside how far the estimate moves with the kicks chosen (below), so read it as at the limit. The line
is over its 0.5 ps share and the regenerator just over its 0.3 ps. The run before the receiver's third cut
gave 0.941 ps with the receiver at 0.548 ps.

![random jitter by source](noise_by_source.png)

The plot (`doc/noise_by_source.png`) is made from that run's `noise_budget.json` by
`benches/plot_noise.py`.

## What it prints

| figure | meaning |
|---|---|
| `rj_ps` | added random jitter at the worst output, 10 kHz–100 MHz, ps rms (the row) |
| `rj_line_ps` | share of the line's stages S0–S4 |
| `rj_regen_ps` | share of the output's regenerator (both chains) |
| `rj_rx_ps` | share of the receiver's path to `ckr` |
| `rj_bias_cp_ps` | share of the bias generator (through `vbn`, `vbp`) and the charge pump (through `vctrl`) |
| `rj_bias_ps`, `rj_cp_ps` | the bias's and the pump's parts of that share, apart |
| `rj_tap` | the line tap whose output is worst (4 is `rclk0`, on d4) |
| `band`, `vctrl_lock_v`, `line_delay_ps` | the lock point at 1.6 GHz |
| `k_dl_ps_per_v`, `k_s0_ps_per_v`, `k_rx_ps_per_v`, `loop_gain` | gains measured at the lock point |
| `pump_on_ps` | how long the PFD's reset pulse holds both pump switches on at lock |
| `isf_kicks`, `isf_linearity_err_pct` | charge kicks made, and how far a doubled kick is from twice the shift |

The shares add in power: `rj_ps` squared is the sum of their squares (`rj_bias_ps` and `rj_cp_ps` are
the two parts of `rj_bias_cp_ps` and add in power to it).

## How the estimate is made

1. **Lock point.** The line alone runs at 1.6 GHz with its real bias and every tap loaded alike. The lowest
   band that reaches one period with `vctrl` at the upper search threshold is taken, as the band search
   would, and `vctrl` is interpolated between the search thresholds.
2. **Noiseless chain.** The receiver, the line (S0–S5) and the regenerator on d4 with its 46 fF load run at
   that point with a 1 ps step. The run gives the crossings along the path of a rising output edge and the
   node voltages of one cycle. A second run at `vctrl` + 25 mV gives the gains of the line (K_DL), of S0
   and of the receiver.
3. **Device noise.** Every transistor of the receiver, of one line stage (S2) and of the regenerator is
   placed alone with its terminals held at their voltages at one phase of the cycle, for phases 2.5 ps
   apart. One `.noise` a phase gives each device's drain current noise, thermal and flicker apart. The
   bias's noise at `vbn` and `vbp` is referred to `vctrl`, and the pump's output noise is taken with both
   switches on.
4. **Impulse sensitivity.** Kicks of 4 aF·V, 4 ps long, go into every switching net of those devices at
   times spread over the cycle, at least 20 a net. A net with more than six fins of drain or source on it
   gets a kick larger in proportion (at most 8 times), so that the shift stands well above the
   transient's own scatter of about 10 fs. That scatter is measured in the run (lanes read in cycles
   without a kick of their own), and a shift under three times it is read as no shift. The path is cut into lanes at nets whose crossing is
   read (the receiver's inverter outputs, each stage's middle node and output, the regenerator's gate
   outputs). A kick only moves its own lane's checkpoint and what follows, so every lane takes a kick in
   the same cycle and the kick's shift is the difference of its lane's two crossings. The five stages
   share the stage's list of kicks. The shift per unit charge is the net's ISF, and a device's ISF is that
   of its drain less that of its source. Every sixteenth cycle carries no kick and tracks any slow drift.
   One cycle repeats a kick at twice the charge to check that the kicks stay linear. The two kicked runs
   share each lane's kicks so that they end together (the run with the linearity pair takes fewer).
5. **Loop and integration.** Each device's noise is weighted by its ISF over the cycle (thermal noise in
   power, flicker noise coherently) into a per-cycle edge perturbation, which passes through the loop's
   transfer to the output. The line's noise is high-passed by the loop. The receiver's and S0's reach
   both the PFD's inputs and pass nearly unchanged. The regenerator's is outside the loop. Noise on
   `vctrl` is low-passed, with the per-cycle gain g = K_DL·I_CP/C_loop from the measured K_DL, I_CP = 96 µA
   and C_loop = 500 fF·cscale. The host clock's own jitter is not added. The output PSD is integrated from
   10 kHz to 100 MHz at each tap, and the worst tap is reported.

## What the estimate leaves out

- Nets that do not swing by a tenth of `vdd` or carry no device with 1 % of its block's loudest thermal
  noise (the band plates, the gate's flop, the receiver's own bias nodes, the smallest trim legs'
  sources) are not kicked, and their ISF is taken as zero. Their devices' noise enters only through the
  other terminal.
- The regenerator's duplicate chain is the mirror of chain 1, so its devices count twice with chain 1's ISF.
  The local `cg` buffer holds a static level and is left out.
- The PFD's own noise and the pump's noise while its switches are off are left out.
- The bias's noise is referred to `vctrl` through `vbn` and through `vbp`, and the larger is used.
- The ASAP7 model cards carry no noise parameters, so the flicker noise is BSIM-CMG's default.
- The kicked runs are capped at 60 kicked cycles to keep the bench near 12 minutes. A lane with more
  switching nets than that allows gets fewer than 20 kicks a net, and the bench prints which lanes
  (`isf_kicks_per_net_min`): the receiver's trim inverters get 4 a net. The ISFs are therefore coarse.
  Re-running the budget of the last ss run with a random tenth of its kicks left out moves `rj_ps` by
  −3 … +5 % and the line's, regenerator's and receiver's shares by up to ±21 % (eight draws). With a
  quarter left out, `rj_ps` moves by −14 … +12 % and the shares by up to ±43 %. Read the shares of
  those three blocks to about ±20 %: two ss runs whose circuits differed by a fraction of a fin in the
  bias and by the receiver's trim legs gave the line 0.514 and 0.591 ps. The bias's and the pump's parts
  come from `.noise` alone and carry no such spread.
- The receiver runs at trim code 0. The DCC search's code at 1.6 GHz is not known to the bench, and the
  loop's slow-corner code (−34, set for the first-cut receiver at 3.2 GHz) stops the second cut's trim
  stage in band 4.
