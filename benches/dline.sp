* gastrel bench dline: tuning, loop gain and duty shift of every band
.include ../blocks/dline.sp

* the bias's beta multiplier and the floating band plates make Newton's op stall without a shunt
.option rshunt=1e10
.csparam cs = {cscale}

.param vc=0.35 bnd=0 tper=625p dut=0
.param b2={floor(bnd/4)} b1={floor(bnd/2)-2*floor(bnd/4)} b0={bnd-2*floor(bnd/2)}

vdd vdd 0 {vdd}
vctl vctrl 0 {vc}
vbd2 band2 0 {b2*vdd}
vbd1 band1 0 {b1*vdd}
vbd0 band0 0 {b0*vdd}

* host clock: the INVx4 inverts, so the source starts high and the taps start low
* The period follows the delay measured, since at a fixed 1.6 GHz the slow bands' first pulse dies
vck cksrc 0 pulse({vdd} 0 20p 20p 20p {tper/2-20p+dut*tper} {tper})
xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R
Cin ckin 0 1f

xbias vctrl vbn vbp ibias vdd 0 bias
vib ibias ibx 0
Ncp ibx ibx 0 0 nmos_lvt l=20n nfin=2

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
* vctrl points of every band, in the order run: search threshold vs_lo, vdd/2 -+ 25 mV (K_DL),
* search threshold vs_hi (the rows read no point at the window ends)
let p1 = 2.5*vddv/7
let p2 = vhalf - 0.025
let p3 = vhalf + 0.025
let p4 = 4.5*vddv/7
set vlist = ( $&p1 $&p2 $&p3 $&p4 )
set vhs = "$&vhalf"
set dlist = ( )
set slist = ( )
set ib = 0
set csv = "$&cs"

* sweep each band from the short end up: every point is < 1.6 x the point before, so the
* period and stop time come from the point before; a band's first point takes them from the band
* before's first point (band 0 from 0.48 ns), since a band is < 1.6 x the band before (at ss -40 C
* band 7 is 775 ps at vs_lo, beyond a run sized from 0.48 ns)
* After each band's sweep, a duty run at a locked-like point: vdd/2, T = the band's delay there.
* The stages stretch a duty error that enters them, so the shift is read at d0 = 50 %. Band 0 runs
* twice, with a 50 % host clock and with its high time corrected by d0's error, which gives d0's
* duty and the shift against the correction; later bands run once with the correction carried
* over, and their shift is moved to d0 = 50 % along band 0's slope.
echo "dline: sweep of 8 bands x 4 vctrl points, then a duty run a band"
set dcor = 0
set dband = 0.48e-9
foreach bd 0 1 2 3 4 5 6 7
  set dprev = $dband
  set k = 0
  foreach v $vlist
    alterparam vc = $v
    alterparam bnd = $bd
    alterparam dut = 0
    let tp = 1.3*$dprev
    if tp < 625e-12
      let tp = 625e-12
    end
    alterparam tper = $&tp
    reset
    let tstop = 0.2e-9 + tp + 1.6*$dprev
    * 2 ps gave the delays of 1 ps within 0.1 ps at tt, ss and ff
    tran 2p $&tstop
    meas tran dd trig v(d0) val=$vhs rise=2 targ v(d4) val=$vhs rise=2
    meas tran ibm avg i(vib) from=0.1n to=0.2n
    let dps = dd*1e12
    set dlist = ( $dlist $&dps )
    set dprev = "$&dd"
    set ib = "$&ibm"
    if $k = 0
      set dband = "$&dd"
    end
    if $k = 1
      set dm2 = "$&dd"
    end
    if $k = 2
      set dm3 = "$&dd"
    end
    let kn = $k + 1
    set k = "$&kn"
  end
  echo "dline: band $bd swept"

  let tpd = ($dm2 + $dm3)/2
  set tps = "$&tpd"
  alterparam vc = $vhs
  alterparam tper = $tps
  alterparam dut = $dcor
  reset
  let tstop = 0.2e-9 + 4.0*$tps
  tran 2p $&tstop
  meas tran ra trig v(d0) val=$vhs rise=3 targ v(d4) val=$vhs rise=3
  meas tran fa trig v(d0) val=$vhs fall=3 targ v(d4) val=$vhs fall=3
  meas tran ha trig v(d0) val=$vhs rise=3 targ v(d0) val=$vhs fall=3
  let sha = (fa - ra)/4/$tps*100
  let dua = ha/$tps*100
  if $bd = 0
    let dc = (50 - dua)/100
    set dcor = "$&dc"
    set sa = "$&sha"
    set da = "$&dua"
    alterparam dut = $dcor
    reset
    tran 2p $&tstop
    meas tran rb trig v(d0) val=$vhs rise=3 targ v(d4) val=$vhs rise=3
    meas tran fb trig v(d0) val=$vhs fall=3 targ v(d4) val=$vhs fall=3
    meas tran hb trig v(d0) val=$vhs rise=3 targ v(d0) val=$vhs fall=3
    let sha = (fb - rb)/4/$tps*100
    let dua = hb/$tps*100
    let gdu = (dua - $da)/(100*$dcor)
    let gsh = (sha - $sa)/(dua - $da)
    set gdus = "$&gdu"
    set gshs = "$&gsh"
  end
  let shz = sha + $gshs*(50 - dua)
  let dc = $dcor + (50 - dua)/100/$gdus
  set dcor = "$&dc"
  set slist = ( $slist $&shz )
  echo "dline: band $bd duty shift $&shz % of T a stage (d0 at $&dua %)"
end

setplot new
let dly = vector(32)
let vcs = vector(32)
let shf = vector(8)
let k = 0
foreach d $dlist
  let dly[k] = $d
  let k = k + 1
end
let k = 0
foreach d $slist
  let shf[k] = $d
  let k = k + 1
end
let k = 0
foreach bd 0 1 2 3 4 5 6 7
  foreach v $vlist
    let vcs[k] = $v
    let k = k + 1
  end
end

* per band: delay at the search thresholds, K_DL at vdd/2 (ps, ps/V)
let slo = vector(8)
let shi = vector(8)
let kdl = vector(8)
let ksmin = vector(8)
let ksmax = vector(8)
let b = 0
while b < 8
  let i0 = 4*b
  let slo[b] = dly[i0]
  let shi[b] = dly[i0 + 3]
  let kdl[b] = (dly[i0 + 2] - dly[i0 + 1])/0.05
  let ka = (dly[i0 + 1] - dly[i0])/(vcs[i0 + 1] - vcs[i0])
  let kb = (dly[i0 + 3] - dly[i0 + 2])/(vcs[i0 + 3] - vcs[i0 + 2])
  let ksmin[b] = kdl[b]
  let ksmax[b] = kdl[b]
  if ka < ksmin[b]
    let ksmin[b] = ka
  end
  if kb < ksmin[b]
    let ksmin[b] = kb
  end
  if ka > ksmax[b]
    let ksmax[b] = ka
  end
  if kb > ksmax[b]
    let ksmax[b] = kb
  end
  let b = b + 1
end

* loop gain g = K_DL*I_CP/C_loop, I_CP = 48 x ibias (the pump's mirror), C_loop = 500 fF
let icp = 48*abs($ib)
let cloop = 500e-15*$csv
let gsc = 1e-12*icp/cloop
let gb = kdl*gsc
let g_min = vecmin(gb)
let g_max = vecmax(gb)
let gs_min = vecmin(ksmin)*gsc
let gs_max = vecmax(ksmax)*gsc

* lock range and overlap of adjacent bands, at the search thresholds
let f_low = 1000/vecmax(shi)
let f_high = 1000/vecmin(slo)
let ovmin = 1000
let tumin = 1000
let b = 0
while b < 8
  let tu = 100*(shi[b] - slo[b])/(shi[b] + slo[b])
  if tu < tumin
    let tumin = tu
  end
  let b = b + 1
end
let b = 0
while b < 7
  let r1 = shi[b] - slo[b]
  let r2 = shi[b + 1] - slo[b + 1]
  let rn = r1
  if r2 < r1
    let rn = r2
  end
  let ov = 100*(shi[b] - slo[b + 1])/rn
  if ov < ovmin
    let ovmin = ov
  end
  let b = b + 1
end
let shw = vecmax(abs(shf))

* loop operating point: the band that the search keeps (the first whose search range holds T)
* and the vctrl there, at 3.2 and 1.6 GHz
let opbv = vector(2)
let opvv = vector(2)
let j = 0
foreach tg 312.5 625
  let opb = -1
  let opv = -1
  let b = 0
  while b < 8
    if opb < 0
      if slo[b] <= $tg
        if shi[b] >= $tg
          let opb = b
          let i = 4*b
          while i < 4*b + 3
            if dly[i] <= $tg
              if dly[i + 1] >= $tg
                let opv = vcs[i] + (vcs[i + 1] - vcs[i])*($tg - dly[i])/(dly[i + 1] - dly[i])
              end
            end
            let i = i + 1
          end
        end
      end
    end
    let b = b + 1
  end
  let opbv[j] = opb
  let opvv[j] = opv
  let j = j + 1
end
let x = opbv[0]
let y = opvv[0]
echo "op_band_3g2 = $&x"
echo "op_vctrl_3g2 = $&y"
let x = opbv[1]
let y = opvv[1]
echo "op_band_1g6 = $&x"
echo "op_vctrl_1g6 = $&y"

echo "f_low_ghz = $&f_low"
echo "f_high_ghz = $&f_high"
echo "overlap_min_pct = $&ovmin"
echo "tune_min_pct = $&tumin"
echo "duty_shift_stage_pct = $&shw"
echo "i_cp_ua = $&icp"
echo "g_min = $&g_min"
echo "g_max = $&g_max"
echo "g_search_min = $&gs_min"
echo "g_search_max = $&gs_max"
foreach bd 0 1 2 3 4 5 6 7
  let x = kdl[$bd]
  let y = gb[$bd]
  let z = shf[$bd]
  echo "k_dl_b{$bd} = $&x"
  echo "g_b{$bd} = $&y"
  echo "duty_shift_b{$bd}_pct = $&z"
end
foreach bd 0 1 2 3 4 5 6 7
  let x = slo[$bd]
  let y = shi[$bd]
  echo "dly_b{$bd}_slo_ps = $&x"
  echo "dly_b{$bd}_shi_ps = $&y"
end
set wr_singlescale
set wr_vecnames
wrdata dline_tuning.txt vcs dly
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
.end
