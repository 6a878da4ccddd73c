* gastrel bench rx: the receiver's duty trim (range, worst step, monotonic) at 3.2 and 1.6 GHz, the
* code that brings a 40 % input to 50 %, and a band change while the trim stage's node rises.
* Host clock: ideal pulse, 20 ps edges, 40 % duty at ckin (the source is 60 %: the INVx4 inverts)
* -> kit INVx4 -> 1 fF -> rx. The real bias turns vctrl (an ideal source, mid-window vdd/2) into
* vbn / vbp; its ibias feeds a 2-fin diode NMOS standing for the pump's. Neighbours: ckr drives the
* line's first stage (dl_stage, its output with 1 fF), ckf drives div8, each net 1 fF of wire.
* Band: 0 at 3.2 GHz (the line's shortest band is near T/4 = 78 ps) and 7 at 1.6 GHz (T/4 = 156 ps).
* Codes: -63 -32 -31 -16 -15 -1 0 1 15 16 31 32 63 (coarse set plus the steps at the major carries);
* c > 0 sets trim_up = c, c < 0 sets trim_dn = -c. Duty = ckr high time / T, third cycle.
* Prints, per frequency (_32, _16): rx_range_pos_pct, rx_range_neg_pct (duty at +-63 against code 0,
* % of T), rx_step_max_pct (largest duty step between neighbouring codes measured), rx_monotonic,
* rx_duty0_pct (code 0), rx_code_40 (code interpolated to 50 % duty; 99 when 50 % is out of range).
* Glitch case, 3.2 GHz, code 0: rx_on falls at 1.5 ns, band goes 0 -> 7 while t1 rises (time taken
* from the sweep run), rx_on rises at 3.5 ns. rx_ckf_extra_edges = ckf rising edges minus ckin
* falling edges (ckf follows x, which follows ckin inverted) over the run; rx_gate_runt = ckr high
* pulses shorter than 40 % of T.
.option rshunt=1e10
.param per=312.5p bnd=0 tb=2.5n glitch=0
.param b2={floor(bnd/4)} b1={floor(bnd/2)-2*floor(bnd/4)} b0={bnd-2*floor(bnd/2)}
vdd vdd 0 {vdd}
vctl vctrl 0 {vdd/2}
vck cksrc 0 pulse({vdd} 0 20p 20p 20p {0.4*per-20p} {per})
xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R
Cin ckin 0 {1f*wscale}
* band: static, or (glitch = 1) from 0 to 7 at tb
vbd2 band2 0 pwl(0 {b2*vdd} {tb} {b2*vdd} {tb+20p} {(b2+glitch*(1-b2))*vdd})
vbd1 band1 0 pwl(0 {b1*vdd} {tb} {b1*vdd} {tb+20p} {(b1+glitch*(1-b1))*vdd})
vbd0 band0 0 pwl(0 {b0*vdd} {tb} {b0*vdd} {tb+20p} {(b0+glitch*(1-b0))*vdd})
vrxon rx_on 0 pwl(0 {vdd} 1.5n {vdd} 1.52n {vdd*(1-glitch)} 3.5n {vdd*(1-glitch)} 3.52n {vdd})
vu5 tu5 0 0
vu4 tu4 0 0
vu3 tu3 0 0
vu2 tu2 0 0
vu1 tu1 0 0
vu0 tu0 0 0
vd5 td5 0 0
vd4 td4 0 0
vd3 td3 0 0
vd2 td2 0 0
vd1 td1 0 0
vd0 td0 0 0
xbias vctrl vbn vbp ibias vdd 0 bias
Ncp ibias ibias 0 0 nmos_lvt l=20n nfin=2
xrx ckin rx_on tu5 tu4 tu3 tu2 tu1 tu0 td5 td4 td3 td2 td1 td0 vbn vbp band2 band1 band0 ckf ckr vdd 0 rx
Cckr ckr 0 {1f*wscale}
Cckf ckf 0 {1f*wscale}
xs0 ckr d0 band2 band1 band0 vbn vbp vdd 0 dl_stage
Cd0 d0 0 {1f*wscale}
vrst rst_n 0 {vdd}
xdiv ckf rst_n lclk vdd 0 div8
Cl lclk 0 3f
.control
set num_threads=1
let codes = vector(13)
let codes[0] = -63
let codes[1] = -32
let codes[2] = -31
let codes[3] = -16
let codes[4] = -15
let codes[5] = -1
let codes[6] = 0
let codes[7] = 1
let codes[8] = 15
let codes[9] = 16
let codes[10] = 31
let codes[11] = 32
let codes[12] = 63
let duty = vector(13)
set tbstr = "2.5e-9"
foreach f 32 16
  if $f = 32
    alterparam per=312.5p
    alterparam bnd=0
    let tper = 312.5e-12
  else
    alterparam per=625p
    alterparam bnd=7
    let tper = 625e-12
  end
  reset
  let k = 0
  while k < 13
    let c = codes[k]
    let up = c * (c gt 0)
    let dn = -c * (c lt 0)
    let vv = 0
    * the trim bits, binary, vdd for 1
    let u0 = (up - 2*floor(up/2))
    let u1 = (floor(up/2) - 2*floor(up/4))
    let u2 = (floor(up/4) - 2*floor(up/8))
    let u3 = (floor(up/8) - 2*floor(up/16))
    let u4 = (floor(up/16) - 2*floor(up/32))
    let u5 = floor(up/32)
    let d0 = (dn - 2*floor(dn/2))
    let d1 = (floor(dn/2) - 2*floor(dn/4))
    let d2 = (floor(dn/4) - 2*floor(dn/8))
    let d3 = (floor(dn/8) - 2*floor(dn/16))
    let d4 = (floor(dn/16) - 2*floor(dn/32))
    let d5 = floor(dn/32)
    tran 1p 0.1n
    let vs = v(vdd)[0]
    let a0 = u0*vs
    let a1 = u1*vs
    let a2 = u2*vs
    let a3 = u3*vs
    let a4 = u4*vs
    let a5 = u5*vs
    let e0 = d0*vs
    let e1 = d1*vs
    let e2 = d2*vs
    let e3 = d3*vs
    let e4 = d4*vs
    let e5 = d5*vs
    alter vu0 = $&a0
    alter vu1 = $&a1
    alter vu2 = $&a2
    alter vu3 = $&a3
    alter vu4 = $&a4
    alter vu5 = $&a5
    alter vd0 = $&e0
    alter vd1 = $&e1
    alter vd2 = $&e2
    alter vd3 = $&e3
    alter vd4 = $&e4
    alter vd5 = $&e5
    let tstop = 4*tper + 0.3n
    tran 1p $&tstop
    let vh = v(vdd)[0]/2
    meas tran tr when v(ckr)=$&vh rise=3
    meas tran tf when v(ckr)=$&vh fall=3
    let hi = tf - tr
    if hi lt 0
      let hi = hi + tper
    end
    let duty[k] = 100*hi/tper
    if $f = 32
      if c = 0
        meas tran tt1 when v(xrx.t1)=$&vh rise=3
        let tbgv = tt1 + 5*tper - 10p
        set tbstr = "$&tbgv"
      end
    end
    let dk = duty[k]
    echo "rx code $&c duty $&dk"
    let k = k + 1
  end
  * ranges against code 0, steps between neighbouring codes, monotonic
  let rpos = duty[12] - duty[6]
  let rneg = duty[6] - duty[0]
  let smax = abs(duty[2]-duty[1])
  let s = abs(duty[4]-duty[3])
  if s gt smax
    let smax = s
  end
  let s = abs(duty[6]-duty[5])
  if s gt smax
    let smax = s
  end
  let s = abs(duty[7]-duty[6])
  if s gt smax
    let smax = s
  end
  let s = abs(duty[9]-duty[8])
  if s gt smax
    let smax = s
  end
  let s = abs(duty[11]-duty[10])
  if s gt smax
    let smax = s
  end
  let mono = 1
  let inc = 1
  if duty[12] lt duty[0]
    let inc = -1
  end
  let k = 1
  while k < 13
    if (inc*(duty[k] - duty[k-1])) le 0
      let mono = 0
    end
    let k = k + 1
  end
  * code for 50 % duty: linear between the two measured codes around it
  let c50 = 99
  let k = 1
  while k < 13
    let lo = duty[k-1] - 50
    let hi2 = duty[k] - 50
    if (lo*hi2) le 0
      let c50 = codes[k-1] + (codes[k]-codes[k-1])*(0-lo)/(hi2-lo)
    end
    let k = k + 1
  end
  let c50 = floor(c50 + 0.5)
  let d0p = duty[6]
  echo "rx_range_pos_pct_$f = $&rpos"
  echo "rx_range_neg_pct_$f = $&rneg"
  echo "rx_step_max_pct_$f = $&smax"
  echo "rx_monotonic_$f = $&mono"
  echo "rx_duty0_pct_$f = $&d0p"
  echo "rx_code_40_$f = $&c50"
end
* glitch case, 3.2 GHz, band 0 -> 7 while t1 rises, rx_on low around it
alterparam per=312.5p
alterparam bnd=0
alterparam glitch=1
alterparam tb=$tbstr
reset
alter vu0 = 0
alter vu1 = 0
alter vu2 = 0
alter vu3 = 0
alter vu4 = 0
alter vu5 = 0
alter vd0 = 0
alter vd1 = 0
alter vd2 = 0
alter vd3 = 0
alter vd4 = 0
alter vd5 = 0
tran 1p 5n
let vh = v(vdd)[0]/2
let tper = 312.5e-12
let n = length(time)
let bf = v(ckf) gt vh
let bi = v(ckin) gt vh
let bc = v(ckr) gt vh
let nf = 0
let ni = 0
let runt = 0
let trise = -1
let i = 1
while i < n
  if bf[i] gt bf[i-1]
    let nf = nf + 1
  end
  if bi[i] lt bi[i-1]
    let ni = ni + 1
  end
  if bc[i] gt bc[i-1]
    let trise = time[i]
  end
  if bc[i] lt bc[i-1]
    if trise gt 0
      if (time[i] - trise) lt 0.4*tper
        let runt = runt + 1
      end
    end
  end
  let i = i + 1
end
let extra = nf - ni
echo "rx_glitch_band_time_s = $tbstr"
echo "rx_ckf_extra_edges = $&extra"
echo "rx_gate_runt = $&runt"
.endc
