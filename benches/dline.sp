* gastrel bench dline: tuning curve of every band of the delay line inside the control window
* Host clock, 50 % duty (ideal pulse, 20 ps edges) -> kit INVx4 -> 1 fF -> dline (S0..S5). Its period
* follows the delay being measured, near the locked condition (a stage ~T/4, full swings at every
* tap): T = max(625 ps, 1.3 x the previous point's delay); with a fixed 1.6 GHz the slow bands'
* taps stop swinging rail to rail and the first pulse of a run dies in the line.
* The real bias turns vctrl (the stimulus: an ideal source) into vbn/vbp; its ibias feeds a 2-fin
* diode NMOS standing for the charge pump's. Every tap d0..d4 carries alike: two tap-buffer inputs
* (tapload: the PFD/sampler inputs, real or dummy) and one regenerator input (its two chains'
* sonand2 gates, cg = 1, outputs with their wire load); the next stage's input is in dline.
* Sweep: 8 bands x 6 vctrl points (window ends 0.2 V and vdd - 0.2 V, quarter points, and
* vdd/2 +- 25 mV for K_DL). Delay = d0 rise -> d4 rise (the PFD's edges), second edge of the run.
* Prints f_low_ghz, f_high_ghz, overlap_min_pct, k_dl_b0..b7 (ps/V), dly_bN_lo_ps, dly_bN_hi_ps;
* writes dline_tuning.txt (vctrl and delay of every band) for benches/plot_dline.py.
.include ../blocks/dline.sp

* the bias's beta multiplier and the floating band plates make Newton's op stall without a shunt
.option rshunt=1e10

.param vc=0.35 bnd=0 tper=625p
.param b2={floor(bnd/4)} b1={floor(bnd/2)-2*floor(bnd/4)} b0={bnd-2*floor(bnd/2)}

vdd vdd 0 {vdd}
vctl vctrl 0 {vc}
vbd2 band2 0 {b2*vdd}
vbd1 band1 0 {b1*vdd}
vbd0 band0 0 {b0*vdd}

* host clock: the INVx4 inverts, so the source starts high and the taps start low
vck cksrc 0 pulse({vdd} 0 20p 20p 20p {tper/2-20p} {tper})
xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R
Cin ckin 0 1f

xbias vctrl vbn vbp ibias vdd 0 bias
Ncp ibias ibias 0 0 nmos_lvt l=20n nfin=2

xline ckin d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd 0 dline

xl0a d0 vdd 0 tapload
xl0b d0 vdd 0 tapload
xr0a d0 vdd r0ap r0an vdd 0 sonand2
Cr0ap r0ap 0 {cwire*wscale}
Cr0an r0an 0 {1f*wscale}
xr0b d0 vdd r0bp r0bn vdd 0 sonand2
Cr0bp r0bp 0 {cwire*wscale}
Cr0bn r0bn 0 {1f*wscale}
xl1a d1 vdd 0 tapload
xl1b d1 vdd 0 tapload
xr1a d1 vdd r1ap r1an vdd 0 sonand2
Cr1ap r1ap 0 {cwire*wscale}
Cr1an r1an 0 {1f*wscale}
xr1b d1 vdd r1bp r1bn vdd 0 sonand2
Cr1bp r1bp 0 {cwire*wscale}
Cr1bn r1bn 0 {1f*wscale}
xl2a d2 vdd 0 tapload
xl2b d2 vdd 0 tapload
xr2a d2 vdd r2ap r2an vdd 0 sonand2
Cr2ap r2ap 0 {cwire*wscale}
Cr2an r2an 0 {1f*wscale}
xr2b d2 vdd r2bp r2bn vdd 0 sonand2
Cr2bp r2bp 0 {cwire*wscale}
Cr2bn r2bn 0 {1f*wscale}
xl3a d3 vdd 0 tapload
xl3b d3 vdd 0 tapload
xr3a d3 vdd r3ap r3an vdd 0 sonand2
Cr3ap r3ap 0 {cwire*wscale}
Cr3an r3an 0 {1f*wscale}
xr3b d3 vdd r3bp r3bn vdd 0 sonand2
Cr3bp r3bp 0 {cwire*wscale}
Cr3bn r3bn 0 {1f*wscale}
xl4a d4 vdd 0 tapload
xl4b d4 vdd 0 tapload
xr4a d4 vdd r4ap r4an vdd 0 sonand2
Cr4ap r4ap 0 {cwire*wscale}
Cr4an r4an 0 {1f*wscale}
xr4b d4 vdd r4bp r4bn vdd 0 sonand2
Cr4bp r4bp 0 {cwire*wscale}
Cr4bn r4bn 0 {1f*wscale}

.control
set num_threads=1
let vddv = @vdd[dc]
let vhalf = vddv/2
let lo = 0.2
let hi = vddv - 0.2
* vctrl points of every band, in the order run
set vlist = ( )
let p0 = lo
let p1 = lo + 0.25*(hi - lo)
let p2 = vhalf - 0.025
let p3 = vhalf + 0.025
let p4 = lo + 0.75*(hi - lo)
let p5 = hi
set vlist = ( $&p0 $&p1 $&p2 $&p3 $&p4 $&p5 )
set dlist = ( )
* each point is < 1.6 x the point before: period and stop time from the point before
set dprev = 0.6e-9
foreach bd 0 1 2 3 4 5 6 7
  foreach v $vlist
    alterparam vc = $v
    alterparam bnd = $bd
    let tp = 1.3*$dprev
    if tp < 625e-12
      let tp = 625e-12
    end
    alterparam tper = $&tp
    reset
    let tstop = 0.2e-9 + tp + 2.2*$dprev
    tran 1p $&tstop
    meas tran dd trig v(d0) val=$&vhalf rise=2 targ v(d4) val=$&vhalf rise=2
    let dps = dd*1e12
    set dlist = ( $dlist $&dps )
    set dprev = "$&dd"
  end
end

setplot new
let pt = vector(48)
let dly = vector(48)
let vcs = vector(48)
let k = 0
foreach d $dlist
  let dly[k] = $d
  let k = k + 1
end
let k = 0
foreach bd 0 1 2 3 4 5 6 7
  foreach v $vlist
    let vcs[k] = $v
    let k = k + 1
  end
end
* per band: delay at the window's ends and K_DL at mid-window (ps, ps/V)
let blo = vector(8)
let bhi = vector(8)
let kdl = vector(8)
let b = 0
while b < 8
  let i0 = 6*b
  let blo[b] = vecmin(dly[i0, i0 + 5])
  let bhi[b] = vecmax(dly[i0, i0 + 5])
  let kdl[b] = (dly[i0 + 3] - dly[i0 + 2])/0.05
  let b = b + 1
end
let f_low = 1000/vecmax(bhi)
let f_high = 1000/vecmin(blo)
let ovmin = 1000
let b = 0
while b < 7
  let r1 = bhi[b] - blo[b]
  let r2 = bhi[b + 1] - blo[b + 1]
  let rn = r1
  if r2 < r1
    let rn = r2
  end
  let ov = 100*(bhi[b] - blo[b + 1])/rn
  if ov < ovmin
    let ovmin = ov
  end
  let b = b + 1
end
echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_min_pct = $&ovmin"
foreach bd 0 1 2 3 4 5 6 7
  let x = kdl[$bd]
  echo "k_dl_b{$bd} = $&x"
end
foreach bd 0 1 2 3 4 5 6 7
  let x = blo[$bd]
  let y = bhi[$bd]
  echo "dly_b{$bd}_lo_ps = $&x"
  echo "dly_b{$bd}_hi_ps = $&y"
end
set wr_singlescale
set wr_vecnames
wrdata dline_tuning.txt vcs dly
.endc
.end
