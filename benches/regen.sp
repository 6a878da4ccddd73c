* gastrel bench regen: one regenerator with its real neighbours
.include ../blocks/regen.sp
.option rshunt=1e10

.param T=312.5p tq=1n t1=3.05n b1=0 b0=0
.param qs=5f tauA=20p tauB=5p

vdd  vdd  0 {vdd}
vddr vddr 0 {vdd}
* host clock (idles high: ck = not source): four cycles with cg = 0, a gap (ck low for good),
* then the enabled clock
* Each frequency runs cg = 0, the enable, steady cycles, a cg strike and the chain strikes
vh1 h1 0 pulse({vdd} 0 {tq} 20p 20p {T/2-20p} {T} 4)
vh2 cksrc h1 pulse(0 {-vdd} {t1} 20p 20p {T/2-20p} {T})
xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R
Cin  ckin 0 1f
* line: bias at mid-window vctrl, the stage that makes ck, and the next stage on the tap
vctl vctrl 0 {vdd/2}
vb2  bd2 0 0
vb1  bd1 0 {b1*vdd}
vb0  bd0 0 {b0*vdd}
xbias vctrl vbn vbp ibias vdd 0 bias
Rib  ibias 0 {150k*rscale}
xs1  ckin ck bd2 bd1 bd0 vbn vbp vdd 0 dl_stage
xs2  ck   d2 bd2 bd1 bd0 vbn vbp vdd 0 dl_stage
Cck  ck 0 {1f*wscale}
Cd2  d2 0 {1f*wscale}
Cvn  vbn 0 {1f*wscale}
Cvp  vbp 0 {1f*wscale}
xtl1 ck vdd 0 tapload
xtl2 ck vdd 0 tapload
* cg from the logic (static level, changes only in the gap)
vcg  cg 0 pwl(0 0 {t1-T} 0 {t1-T+20p} {vdd})
Ccg  cg 0 {1f*wscale}

xreg ck cg rclk vddr 0 regen
Cl   rclk 0 {64*cpin + 104*cwire*wscale}

* strikes on the local cg net: I = Q/(tA-tB) (exp(-t/tA) - exp(-t/tB)), as two exp sources
* raise (cg low, ck high in the third hold cycle)
.param ipk={qs/(tauA-tauB)} tsu={tq+2*T+T/4+120p} tsd={t1+8*T+T/4+120p}
ius1 0 xreg.cgl exp(0 {ipk} {tsu} {tauB} 1 1)
ius2 xreg.cgl 0 exp(0 {ipk} {tsu} {tauA} 1 1)
* pull down (cg high, ck high in the ninth enabled cycle)
ids1 xreg.cgl 0 exp(0 {ipk} {tsd} {tauB} 1 1)
ids2 0 xreg.cgl exp(0 {ipk} {tsd} {tauA} 1 1)

* strikes on chain 1's nets between leaves, one an enabled cycle from the eleventh; up: into the
* net from the regenerator's supply, down: out of the net to vss (the pair sums to the pulse)
.param th={t1+T/4+120p} tl={t1+3*T/4+120p}
ip1a vddr xreg.p1 exp(0 {ipk} {th+10*T} {tauB} 1 1)
ip1b xreg.p1 vddr exp(0 {ipk} {th+10*T} {tauA} 1 1)
in1a xreg.n1 0 exp(0 {ipk} {tl+11*T} {tauB} 1 1)
in1b 0 xreg.n1 exp(0 {ipk} {tl+11*T} {tauA} 1 1)
iona xreg.on 0 exp(0 {ipk} {th+12*T} {tauB} 1 1)
ionb 0 xreg.on exp(0 {ipk} {th+12*T} {tauA} 1 1)
iopa vddr xreg.op exp(0 {ipk} {tl+13*T} {tauB} 1 1)
iopb xreg.op vddr exp(0 {ipk} {tl+13*T} {tauA} 1 1)
* junctions of the struck diffusions (the cards carry no junction current): saturation current
* 1e-4 A/m2 (BSIM-CMG's JSS default, unset in the cards) on 27 nm x 34 nm a fin (fin pitch, gate
* pitch less gate length), as the strike bench; area in fins of PMOS (p1, op) or NMOS (n1, on)
.model djunc d(is=9.18e-20 n=1 cjo=0)
dp1 xreg.p1 vddr djunc area=4
dn1 0 xreg.n1 djunc area=7
dop xreg.op vddr djunc area=10
don 0 xreg.on djunc area=3

.control
set num_threads=1
let nrun = 0
foreach per 312.5e-12 625e-12
  alterparam T = $per
  alterparam t1 = {1n + 4*$per + 0.8n}
  if $per > 400e-12
    alterparam b1 = 1
    alterparam b0 = 1
  end
  reset
  let tper = $per
  let tt1 = 1e-9 + 4*tper + 0.8e-9
  let tstop = tt1 + 16*tper
  tran 1p $&tstop
  let vd = v(vdd)[0]
  let half = vd/2
  let v20 = 0.2*vd
  let v80 = 0.8*vd
  let fghz = 1e-9/tper
  echo "regen_freq_ghz = $&fghz"
  * 1. cg = 0: rclk stays low, strike included
  let tend0 = tt1 - tper/2
  meas tran rclk_hold max v(rclk) from=0 to=$&tend0
  let thold = 1e-9 + 4*tper
  meas tran cg_hold max v(xreg.cgl) from=0 to=$&thold
  let hold_mv = floor(rclk_hold*1e5 + 0.5)/100
  let cgrise_mv = cg_hold*1000
  echo "regen_cg0_rclk_max_mv = $&hold_mv"
  echo "regen_cgstrike_cg_rise_mv = $&cgrise_mv"
  * 2. the first pulse after enabling
  let tw = tt1 - tper/4
  meas tran wfirst trig v(rclk) val=$&half td=$&tw rise=1 targ v(rclk) val=$&half td=$&tw fall=1
  let first_pct = 100*wfirst/tper
  echo "regen_first_pulse_pct = $&first_pct"
  * 3. steady cycles: the fifth enabled cycle; power over cycles 4..8
  meas tran tpr trig v(ck) val=$&half td=$&tw rise=5 targ v(rclk) val=$&half td=$&tw rise=5
  meas tran tpf trig v(ck) val=$&half td=$&tw fall=5 targ v(rclk) val=$&half td=$&tw fall=5
  meas tran sr trig v(rclk) val=$&v20 td=$&tw rise=5 targ v(rclk) val=$&v80 td=$&tw rise=5
  meas tran sf trig v(rclk) val=$&v80 td=$&tw fall=5 targ v(rclk) val=$&v20 td=$&tw fall=5
  meas tran wck trig v(ck) val=$&half td=$&tw rise=5 targ v(ck) val=$&half td=$&tw fall=5
  meas tran wrc trig v(rclk) val=$&half td=$&tw rise=5 targ v(rclk) val=$&half td=$&tw fall=5
  meas tran ckr trig v(ck) val=$&v20 td=$&tw rise=5 targ v(ck) val=$&v80 td=$&tw rise=5
  meas tran tp1 when v(ck)=$&half td=$&tw rise=4
  meas tran tp2 when v(ck)=$&half td=$&tw rise=8
  meas tran ireg avg i(vddr) from=$&tp1 to=$&tp2
  let tpr_ps = tpr*1e12
  let tpf_ps = tpf*1e12
  let slew_ps = sr*1e12
  if sf > sr
    let slew_ps = sf*1e12
  end
  let dist_pct = 100*(wrc - wck)/tper
  let p_uw = -ireg*vd*1e6
  let ck_slew_ps = ckr*1e12
  echo "regen_ck_slew_ps = $&ck_slew_ps"
  echo "regen_tpr_ps = $&tpr_ps"
  echo "regen_tpf_ps = $&tpf_ps"
  echo "regen_slew_ps = $&slew_ps"
  echo "regen_duty_dist_pct = $&dist_pct"
  echo "regen_power_uw = $&p_uw"
  * 4. strike pulling cg down while rclk is high (ninth enabled cycle): its rclk edges against
  *    the eighth cycle's, one period earlier
  let ts0 = tt1 + 8*tper + tper/4 + 120e-12
  let ts1 = ts0 + 60e-12
  meas tran cg_min min v(xreg.cgl) from=$&ts0 to=$&ts1
  meas tran r8 when v(rclk)=$&half td=$&tw rise=8
  meas tran r9 when v(rclk)=$&half td=$&tw rise=9
  meas tran f8 when v(rclk)=$&half td=$&tw fall=8
  meas tran f9 when v(rclk)=$&half td=$&tw fall=9
  let sh_r = abs(r9 - r8 - tper)
  let sh_f = abs(f9 - f8 - tper)
  let sh_ps = sh_r*1e12
  if sh_f > sh_r
    let sh_ps = sh_f*1e12
  end
  let sh_ps = floor(sh_ps*1000 + 0.5)/1000
  let cgdip_mv = (vd - cg_min)*1000
  echo "regen_cgstrike_cg_dip_mv = $&cgdip_mv"
  echo "regen_cgstrike_rclk_shift_ps = $&sh_ps"
  * 5. chain strikes: each cycle's first rise and fall after the previous fall's place + T/10,
  *    against the eighth cycle's edges moved on by whole periods
  let nbad = 0
  let shmax = 0
  let c = 10
  while c < 15
    let tdc = f8 + (c - 8)*tper + tper/10
    meas tran rc when v(rclk)=$&half rise=1 td=$&tdc
    meas tran fc when v(rclk)=$&half fall=1 td=$&tdc
    let er = abs(rc - r8 - (c - 7)*tper)
    let ef = abs(fc - f8 - (c - 7)*tper)
    if er > tper/10
      let nbad = nbad + 1
    end
    if ef > tper/10
      let nbad = nbad + 1
    end
    if er > shmax
      let shmax = er
    end
    if ef > shmax
      let shmax = ef
    end
    let c = c + 1
  end
  let shmax_ps = floor(shmax*1e15 + 0.5)/1000
  echo "regen_strike_bad = $&nbad"
  echo "regen_strike_shift_ps = $&shmax_ps"
end
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
.end
