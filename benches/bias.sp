* gastrel bench bias: reference, replica bias and start-up
.option rshunt=1e10

.param vc=0.35 vst=0
vdd vdd 0 {vdd}
vctl vctrl 0 pulse({vc} {vc+vst} 0.3n 10p 10p 10n 20n)
xbias vctrl vbn vbp ibias vdd 0 bias
vib ibias ibx 0
Ncp ibx ibx 0 0 nmos_lvt l=20n nfin=2   ; stands for the pump's diode
* the loads of vbn/vbp: the line's six stages and the receiver's trim stage
xs1 0 o1 0 0 0 vbn vbp vdd 0 dl_stage
xs2 0 o2 0 0 0 vbn vbp vdd 0 dl_stage
xs3 0 o3 0 0 0 vbn vbp vdd 0 dl_stage
xs4 0 o4 0 0 0 vbn vbp vdd 0 dl_stage
xs5 0 o5 0 0 0 vbn vbp vdd 0 dl_stage
xs6 0 o6 0 0 0 vbn vbp vdd 0 dl_stage
xs7 0 o7 0 0 0 vbn vbp vdd 0 dl_stage
Co1 o1 0 {1f*wscale}
Co2 o2 0 {1f*wscale}
Co3 o3 0 {1f*wscale}
Co4 o4 0 {1f*wscale}
Co5 o5 0 {1f*wscale}
Co6 o6 0 {1f*wscale}
Co7 o7 0 {1f*wscale}

* start-up copy: supply ramped from 0 V
vdr vdr 0 pwl(0 0 5n {vdd})
vcr vctrlr 0 {vdd/2}
xbup vctrlr vbnr vbpr ibiasr vdr 0 bias
vibr ibiasr ibxr 0
Ncpr ibxr ibxr 0 0 nmos_lvt l=20n nfin=2

.control
set num_threads=1
let vddv = @vdd[dc]
let vmid = vddv/2
let lo = 0.2
let hi = vddv - 0.2
let vsa = vmid - 0.025
let vsb = vmid + 0.025
* (vectors live in the plot they were made in: values needed across analyses are made here,
* before the first one, or kept as variables with set)

* operating point at mid-window
alterparam vc = $&vmid
reset
op
let ib = i(vib)*1e6
let pw = -i(vdd)*vddv*1e6
let ib0v = i(vib)
set ib0 = "$&ib0v"
echo "bias_ibias_ua = $&ib"
echo "bias_power_uw = $&pw"
let vbnm = v(vbn)
let vbpm = v(vbp)
echo "bias_vbn_mid = $&vbnm"
echo "bias_vbp_mid = $&vbpm"

* vbn / vbp at the window's ends and at mid +- 25 mV
set vlist = ( $&lo $&vsa $&vsb $&hi )
set nlist = ( )
set plist = ( )
foreach v $vlist
  alterparam vc = $v
  alterparam vst = 0
  reset
  op
  let a = v(vbn)
  let b = v(vbp)
  set nlist = ( $nlist $&a )
  set plist = ( $plist $&b )
end
echo "bias_vbn_lo = $nlist[1]"
echo "bias_vbn_hi = $nlist[4]"
echo "bias_vbp_lo = $plist[1]"
echo "bias_vbp_hi = $plist[4]"

* step: vctrl mid - 25 mV -> mid + 25 mV at 0.3 ns
alterparam vc = $&vsa
alterparam vst = 0.05
reset
let n0 = $nlist[2]
let n1 = $nlist[3]
let p0 = $plist[2]
let p1 = $plist[3]
let n63 = n0 + 0.632*(n1 - n0)
let p63 = p0 + 0.632*(p1 - p0)
let n95 = n0 + 0.95*(n1 - n0)
let p95 = p0 + 0.95*(p1 - p0)
set sn63 = "$&n63"
set sp63 = "$&p63"
set sn95 = "$&n95"
set sp95 = "$&p95"
tran 1p 3n
meas tran tn63 when v(vbn)=$sn63 td=0.3n
meas tran tp63 when v(vbp)=$sp63 td=0.3n
meas tran tn95 when v(vbn)=$sn95 td=0.3n
meas tran tp95 when v(vbp)=$sp95 td=0.3n
let t63 = tn63 - 0.305e-9
if tp63 > tn63
  let t63 = tp63 - 0.305e-9
end
let t95 = tn95 - 0.305e-9
if tp95 > tn95
  let t95 = tp95 - 0.305e-9
end
let pole = 1e-9/(2*3.14159265*t63)
let st = t95*1e12
echo "bias_pole_ghz = $&pole"
echo "bias_settle_ps = $&st"

* start-up from a 0 V supply ramp, every node at 0 V
* The operating point at t = 0 holds xbup at its 0 V supply. With uic, xbias too started from 0 V on
* its full supply, and the wide replica's first steps stalled at ff (time step too small).
alterparam vc = $&vmid
alterparam vst = 0
reset
tran 10p 35n
meas tran ibr avg i(vibr) from=30n to=35n
let ib0 = $ib0
let ib90 = 0.9*ib0
meas tran tstart when i(vibr)=$&ib90 rise=1
let ok = 0
if abs(ibr - ib0) < 0.05*ib0
  let ok = 1
end
let tsn = tstart*1e9
echo "bias_start_ok = $&ok"
echo "bias_start_ns = $&tsn"
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
.end
