* vmon: window monitor at 400 MHz (lclk-like clock: ideal pulse, 20 ps edges, kit INVx4, 1 fF).
* vctrl (an ideal source: the bench's stimulus, standing for the loop capacitor's node) ramps
* up through the low threshold (2/7 vdd +-30 mV in 75 ns, 1 mV a clock) and then through the
* high one (5/7 vdd +-30 mV). Prints vctrl at the moment vc_lo clears and vc_hi sets
* (vmon_lo_v, vmon_hi_v; within 1 mV, a clock's ramp), and that each flag is right at the ends
* of each ramp (vmon_ok).
vdd vdd 0 {vdd}
vck cks 0 pulse({vdd} 0 1n 20p 20p 1.23n 2.5n)
xdr 0 vdd cks clk INVx4_ASAP7_75t_R
Cck clk 0 1f
vvc vc 0 pwl(0 {2*vdd/7-0.03} 75n {2*vdd/7+0.03} 76n {5*vdd/7-0.03} 151n {5*vdd/7+0.03})
xvm vc clk lo hi vdd 0 vmon
Clo lo 0 {1f*wscale}
Chi hi 0 {1f*wscale}
.tran 1p 152n
.control
set num_threads=1
run
let half = 0.5 * v(vdd)[0]
meas tran tlo when v(lo)=$&half fall=1
meas tran thi when v(hi)=$&half rise=1
meas tran vmon_lo_v find v(vc) at=$&tlo
meas tran vmon_hi_v find v(vc) at=$&thi
meas tran lo_a find v(lo) at=10n
meas tran lo_b find v(lo) at=70n
meas tran hi_a find v(hi) at=85n
meas tran hi_b find v(hi) at=150n
let vmon_ok = (lo_a gt half) * (lo_b lt half) * (hi_a lt half) * (hi_b gt half)
echo "vmon_lo_v = $&vmon_lo_v"
echo "vmon_hi_v = $&vmon_hi_v"
echo "vmon_ok = $&vmon_ok"
.endc
.end
