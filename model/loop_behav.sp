* gastrel behavioural loop: delay line, phase detector and pump as sources, to learn the loop gain and the
* time step before the transistor loop. Phase-domain law of the loop:
*   e[k+1] = (1 - g) e[k],   g = K_DL * I_CP / C_loop   (K_DL: d(delay S1-S4)/d(vctrl))
* Each half-stage of the line is a ramp node charged or discharged by a current Ihalf(vctrl) and clamped to
* the rails; it crosses vdd/2 after C_h*(vdd/2)/Ihalf, so the line delay S1-S4 (eight halves) is
*   D(vctrl) = D0 * (1 + kd*(vctrl - vmid))      with D0 = 8*C_h*(vdd/2)/Ihalf(vmid)
* The phase detector is a reset-type PFD of XSPICE flip-flops with a reset delay; the pump is a current
* Icp*(up - dn) into C_loop.
.param vdd=0.7 T=312.5p vmid=0.35
.param D0={T} kd=0.8 Ch=1f
.param Icp=110u Cloop=0.5p trst=25p
.param vc0={vmid + 0.10/0.8}
* K_DL = D0*kd = 250 ps/V here (about 450 ps/V on the transistor line at one period of 3.2 GHz);
* g = 250e-12 * 110e-6 / 0.5e-12 = 0.055 (0.1 with the line's K_DL): a pump of about a hundred uA on a
* 0.5 pF loop capacitor (a 1.5 uA pump on 2 pF gives g = 2e-4, a loop that never settles in a simulation).

vdd vdd 0 {vdd}
vck ckr 0 pulse(0 {vdd} 50p 10p 10p {T/2-10p} {T})

* one half-stage: an inverting ramp with a delay of D/8 at the given vctrl
.subckt half in out vc vdd
.param Ih0={8*Ch*(vdd/2)/D0}
Bi out 0 I = {Ih0}/(1 + {kd}*(v(vc) - {vmid})) * tanh((v(in) - {vdd/2})/0.01)
+ * (v(in) > {vdd/2} ? (v(out) > 0 ? 1 : 0) : (v(out) < {vdd} ? 1 : 0))
Ch out 0 {Ch}
Rl out 0 1G
.ends half
.subckt stage in out vc vdd
x1 in m vc vdd half
x2 m out vc vdd half
.ends stage

xs0 ckr d0 vctrl vdd stage
xs1 d0 d1 vctrl vdd stage
xs2 d1 d2 vctrl vdd stage
xs3 d2 d3 vctrl vdd stage
xs4 d3 d4 vctrl vdd stage

* reset-type PFD: up is set by fb (d4 early: lengthen), dn by ref (d0 early: shorten)
aadc [d0 d4] [dref dfb] adc1
.model adc1 adc_bridge(in_low={vdd/2-0.01} in_high={vdd/2+0.01} rise_delay=1e-12 fall_delay=1e-12)
aone one pu
.model pu d_pullup(load=1e-15)
aup one dfb rst_dummy_s rst dup dup_b dff1
adn one dref rst_dummy_s rst ddn ddn_b dff1
.model dff1 d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
azero rst_dummy_s lo
.model lo d_pulldown(load=1e-15)
aand [dup ddn] rst and1
.model and1 d_and(rise_delay={trst} fall_delay=1e-12)
adac [dup ddn] [up dn] dac1
.model dac1 dac_bridge(out_low=0 out_high={vdd} t_rise=5p t_fall=5p)

* pump and loop capacitor
Bcp 0 vctrl I = {Icp}*(v(up) - v(dn))/{vdd}
Cl vctrl 0 {Cloop}
.ic v(vctrl)={vc0}

.tran 1p 30n uic
.control
set num_threads=1
run
wrdata loop_behav.dat v(d0) v(d4) v(vctrl)
.endc
.end
