* gastrel bench rx: the receiver's duty trim (range, worst step, monotonic) at 3.2 and 1.6 GHz, the
* code that brings a 40 % input to 50 % (found, then run and measured), the receiver's power, and a
* band change while the trim stage's node moves.
* Host clock: ideal pulse, 20 ps edges, 40 % duty at ckin (the source is 60 %: the INVx4 inverts)
* -> kit INVx4 -> 1 fF -> rx. The real bias turns vctrl (an ideal source, mid-window vdd/2: the bench
* does not lock the line) into vbn / vbp; its ibias feeds a 2-fin diode NMOS standing for the pump's.
* Neighbours: ckr drives the line's first stage (dl_stage, its output with 1 fF), ckf drives div8,
* each net 1 fF of wire. rx has its own supply branch (vmrx, 0 V) for its power.
* Band: 0 at 3.2 GHz, 7 at 1.6 GHz (bands 1 and 6 are not run here).
* Codes: -63 -32 -31 -16 -1 0 1 16 31 32 63: the ends, the major carries (31 -> 32 each way), the steps
* next to 0 (the largest of the 1/(I0 + c u) law) and a coarse point each side. c > 0 sets trim_up = c,
* c < 0 sets trim_dn = -c, by alter of the twelve bit sources; each run reads the bits back from the
* sources (rx_code_readback_err counts runs whose bits were not the code asked for).
* Duty = ckr high time / T, second cycle (3 T + 0.2 ns a run).
* Prints, per frequency (_32, _16): rx_range_pos_pct, rx_range_neg_pct (duty at +-63 against code 0,
* % of T), rx_step_max_pct (largest duty step between neighbouring codes run), rx_monotonic,
* rx_duty0_pct (code 0), rx_code_40 (code interpolated to 50 % duty; 99 when 50 % is out of range) and
* rx_duty_code40_pct (that code, run). rx_power_uw: rx's supply power at 3.2 GHz, code 0.
* Glitch case, 3.2 GHz, code 0: rx_on falls at 1.5 ns, band goes 0 -> 7 while t1 rises (time taken
* from the sweep run), rx_on rises at 3.5 ns. rx_ckf_extra_edges = ckf rising edges minus ckin
* rising edges over the run; rx_gate_runt = ckr high pulses shorter than 40 % of T.
* 1 Gohm shunts: the sources of legs that are off float between an off switch and the leg; with 10 Gohm the
* operating point after an alter of the trim sources failed (codes -32, -31); 1 Gohm carries 0.7 nA at most
.option rshunt=1e9
.param per=312.5p bnd=0 tb=2.5n glitch=0 code=0
.param b2={floor(bnd/4)} b1={floor(bnd/2)-2*floor(bnd/4)} b0={bnd-2*floor(bnd/2)}
.param up={max(code,0)} dn={max(-code,0)}
vdd vdd 0 {vdd}
vmrx vdd vddrx 0
vctl vctrl 0 {vdd/2}
vck cksrc 0 pulse({vdd} 0 20p 20p 20p {0.4*per-20p} {per})
xdrv 0 vdd cksrc ckin INVx4_ASAP7_75t_R
Cin ckin 0 {1f*wscale}
* band: static, or (glitch = 1) from 0 to 7 at tb
vbd2 band2 0 pwl(0 {b2*vdd} {tb} {b2*vdd} {tb+20p} {(b2+glitch*(1-b2))*vdd})
vbd1 band1 0 pwl(0 {b1*vdd} {tb} {b1*vdd} {tb+20p} {(b1+glitch*(1-b1))*vdd})
vbd0 band0 0 pwl(0 {b0*vdd} {tb} {b0*vdd} {tb+20p} {(b0+glitch*(1-b0))*vdd})
vrxon rx_on 0 pwl(0 {vdd} 1.5n {vdd} 1.52n {vdd*(1-glitch)} 3.5n {vdd*(1-glitch)} 3.52n {vdd})
* trim words from the code, binary, vdd for 1
vu5 tu5 0 {vdd*(floor(up/32)-2*floor(up/64))}
vu4 tu4 0 {vdd*(floor(up/16)-2*floor(up/32))}
vu3 tu3 0 {vdd*(floor(up/8)-2*floor(up/16))}
vu2 tu2 0 {vdd*(floor(up/4)-2*floor(up/8))}
vu1 tu1 0 {vdd*(floor(up/2)-2*floor(up/4))}
vu0 tu0 0 {vdd*(up-2*floor(up/2))}
vd5 td5 0 {vdd*(floor(dn/32)-2*floor(dn/64))}
vd4 td4 0 {vdd*(floor(dn/16)-2*floor(dn/32))}
vd3 td3 0 {vdd*(floor(dn/8)-2*floor(dn/16))}
vd2 td2 0 {vdd*(floor(dn/4)-2*floor(dn/8))}
vd1 td1 0 {vdd*(floor(dn/2)-2*floor(dn/4))}
vd0 td0 0 {vdd*(dn-2*floor(dn/2))}
xbias vctrl vbn vbp ibias vdd 0 bias
Ncp ibias ibias 0 0 nmos_lvt l=20n nfin=2
xrx ckin rx_on tu5 tu4 tu3 tu2 tu1 tu0 td5 td4 td3 td2 td1 td0 vbn vbp band2 band1 band0 ckf ckr vddrx 0 rx
Cckr ckr 0 {1f*wscale}
Cckf ckf 0 {1f*wscale}
xs0 ckr d0 band2 band1 band0 vbn vbp vdd 0 dl_stage
Cd0 d0 0 {1f*wscale}
vrst rst_n 0 {vdd}
xdiv ckf rst_n lclk vdd 0 div8
Cl lclk 0 3f
.control
set num_threads=1
* vector names start with q: none may be a node's name (a vector d0 would read node d0)
* and each is made here, before the first run, so that it lives in the const plot and outlives the runs
let qper = 0
let qvs = 0
let qvh = 0
let qk = 0
let qc = 0
let qcode = 0
let qup = 0
let qdn = 0
let qa = 0
let qstop = 0
let qrb = 0
let qhi = 0
let qtbg = 0
let qt0 = 0
let qpw = 0
let qd = 0
let qrpos = 0
let qrneg = 0
let qsmax = 0
let qmono = 0
let qs = 0
let qc50 = 0
let qlo = 0
let qhi2 = 0
let qd50 = 0
let qd0 = 0
let qcodes = vector(11)
let qcodes[0] = -63
let qcodes[1] = -32
let qcodes[2] = -31
let qcodes[3] = -16
let qcodes[4] = -1
let qcodes[5] = 0
let qcodes[6] = 1
let qcodes[7] = 16
let qcodes[8] = 31
let qcodes[9] = 32
let qcodes[10] = 63
let qn = 11
let qi0 = 5
let qduty = vector(11)
let qrberr = 0
set tbstr = "2.5e-9"
foreach f 32 16
  if $f = 32
    alterparam per=312.5p
    alterparam bnd=0
    let qper = 312.5e-12
  else
    alterparam per=625p
    alterparam bnd=7
    let qper = 625e-12
  end
  reset
  tran 1p 20p
  let qvs = v(vdd)[0]
  let qvh = qvs/2
  let qk = 0
  while qk < qn
    let qc = qcodes[qk]
    let qcode = qc
    * trim sources from qcode: trim_up = qcode if > 0, trim_dn = -qcode if < 0; vdd for a 1
    let qup = qcode*(qcode gt 0)
    let qdn = -qcode*(qcode lt 0)
    let qa = qvs*(floor(qup/1) - 2*floor(qup/2))
    alter vu0 = $&qa
    let qa = qvs*(floor(qdn/1) - 2*floor(qdn/2))
    alter vd0 = $&qa
    let qa = qvs*(floor(qup/2) - 2*floor(qup/4))
    alter vu1 = $&qa
    let qa = qvs*(floor(qdn/2) - 2*floor(qdn/4))
    alter vd1 = $&qa
    let qa = qvs*(floor(qup/4) - 2*floor(qup/8))
    alter vu2 = $&qa
    let qa = qvs*(floor(qdn/4) - 2*floor(qdn/8))
    alter vd2 = $&qa
    let qa = qvs*(floor(qup/8) - 2*floor(qup/16))
    alter vu3 = $&qa
    let qa = qvs*(floor(qdn/8) - 2*floor(qdn/16))
    alter vd3 = $&qa
    let qa = qvs*(floor(qup/16) - 2*floor(qup/32))
    alter vu4 = $&qa
    let qa = qvs*(floor(qdn/16) - 2*floor(qdn/32))
    alter vd4 = $&qa
    let qa = qvs*(floor(qup/32) - 2*floor(qup/64))
    alter vu5 = $&qa
    let qa = qvs*(floor(qdn/32) - 2*floor(qdn/64))
    alter vd5 = $&qa
    let qstop = 3*qper + 0.2n
    tran 1p $&qstop
    let qvh = qvs/2
    * the code read back from the trim sources
    let qrb = (v(tu0)[0] + 2*v(tu1)[0] + 4*v(tu2)[0] + 8*v(tu3)[0] + 16*v(tu4)[0] + 32*v(tu5)[0])/qvs
    let qrb = qrb - (v(td0)[0] + 2*v(td1)[0] + 4*v(td2)[0] + 8*v(td3)[0] + 16*v(td4)[0] + 32*v(td5)[0])/qvs
    if abs(qrb - qc) gt 0.01
      let qrberr = qrberr + 1
    end
    meas tran qtr when v(ckr)=$&qvh rise=2
    meas tran qtf when v(ckr)=$&qvh fall=2
    let qhi = qtf - qtr
    if qhi lt 0
      let qhi = qhi + qper
    end
    let qduty[qk] = 100*qhi/qper
    if qc = 0
      if $f = 32
        meas tran qt1 when v(xrx.t1)=$&qvh rise=2
        let qtbg = qt1 + 5*qper - 10p
        set tbstr = "$&qtbg"
        let qt0 = qstop - 2*qper
        meas tran qirx avg i(vmrx) from=$&qt0 to=$&qstop
        let qpw = abs(qirx)*qvs*1e6
      end
    end
    let qd = qduty[qk]
    echo "rx code $&qc (read back $&qrb) duty $&qd"
    let qk = qk + 1
  end
  * ranges against code 0, steps between neighbouring codes run, monotonic (rising with the code)
  let qrpos = qduty[qn-1] - qduty[qi0]
  let qrneg = qduty[qi0] - qduty[0]
  let qsmax = 0
  let qmono = 1
  let qk = 1
  while qk < qn
    let qs = qduty[qk] - qduty[qk-1]
    if qs le 0
      let qmono = 0
    end
    if (qcodes[qk] - qcodes[qk-1]) = 1
      if abs(qs) gt qsmax
        let qsmax = abs(qs)
      end
    end
    let qk = qk + 1
  end
  * code for 50 % duty: linear between the two codes run around it, then run it
  let qc50 = 99
  let qk = 1
  while qk < qn
    let qlo = qduty[qk-1] - 50
    let qhi2 = qduty[qk] - 50
    if (qlo*qhi2) le 0
      let qc50 = qcodes[qk-1] + (qcodes[qk]-qcodes[qk-1])*(0-qlo)/(qhi2-qlo)
    end
    let qk = qk + 1
  end
  let qc50 = floor(qc50 + 0.5)
  let qd50 = 0
  if qc50 lt 64
    let qcode = qc50
    * trim sources from qcode: trim_up = qcode if > 0, trim_dn = -qcode if < 0; vdd for a 1
    let qup = qcode*(qcode gt 0)
    let qdn = -qcode*(qcode lt 0)
    let qa = qvs*(floor(qup/1) - 2*floor(qup/2))
    alter vu0 = $&qa
    let qa = qvs*(floor(qdn/1) - 2*floor(qdn/2))
    alter vd0 = $&qa
    let qa = qvs*(floor(qup/2) - 2*floor(qup/4))
    alter vu1 = $&qa
    let qa = qvs*(floor(qdn/2) - 2*floor(qdn/4))
    alter vd1 = $&qa
    let qa = qvs*(floor(qup/4) - 2*floor(qup/8))
    alter vu2 = $&qa
    let qa = qvs*(floor(qdn/4) - 2*floor(qdn/8))
    alter vd2 = $&qa
    let qa = qvs*(floor(qup/8) - 2*floor(qup/16))
    alter vu3 = $&qa
    let qa = qvs*(floor(qdn/8) - 2*floor(qdn/16))
    alter vd3 = $&qa
    let qa = qvs*(floor(qup/16) - 2*floor(qup/32))
    alter vu4 = $&qa
    let qa = qvs*(floor(qdn/16) - 2*floor(qdn/32))
    alter vd4 = $&qa
    let qa = qvs*(floor(qup/32) - 2*floor(qup/64))
    alter vu5 = $&qa
    let qa = qvs*(floor(qdn/32) - 2*floor(qdn/64))
    alter vd5 = $&qa
    tran 1p $&qstop
    meas tran qtr5 when v(ckr)=$&qvh rise=2
    meas tran qtf5 when v(ckr)=$&qvh fall=2
    let qhi = qtf5 - qtr5
    if qhi lt 0
      let qhi = qhi + qper
    end
    let qd50 = 100*qhi/qper
  end
  let qd0 = qduty[qi0]
  echo "rx_range_pos_pct_$f = $&qrpos"
  echo "rx_range_neg_pct_$f = $&qrneg"
  echo "rx_step_max_pct_$f = $&qsmax"
  echo "rx_monotonic_$f = $&qmono"
  echo "rx_duty0_pct_$f = $&qd0"
  echo "rx_code_40_$f = $&qc50"
  echo "rx_duty_code40_pct_$f = $&qd50"
end
echo "rx_power_uw = $&qpw"
echo "rx_code_readback_err = $&qrberr"
* glitch case, 3.2 GHz, code 0, band 0 -> 7 while t1 rises, rx_on low around it
alterparam per=312.5p
alterparam bnd=0
alterparam code=0
alterparam glitch=1
alterparam tb=$tbstr
reset
tran 1p 5n
let qvh = v(vdd)[0]/2
let qper = 312.5e-12
let qnt = length(time)
let qbf = v(ckf) gt qvh
let qbi = v(ckin) gt qvh
let qbc = v(ckr) gt qvh
let qnf = 0
let qni = 0
let qrunt = 0
let qtrise = -1
let qi = 1
while qi < qnt
  if qbf[qi] gt qbf[qi-1]
    let qnf = qnf + 1
  end
  if qbi[qi] gt qbi[qi-1]
    let qni = qni + 1
  end
  if qbc[qi] gt qbc[qi-1]
    let qtrise = time[qi]
  end
  if qbc[qi] lt qbc[qi-1]
    if qtrise gt 0
      if (time[qi] - qtrise) lt 0.4*qper
        let qrunt = qrunt + 1
      end
    end
  end
  let qi = qi + 1
end
let qextra = qnf - qni
echo "rx_glitch_band_time_s = $tbstr"
echo "rx_ckf_extra_edges = $&qextra"
echo "rx_gate_runt = $&qrunt"
.endc
