* gastrel bench samp: window and harmonic samplers at 3.2 GHz
.param tper=312.5p cedge=12f tstart=400p
vdd vdd 0 {vdd}
vs0 s0 0 pulse(0 {vdd} {tstart} 20p 20p {tper/2-20p} {tper})
* d4's period is 1 ps longer, so its offset from d0 steps 1 ps a cycle from -28 ps
vs4 s4 0 pulse(0 {vdd} {tstart-28p} 20p 20p {tper/2-20p} {tper+1p})
vs1 s1 0 pulse(0 {vdd} {tstart+tper/4} 20p 20p {tper/2-20p} {tper})
vs3 s3 0 pulse(0 {vdd} {tstart+3*tper/4} 20p 20p {tper/2-20p} {tper})
xh0 0 vdd s0 h0n INVx4_ASAP7_75t_R
Ch0 h0n 0 1f
xl0 0 vdd h0n d0 INVx4_ASAP7_75t_R
Cl0 d0 0 {cedge}
xh4 0 vdd s4 h4n INVx4_ASAP7_75t_R
Ch4 h4n 0 1f
xl4 0 vdd h4n d4 INVx4_ASAP7_75t_R
Cl4 d4 0 {cedge}
xh1 0 vdd s1 h1n INVx4_ASAP7_75t_R
Ch1 h1n 0 1f
xl1 0 vdd h1n d1 INVx4_ASAP7_75t_R
Cl1 d1 0 {cedge}
xh3 0 vdd s3 h3n INVx4_ASAP7_75t_R
Ch3 h3n 0 1f
xl3 0 vdd h3n d3 INVx4_ASAP7_75t_R
Cl3 d3 0 {cedge}
xs d0 d1 d3 d4 we wl h1 h3 vdd 0 samp
Cwe we 0 {1f*wscale}
Cwl wl 0 {1f*wscale}
Ch1o h1 0 {1f*wscale}
Ch3o h3 0 {1f*wscale}
.option rshunt=1e12     ; the flops' dynamic nodes need a DC path for the operating point (1 Tohm)
.tran 1p 18.4n
.control
set num_threads=1
* At -40 C (ss, and ff) gmin and source stepping find no operating point on the latches' nodes, and
* ngspice's own transient operating point (100 ns steps) stops on a too small step: the operating
* point is then a 5 ns transient at 10 ps from the sources' levels at t = 0.
optran 1 1 1 10p 5n 0
run
let half = 0.5 * v(vdd)[0]
* the flag flips a flop delay after a clock edge: take the cycle of the last clock before it
meas tran te when v(we)=$&half fall=1
meas tran tl when v(wl)=$&half rise=1
* d0's n-th edge at t0 + n T (+ the drivers' delay, under 30 ps); offset at cycle n = n - 28 ps
let nce = floor((te - 400p - 30p) / 312.5p)
let ncl = floor((tl - 400p + 28p - 30p) / 313.5p)
* early clears at the first cycle with offset > -delta; late sets at the first with offset > delta
let samp_delta_early_ps = 28 - nce + 0.5
let samp_delta_late_ps = ncl - 28 - 0.5
echo "samp_delta_early_ps = $&samp_delta_early_ps"
echo "samp_delta_late_ps = $&samp_delta_late_ps"
let bad = 0
meas tran e8 find v(we) at=3116.2p
meas tran l8 find v(wl) at=3096.2p
let bad = bad + ((e8 gt half) ne 1) + ((l8 gt half) ne 0)
meas tran e18 find v(we) at=6241.2p
meas tran l18 find v(wl) at=6231.2p
let bad = bad + ((e18 gt half) ne 0) + ((l18 gt half) ne 0)
meas tran e28 find v(we) at=9366.2p
meas tran l28 find v(wl) at=9366.2p
let bad = bad + ((e28 gt half) ne 0) + ((l28 gt half) ne 0)
meas tran e38 find v(we) at=12491.2p
meas tran l38 find v(wl) at=12501.2p
let bad = bad + ((e38 gt half) ne 0) + ((l38 gt half) ne 0)
meas tran e48 find v(we) at=15616.2p
meas tran l48 find v(wl) at=15636.2p
let bad = bad + ((e48 gt half) ne 0) + ((l48 gt half) ne 1)
let samp_flags_ok = 1 - (bad gt 0)
echo "samp_flags_ok = $&samp_flags_ok"
meas tran h1v avg v(h1) from=10n to=18n
meas tran h3v avg v(h3) from=10n to=18n
let samp_h1 = h1v gt half
let samp_h3 = h3v gt half
echo "samp_h1 = $&samp_h1"
echo "samp_h3 = $&samp_h3"
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
.end
