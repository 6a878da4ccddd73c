* gastrel bench pdcp: phase detector, charge pump and loop capacitor
.param tper=312.5p cedge=12f toff=0 vc0=0.35 ron=1 fon=1 fhold=0
vdd vdd 0 {vdd}

* static pumps: up held on, dn held on, idle on its own source
iib1 vdd ib1 dc 2u
iib2 vdd ib2 dc 2u
iib3 vdd ib3 dc 2u
vvc vcs 0 dc 0.35
vmu vcs vcu 0
vmd vcs vcd 0
vvl vcl 0 dc {vdd/2}
vhi hi 0 {vdd}
xcpu hi 0 0 vcu ib1 vdd 0 cp
xcpd 0 hi 0 vcd ib2 vdd 0 cp
xcpl 0 0 0 vcl ib3 vdd 0 cp

* host clocks for ref and fb, shaped to line-like edges by a second INVx4 into 12 fF
* ron = 0 stops ref low; fon = 0 with fhold = 1 stops fb high (the clamp cases).
vrs rsrc 0 pulse(0 {vdd*ron} {tper} 20p 20p {tper/2-20p} {tper})
vfs fsrc fsrc2 pulse(0 {vdd*fon} {2*tper+toff} 20p 20p {tper/2-20p} {tper})
vfs2 fsrc2 0 dc {vdd*fhold}
xdr 0 vdd rsrc rh INVx4_ASAP7_75t_R
Crh rh 0 1f
xdr2 0 vdd rh ref INVx4_ASAP7_75t_R
Cref ref 0 {cedge}
xdf 0 vdd fsrc fh INVx4_ASAP7_75t_R
Cfh fh 0 1f
xdf2 0 vdd fh fb INVx4_ASAP7_75t_R
Cfb fb 0 {cedge}
varm arm 0 pulse(0 {vdd} 150p 20p 20p 1 2)

* pfd, pump and loop capacitor, each supply measured
vpdd vdd pdd 0
xpfd ref fb arm up dn pdd 0 pfd
Cup up 0 {1f*wscale}
Cdn dn 0 {1f*wscale}
vpre pre 0 0
vcdd vdd cdd 0
xcp up dn pre vc ibias2 cdd 0 cp
iib4 vdd ibias2 dc 2u
vmc vc vcc 0
Cloop vcc 0 {500f*cscale}
vmid vmid 0 {vc0}
Rhold vcc vmid 100G                ; DC path for the operating point only: under 1 pA
.ic v(vc)={vc0} v(vcc)={vc0}

.control
set num_threads=1

* The operating point at -40 C (ff, and ss at -40 C) does not converge on femtoampere nodes between
* off devices: there, and only there, every node gets 10 Gohm to ground (about 0.45 nA more leakage
* on vctrl). reset reloads the circuit without it, so each reset below sets it again.
* itl2: the down sweep needs more than 50 iterations at the low clamps' trip at ff. At ss -40 C the
* sweeps' gmin stepping ends in NaN with 500 iterations a step and runs through with the default 50.
if $temp lt 0
  option rshunt=1e10
  if @vdd[dc] gt 0.72
    option itl2=500
  end
  set leakshunt = 10
else
  set leakshunt = 0
end

* up and dn currents and their mismatch over the window, clamps of the static pumps
dc vvc 0.35 0.66 0.002
let vddv = v(vdd)[0]
let wlo = 2 * vddv / 7
let whi = 5 * vddv / 7
set vddv = "$&vddv"
set wlo = "$&wlo"
set whi = "$&whi"

* leakage into vctrl at mid-window, both switches off (idle pump, first point of the sweep)
let pdcp_leak_na = -i(vvl)[0] * 1e9
echo "pdcp_leak_na = $&pdcp_leak_na"
echo "pdcp_leak_shunt_gohm = $leakshunt"
let iup = -i(vmu)
let idn = i(vmd)
let vv = v(vcs)
let inwin = (vv le $whi + 1e-6)
let mm = 100 * abs(iup - idn) / (0.5 * (iup + idn)) * inwin
let mma = vecmax(mm)
let cp_iup_ua = iup[0] * 1e6
let cp_idn_ua = idn[0] * 1e6
let thr = 0.01 * iup[0]
meas dc cp_clamp_hi_v when iup=$&thr fall=1
let cp_clamp_hi_out_mv = (cp_clamp_hi_v - $whi) * 1000
echo "cp_iup_ua = $&cp_iup_ua"
echo "cp_idn_ua = $&cp_idn_ua"
echo "cp_clamp_hi_v = $&cp_clamp_hi_v"
echo "cp_clamp_hi_out_mv = $&cp_clamp_hi_out_mv"
set mma = "$&mma"
dc vvc 0.35 0.05 -0.001
let iup = -i(vmu)
let idn = i(vmd)
let vv = v(vcs)
let inwin = (vv ge $wlo - 1e-6)
let mm = 100 * abs(iup - idn) / (0.5 * (iup + idn)) * inwin
let mmb = vecmax(mm)
let thr = 0.01 * idn[0]
meas dc cp_clamp_lo_v when idn=$&thr fall=1
let cp_clamp_lo_out_mv = ($wlo - cp_clamp_lo_v) * 1000
let cp_mismatch_pct = mmb
if $mma gt mmb
  let cp_mismatch_pct = $mma
end
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "cp_clamp_lo_v = $&cp_clamp_lo_v"
echo "cp_clamp_lo_out_mv = $&cp_clamp_lo_out_mv"

* leakage over the window, idle pump
dc vvl $wlo $whi 0.005
let lk = -i(vvl) * 1e9
let lkmax = vecmax(lk)
let lkmin = vecmin(lk)
let cp_leak_na = lkmax
if abs(lkmin) gt abs(lkmax)
  let cp_leak_na = lkmin
end
echo "cp_leak_na = $&cp_leak_na"
* reset drops this as well: the transients below run at the default reltol and chgtol.
option reltol=1e-4 chgtol=1e-18

* charge per cycle at five phase offsets, 8 cycles from 1.0875 ns (mid-cycle)
* Mask: no up or dn pulse between the first ref edge (about 330 ps) and the second.
let half = 0.5 * $vddv
set half = "$&half"
alterparam toff = -20p
reset
if $leakshunt gt 0
  option rshunt=1e10
end
tran 1p 3.61n
meas tran qq0 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm0 max v(up) from=250p to=550p
meas tran dnm0 max v(dn) from=250p to=550p
let bad = (upm0 gt $half) + (dnm0 gt $half)
set q0 = "$&qq0"
set bad0 = "$&bad"
alterparam toff = -5p
reset
if $leakshunt gt 0
  option rshunt=1e10
end
tran 1p 3.61n
meas tran qq1 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm1 max v(up) from=250p to=550p
meas tran dnm1 max v(dn) from=250p to=550p
let bad = (upm1 gt $half) + (dnm1 gt $half)
set q1 = "$&qq1"
set bad1 = "$&bad"
alterparam toff = 0p
reset
if $leakshunt gt 0
  option rshunt=1e10
end
tran 1p 3.61n
meas tran qq2 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm2 max v(up) from=250p to=550p
meas tran dnm2 max v(dn) from=250p to=550p
let bad = (upm2 gt $half) + (dnm2 gt $half)
set q2 = "$&qq2"
set bad2 = "$&bad"
meas tran pfd_reset_s trig v(up) val=$half rise=4 targ v(up) val=$half fall=4
meas tran ipc integ i(vcdd) from=1.0875n to=3.5875n
meas tran ipp integ i(vpdd) from=1.0875n to=3.5875n
let pfd_reset_ps = pfd_reset_s * 1e12
let cp_power_uw = $vddv * ipc / 2.5e-9 * 1e6
let pfd_power_uw = $vddv * ipp / 2.5e-9 * 1e6
echo "pfd_reset_ps = $&pfd_reset_ps"
echo "cp_power_uw = $&cp_power_uw"
echo "pfd_power_uw = $&pfd_power_uw"
alterparam toff = 5p
reset
if $leakshunt gt 0
  option rshunt=1e10
end
tran 1p 3.61n
meas tran qq3 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm3 max v(up) from=250p to=550p
meas tran dnm3 max v(dn) from=250p to=550p
let bad = (upm3 gt $half) + (dnm3 gt $half)
set q3 = "$&qq3"
set bad3 = "$&bad"
alterparam toff = 20p
reset
if $leakshunt gt 0
  option rshunt=1e10
end
tran 1p 3.61n
meas tran qq4 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm4 max v(up) from=250p to=550p
meas tran dnm4 max v(dn) from=250p to=550p
let bad = (upm4 gt $half) + (dnm4 gt $half)
set q4 = "$&qq4"
set bad4 = "$&bad"
let qm20 = $q0 * 1e15 / 8
let qm5 = $q1 * 1e15 / 8
let q0 = $q2 * 1e15 / 8
let qp5 = $q3 * 1e15 / 8
let qp20 = $q4 * 1e15 / 8
let pfd_mask_ok = 1 - (($bad0 + $bad1 + $bad2 + $bad3 + $bad4) gt 0)

* gain: negative is the right sense (fb late, toff > 0, gives dn: charge out of vctrl)
let pdcp_gain_fc_per_ps = (qp20 - qm20) / 40
let pdcp_gain5_fc_per_ps = (qp5 - qm5) / 10

* offset: toff at which the charge per cycle is zero, linear between -5 and +5 ps
let pdcp_offset_ps = -5 - qm5 * 10 / (qp5 - qm5)
echo "pdcp_q_m20_fc = $&qm20"
echo "pdcp_q_m5_fc = $&qm5"
echo "pdcp_q_0_fc = $&q0"
echo "pdcp_q_p5_fc = $&qp5"
echo "pdcp_q_p20_fc = $&qp20"
echo "pdcp_gain_fc_per_ps = $&pdcp_gain_fc_per_ps"
echo "pdcp_gain5_fc_per_ps = $&pdcp_gain5_fc_per_ps"
echo "pdcp_offset_ps = $&pdcp_offset_ps"
echo "pfd_mask_ok = $&pfd_mask_ok"

* high clamp at 1.6 GHz: ref stopped low, fb running; up is set by the first fb edge and never reset
alterparam toff = 0p
alterparam tper = 625p
alterparam ron = 0
alterparam vc0 = $half
reset
* At ff with the shunt, trap collapses the step at the first fb edge; gear integrates it.
if $leakshunt gt 0
  option rshunt=1e10 method=gear
end
tran 2p 60n 0 5p
meas tran vchi avg v(vc) from=50n to=60n
meas tran vchi0 avg v(vc) from=40n to=50n
meas tran vchipk max v(vc) from=0.5n to=60n
meas tran uphi min v(up) from=2n to=60n
meas tran dnhi max v(dn) from=1n to=60n
let pdcp_clamp_hi_v = vchi
let pdcp_clamp_hi_out_v = vchi - $whi
let pdcp_clamp_hi_drift_mv = (vchi - vchi0) * 1000
let pdcp_clamp_hi_up_ok = (uphi gt $half) * (dnhi lt 0.1)
echo "pdcp_clamp_hi_v = $&pdcp_clamp_hi_v"
echo "pdcp_clamp_hi_out_v = $&pdcp_clamp_hi_out_v"
echo "pdcp_clamp_hi_drift_mv = $&pdcp_clamp_hi_drift_mv"
echo "pdcp_clamp_hi_peak_v = $&vchipk"
echo "pdcp_clamp_hi_up_ok = $&pdcp_clamp_hi_up_ok"

* low clamp: fb stopped high, ref running; the second ref edge sets dn and nothing resets it
alterparam ron = 1
alterparam fon = 0
alterparam fhold = 1
reset
if $leakshunt gt 0
  option rshunt=1e10
end
tran 2p 60n 0 5p
meas tran vclo avg v(vc) from=50n to=60n
meas tran vclo0 avg v(vc) from=40n to=50n
meas tran vclopk min v(vc) from=0.5n to=60n
meas tran dnlo min v(dn) from=2n to=60n
meas tran uplo max v(up) from=1n to=60n
let pdcp_clamp_lo_v = vclo
let pdcp_clamp_lo_out_v = $wlo - vclo
let pdcp_clamp_lo_drift_mv = (vclo - vclo0) * 1000
let pdcp_clamp_lo_dn_ok = (dnlo gt $half) * (uplo lt 0.1)
echo "pdcp_clamp_lo_v = $&pdcp_clamp_lo_v"
echo "pdcp_clamp_lo_out_v = $&pdcp_clamp_lo_out_v"
echo "pdcp_clamp_lo_drift_mv = $&pdcp_clamp_lo_drift_mv"
echo "pdcp_clamp_lo_peak_v = $&vclopk"
echo "pdcp_clamp_lo_dn_ok = $&pdcp_clamp_lo_dn_ok"
* report this run's CPU seconds (figure cpu_s)
shell python3 $ROOT/gastrel/cputime.py --ancestor ngspice
.endc
.end
