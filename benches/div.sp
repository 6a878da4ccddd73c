* gastrel bench div: div8 ratio, duty and start from reset
.param per=312.5p
vdd vdd 0 {vdd}
vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})
vck cksrc 0 pulse({vdd} 0 20p 20p 20p {per/2-20p} {per})
xdrv 0 vdd cksrc ck INVx4_ASAP7_75t_R   ; stands where the receiver's ckf inverter is
Cin ck 0 {1f*wscale}
xdiv ck rst_n lclk vdd 0 div8
Cl lclk 0 3f                            ; detector, vmon and logic clock inputs with wire
.control
set num_threads=1
* At -40 C (ss, and ff) gmin and source stepping find no operating point on the TSPC stages' nodes
* between off devices, and ngspice's own transient operating point (100 ns steps) stops on a too
* small step: the operating point is then a 5 ns transient at 10 ps, the divider held in reset.
optran 1 1 1 10p 5n 0
foreach f 32 16 40
  if $f = 32
    alterparam per=312.5p
    let tck = 312.5e-12
  end
  if $f = 16
    alterparam per=625p
    let tck = 625e-12
  end
  if $f = 40
    alterparam per=250p
    let tck = 250e-12
  end
  reset
  let tstop = 1n + 28*tck
  tran 1p $&tstop
  meas tran tr2 when v(lclk)=0.35 rise=2
  meas tran tr3 when v(lclk)=0.35 rise=3
  meas tran tf2 when v(lclk)=0.35 fall=2
  meas tran tr1 when v(lclk)=0.35 rise=1
  let ratio = (tr3 - tr2)/tck
  let duty = 100*(tf2 - tr2)/(tr3 - tr2)
  let start = (tr1 - 1.02n)/tck
  echo "div_ratio_$f = $&ratio"
  echo "div_duty_pct_$f = $&duty"
  echo "div_start_ck_$f = $&start"
end
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
