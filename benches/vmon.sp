* gastrel bench vmon: window ends and search thresholds on a vctrl ramp
* Each ramp spans 12 mV either way, beyond the offset row's 10 mV
.param ramp=60n span=12m hold=5n
.param t0={2*hold} t1={t0+ramp+hold} t2={t1+ramp+hold} t3={t2+ramp+hold} tend={t3+ramp}
.param f0={2*vdd/7} f1={2.5*vdd/7} f2={4.5*vdd/7} f3={5*vdd/7}
vdd vdd 0 {vdd}

* lclk-like clock at 400 MHz: ideal pulse, 20 ps edges, kit INVx4, 1 fF
vck cks 0 pulse({vdd} 0 1n 20p 20p 1.23n 2.5n)
xdr 0 vdd cks clk INVx4_ASAP7_75t_R
Cck clk 0 1f

* vctrl: four ramps of 2*span in ramp each, one through each threshold, rising, 0.4 mV a ns
* The ideal source stands for the pump; it reaches the monitor through 1 kohm and the 500 fF loop
* capacitor, so the comparators' kickback lands on a node like the loop's.
vvc vcs 0 pwl(0 {f0-span} {t0} {f0-span} {t0+ramp} {f0+span}
+ {t0+ramp+1n} {f1-span} {t1} {f1-span} {t1+ramp} {f1+span}
+ {t1+ramp+1n} {f2-span} {t2} {f2-span} {t2+ramp} {f2+span}
+ {t2+ramp+1n} {f3-span} {t3} {f3-span} {t3+ramp} {f3+span})
Rvc vcs vc 1k
Cloop vc 0 {500f*cscale}
.ic v(vc)={f0-span}

* monitor, each flag loaded by its wire
xvm vc clk lo hi slo shi vdd 0 vmon
Clo lo 0 {1f*wscale}
Chi hi 0 {1f*wscale}
Cslo slo 0 {1f*wscale}
Cshi shi 0 {1f*wscale}
.tran 1p {tend} 0 5p
.csparam ramp_s={ramp} hold_s={hold}

.control
set num_threads=1
run
let vddv = v(vdd)[0]
let half = 0.5 * vddv
let ta = 2 * $&hold_s
let tb = ta + $&ramp_s + $&hold_s
let tc = tb + $&ramp_s + $&hold_s
let td = tc + $&ramp_s + $&hold_s

* trip points: vctrl where each flag changes during its own ramp
meas tran tlo when v(lo)=$&half fall=1 td=$&ta
meas tran tslo when v(slo)=$&half fall=1 td=$&tb
meas tran tshi when v(shi)=$&half rise=1 td=$&tc
meas tran thi when v(hi)=$&half rise=1 td=$&td
meas tran vmon_lo_v find v(vc) at=$&tlo
meas tran vmon_slo_v find v(vc) at=$&tslo
meas tran vmon_shi_v find v(vc) at=$&tshi
meas tran vmon_hi_v find v(vc) at=$&thi
let vmon_lo_off_mv = (vmon_lo_v - 2 * vddv / 7) * 1000
let vmon_slo_off_mv = (vmon_slo_v - 2.5 * vddv / 7) * 1000
let vmon_shi_off_mv = (vmon_shi_v - 4.5 * vddv / 7) * 1000
let vmon_hi_off_mv = (vmon_hi_v - 5 * vddv / 7) * 1000
let offs = vector(4)
let offs[0] = abs(vmon_lo_off_mv)
let offs[1] = abs(vmon_slo_off_mv)
let offs[2] = abs(vmon_shi_off_mv)
let offs[3] = abs(vmon_hi_off_mv)
let vmon_off_max_mv = vecmax(offs)

* flags at both ends of each ramp: (lo slo shi hi) expected 1100 0100 0000 0010 0011
let e0 = ta
let e1 = ta + $&ramp_s - 0.2n
let e2 = tb + $&ramp_s - 0.2n
let e3 = tc + $&ramp_s - 0.2n
let e4 = td + $&ramp_s - 0.2n
meas tran lo_a find v(lo) at=$&e0
meas tran slo_a find v(slo) at=$&e0
meas tran shi_a find v(shi) at=$&e0
meas tran hi_a find v(hi) at=$&e0
meas tran lo_b find v(lo) at=$&e1
meas tran slo_b find v(slo) at=$&e1
meas tran shi_b find v(shi) at=$&e1
meas tran hi_b find v(hi) at=$&e1
meas tran lo_c find v(lo) at=$&tb
meas tran slo_c find v(slo) at=$&tb
meas tran lo_d find v(lo) at=$&e2
meas tran slo_d find v(slo) at=$&e2
meas tran shi_d find v(shi) at=$&e2
meas tran hi_d find v(hi) at=$&e2
meas tran shi_e find v(shi) at=$&tc
meas tran hi_e find v(hi) at=$&tc
meas tran lo_f find v(lo) at=$&e3
meas tran slo_f find v(slo) at=$&e3
meas tran shi_f find v(shi) at=$&e3
meas tran hi_f find v(hi) at=$&e3
meas tran shi_g find v(shi) at=$&td
meas tran hi_g find v(hi) at=$&td
meas tran lo_h find v(lo) at=$&e4
meas tran slo_h find v(slo) at=$&e4
meas tran shi_h find v(shi) at=$&e4
meas tran hi_h find v(hi) at=$&e4
let ok_a = (lo_a gt half) * (slo_a gt half) * (shi_a lt half) * (hi_a lt half)
let ok_b = (lo_b lt half) * (slo_b gt half) * (shi_b lt half) * (hi_b lt half)
let ok_c = (lo_c lt half) * (slo_c gt half)
let ok_d = (lo_d lt half) * (slo_d lt half) * (shi_d lt half) * (hi_d lt half)
let ok_e = (shi_e lt half) * (hi_e lt half)
let ok_f = (lo_f lt half) * (slo_f lt half) * (shi_f gt half) * (hi_f lt half)
let ok_g = (shi_g gt half) * (hi_g lt half)
let ok_h = (lo_h lt half) * (slo_h lt half) * (shi_h gt half) * (hi_h gt half)
let vmon_ok = ok_a * ok_b * ok_c * ok_d * ok_e * ok_f * ok_g * ok_h
echo "vmon_lo_v = $&vmon_lo_v"
echo "vmon_slo_v = $&vmon_slo_v"
echo "vmon_shi_v = $&vmon_shi_v"
echo "vmon_hi_v = $&vmon_hi_v"
echo "vmon_lo_off_mv = $&vmon_lo_off_mv"
echo "vmon_slo_off_mv = $&vmon_slo_off_mv"
echo "vmon_shi_off_mv = $&vmon_shi_off_mv"
echo "vmon_hi_off_mv = $&vmon_hi_off_mv"
echo "vmon_off_max_mv = $&vmon_off_max_mv"
echo "vmon_ok = $&vmon_ok"
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
.end
