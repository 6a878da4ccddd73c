* gastrel bench dd: the duty detector decides 49 % and 51 % duty right, chop 0 and 1; its offset.
* Four-phase clocks at 3.2 GHz (ideal pulses, 20 ps edges, a quarter period apart) each through a
* kit INVx4 into 46 fF (the output load stand-in: 64 clock pins and wire at tt), into dd. clk: an
* ideal 400 MHz pulse through a kit INVx4 with 1 fF (lclk at 3.2 GHz). chop is a static level.
* Each run: 6 ns (20 slow time constants of the detector's filter, then decisions at each clk edge);
* dd_out is read at the end. Prints dd_out_49_c0, dd_out_51_c0, dd_out_49_c1, dd_out_51_c1 (1/0),
* dd_ok (1 when all four are right). The offset search by bisection is not in this bench yet.
.option rshunt=1e10
.param per=312.5p duty=0.5 chp=0
vdd vdd 0 {vdd}
vch chop 0 {chp*vdd}
* the INVx4 inverts: the sources carry 1 - duty
v0 s0 0 pulse(0 {vdd} {0.25*per} 20p 20p {(1-duty)*per-20p} {per})
v1 s1 0 pulse(0 {vdd} {0.5*per} 20p 20p {(1-duty)*per-20p} {per})
v2 s2 0 pulse(0 {vdd} {0.75*per} 20p 20p {(1-duty)*per-20p} {per})
v3 s3 0 pulse(0 {vdd} {1.0*per} 20p 20p {(1-duty)*per-20p} {per})
x0 0 vdd s0 a0 INVx4_ASAP7_75t_R
x1 0 vdd s1 a90 INVx4_ASAP7_75t_R
x2 0 vdd s2 a180 INVx4_ASAP7_75t_R
x3 0 vdd s3 a270 INVx4_ASAP7_75t_R
Cl0 a0 0 46f
Cl1 a90 0 46f
Cl2 a180 0 46f
Cl3 a270 0 46f
vk sk 0 pulse({vdd} 0 0.3n 20p 20p 1.23n 2.5n)
xk 0 vdd sk clk INVx4_ASAP7_75t_R
Ck clk 0 {1f*wscale}
xdd a0 a90 a180 a270 clk chop dd_out vdd 0 dd
Cdo dd_out 0 1f
.control
set num_threads=1
let ok = 1
foreach c 0 1
  foreach d 0.49 0.51
    alterparam chp=$c
    alterparam duty=$d
    reset
    tran 2p 6n
    let vh = v(vdd)[0]/2
    let o = v(dd_out)[length(time)-1] gt vh
    if $d = 0.49
      echo "dd_out_49_c$c = $&o"
      if o = 1
        let ok = 0
      end
    else
      echo "dd_out_51_c$c = $&o"
      if o = 0
        let ok = 0
      end
    end
  end
end
echo "dd_ok = $&ok"
.endc
