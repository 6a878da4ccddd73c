* gastrel bench dd: duty detector decisions at 48 % and 52 %
.include ../blocks/regen.sp
.include ../blocks/ckload.sp
.option rshunt=1e10
.param per=312.5p duty=0.5 chp=0
vdd vdd 0 {vdd}
vch chop 0 {chp*vdd}
vcg cg 0 {vdd}
* the INVx4 inverts: the sources carry 1 - duty
v0 s0 0 pulse(0 {vdd} {0.25*per} 20p 20p {(1-duty)*per-20p} {per})
v1 s1 0 pulse(0 {vdd} {0.5*per} 20p 20p {(1-duty)*per-20p} {per})
v2 s2 0 pulse(0 {vdd} {0.75*per} 20p 20p {(1-duty)*per-20p} {per})
v3 s3 0 pulse(0 {vdd} {1.0*per} 20p 20p {(1-duty)*per-20p} {per})
x0 0 vdd s0 k0 INVx4_ASAP7_75t_R
x1 0 vdd s1 k90 INVx4_ASAP7_75t_R
x2 0 vdd s2 k180 INVx4_ASAP7_75t_R
x3 0 vdd s3 k270 INVx4_ASAP7_75t_R
Ck0 k0 0 {1f*wscale}
Ck1 k90 0 {1f*wscale}
Ck2 k180 0 {1f*wscale}
Ck3 k270 0 {1f*wscale}
* Set and judge the duty at the regenerators' outputs, since each adds its own distortion.
* A kit INVx4 into 46 fF in their place leaves the detector's two inputs about 3 % of T apart.
xr0 k0 cg a0 vdd 0 regen
xr1 k90 cg a90 vdd 0 regen
xr2 k180 cg a180 vdd 0 regen
xr3 k270 cg a270 vdd 0 regen
xl0 a0 0 ckload
xl1 a90 0 ckload
xl2 a180 0 ckload
xl3 a270 0 ckload
* clk's first edge at 1.9 ns, once the filter has settled: a first decision on the start-up transient
* (at 0.32 or 0.42 ns) stopped the ff run at 52 % on a too-small time step (ngspice 45)
vk sk 0 pulse({vdd} 0 1.9n 20p 20p 1.23n 2.5n)
xk 0 vdd sk clk INVx4_ASAP7_75t_R
Ck clk 0 {1f*wscale}
xdd a0 a90 a180 a270 clk chop dd_out vdd 0 dd
Cdo dd_out 0 1f
.control
set num_threads=1
let ok = 1
* the regenerators' duty distortion, from a run at 50 %
alterparam chp=0
alterparam duty=0.5
reset
tran 2p 4.2n
let vh = v(vdd)[0]/2
set vhs = "$&vh"
let dm = 0
foreach a a0 a90 a180 a270
  meas tran ar when v($a)=$vhs rise=11
  meas tran af when v($a)=$vhs fall=1 td=$&ar
  let dm = dm + (af - ar)/312.5e-12/4
end
let sh = 100*(dm - 0.5)
echo "dd_regen_shift_pct = $&sh"
set shs = "$&dm"
foreach c 0 1
  foreach d 48 52
    let ds = $d/100 - ($shs - 0.5)
    set dss = "$&ds"
    alterparam chp=$c
    alterparam duty=$dss
    reset
    tran 2p 6n
    let vh = v(vdd)[0]/2
    let o = v(dd_out)[length(time)-1] gt vh
    let dm = 0
    foreach a a0 a90 a180 a270
      meas tran ar when v($a)=$vhs rise=11
      meas tran af when v($a)=$vhs fall=1 td=$&ar
      let dm = dm + (af - ar)/312.5e-12/4
    end
    let dp = 100*dm
    echo "dd_in_{$d}_c$c = $&dp"
    echo "dd_out_{$d}_c$c = $&o"
    if $d = 48
      if dp > 49
        let ok = 0
      end
    else
      if dp < 51
        let ok = 0
      end
    end
    if o ne (dm gt 0.5)
      let ok = 0
    end
  end
end
echo "dd_ok = $&ok"
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
