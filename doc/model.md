# gastrel — fitted behavioural model

The model runs gastrel's loop in ngspice with the analog blocks replaced by behavioural sources whose
parameters come from short transistor decks at the same corner, and with the control logic itself
(`rtl/ctrl_cosim.sv`) running through `d_cosim` and Verilator. You use it for what a transistor run
can't hold in CI time: cold start, band search, lock qualification, the DCC search and drift.
Every figure it gives is a model figure and is printed as such by bench `model`.

## Block decks and fits

`fit(workdir, corner, vdd)` in `model/gastrel_model.py` runs four decks through the corner's
`$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` and fits them:

| deck | what it runs | fit |
|---|---|---|
| line | `dline` with its real bias and every tap loaded as in the loop, 8 bands at vctrl = 2/7, 1/2 and 5/7 of vdd, 2 ps step | S1–S4 delay D(band, vctrl) as a quadratic per band; pulse-width change a stage ε(band, vctrl) as a straight line |
| pump | `pfd` + `cp` into 500 fF·cscale: static up, dn and preset currents and the idle leakage over vctrl (DC), charge per cycle at fb offsets of −10, 0 and +10 ps (3.2 GHz) | tables over vctrl; I_CP = −dQ/dt_off and the zero-charge offset t₀ from a straight line; the reset pulse |
| rx | `rx` on the line's bias (band 0, vctrl = vdd/2), 3.2 GHz, 40 % input, 11 trim codes | ckr high-time change Δt(code) |
| dd | `dd` on four-phase clocks into 46 fF, bisection of the input duty, chop 0 and 1 | the duty at which `dd_out` turns, per chop |

The fits are printed as `fit_...` lines: delay at the window ends, K_DL and the loop gain g per band,
pump currents, offset, leakage, receiver range and the detector's thresholds.

## The behavioural loop

The loop reads like its equations:

- each line stage S0…S4 is a delay cell with rise delay D/4 and fall delay D/4 + ε, both evaluated
  at `vctrl` (plus the drift term) and the band from the logic;
- the receiver inverts the input; the trim code moves ckr's high time by
  Δt(code)·D(band, vctrl)/D(0, vdd/2), since the trim stage is biased and loaded like a line stage;
  the shift is carried on S0's fall, so code changes move falling edges only;
- the phase detector is a reset PFD (XSPICE flip-flops) with the first ref edge after `arm` masked;
- the pump sources k·(I_up(vctrl)·up − I_dn(vctrl)·dn) − I_pre(vctrl)·vc_preset + I_leak(vctrl), with k
  scaling the static currents to the measured charge per cycle, plus a steady I_CP·t₀/T while armed
  that puts the lock point at the measured offset;
- the loop capacitor is `model/loop_filter.va`, compiled by OpenVAF into the run's own folder and
  loaded with `pre_osdi`;
- window samplers (d4 against d0 ± 15 ps), harmonic samplers (d1, d3 at d0), the window monitor
  (2/7, 2.5/7, 4.5/7 and 5/7 of vdd, sampled by lclk) and the duty detector (the mean of d1…d4 gated
  by cg through two 1 ns poles, compared with the fitted threshold of the chop state) are behavioural.

The delay cell is a pair of timers: one charges while the input is high and reaches 1 V at the rise
delay, the other while it is low and reaches 1 V at the fall delay. A delay must stay shorter than the
input's pulse, which holds for a quarter of the line.

The phase detector's flip-flops see the taps through `adc_bridge`s, which report a crossing at the
next time point, so the pump's charge is rounded to the time step. The cold start therefore runs
with a 5 ps step (cycle-to-cycle error within about ±5 ps at lock), and the static phase error comes
from a short run of the found state with a 1 ps step.

## Using it from a bench

```python
import gastrel_model as gm
fits = gm.fit(workdir, corner, vdd)
cal = gm.calibrate(fits, 3.2e9, 0.40, workdir / "cal")         # band, code, vctrl, flags, duty_pred
err = gm.response(fits, cal.band, cal.code, cal.vctrl + 0.05, 3.2e9, 0.40, workdir / "resp")
```

`calibrate` releases `rst_n` after four input cycles and runs until 100 lclk after `cal_done`
(1000 lclk at most); with `drift=True` the line then drifts by the drift margin's worth of vctrl
(vdd/14) over 300 ns, towards the nearer end of the window, and `drift_held` says whether lock held.
`response` holds the controls static (arm = rx_on = cg = 1) and returns the phase error of each
reference cycle, d4 rise minus the nearest d0 rise, from `vctrl0` or after an input phase step.
