* pdcp: phase detector and charge pump into the 500 fF loop capacitor (x cscale, as in the top level).
* Part 1 (DC): two pumps with static up or dn, vctrl forced, swept from 0.35 V up to 0.66 V and down to
*   0.05 V in 2 mV steps: up and down currents, their mismatch over the window 0.2 V .. vdd-0.2 V, the
*   clamp levels (where the current falls under 1 % of its value at 0.35 V) and how far outside the
*   window they sit. A third, idle pump on its own source gives the leakage into vctrl over the window
*   (cp_leak_na: the value of largest magnitude; positive charges vctrl).
*   At ff (-40 C, vdd 0.735 V) the operating point of the whole deck does not converge on femtoampere
*   leakages: there, and only there, every node gets 10 Gohm to ground (option rshunt), which adds
*   about 0.45 nA to cp_leak_na and about 0.5 % to cp_mismatch_pct at ff.
* Part 2 (transient, 3.2 GHz): pfd + cp + Cloop; ref and fb are host clocks (ideal pulse, 20 ps
*   edges, through a kit INVx4 and 1 fF) shaped to line-like edges by a second INVx4 into 12 fF.
*   fb is one period after ref plus toff; arm rises before the first ref edge, so the first fb edge
*   must pair with the second ref edge. The charge into Cloop over 8 cycles gives the charge per
*   cycle at toff = -20, -5, 0, 5, 20 ps; its zero is the PFD/CP offset. The pump's and the PFD's
*   supply power at toff = 0 (zero phase error, 3.2 GHz) are cp_power_uw and pfd_power_uw.
*   The 2 uA ibias sources are the bench's stimulus (the bias block's reference), not part of a block.
.param tper=312.5p cedge=12f toff=0 vc0=0.35
vdd vdd 0 {vdd}
iib1 vdd ib1 dc 2u
iib2 vdd ib2 dc 2u
iib3 vdd ib3 dc 2u
vvc vcs 0 dc 0.35
vmu vcs vcu 0
vmd vcs vcd 0
vvl vcl 0 dc 0.35                 ; idle pump on its own source: leakage sweep
vhi hi 0 {vdd}
xcpu hi 0 0 vcu ib1 vdd 0 cp
xcpd 0 hi 0 vcd ib2 vdd 0 cp
xcpl 0 0 0 vcl ib3 vdd 0 cp
vrs rsrc 0 pulse(0 {vdd} {tper} 20p 20p {tper/2-20p} {tper})
vfs fsrc 0 pulse(0 {vdd} {2*tper+toff} 20p 20p {tper/2-20p} {tper})
xdr 0 vdd rsrc rh INVx4_ASAP7_75t_R
Crh rh 0 1f
xdr2 0 vdd rh ref INVx4_ASAP7_75t_R
Cref ref 0 {cedge}
xdf 0 vdd fsrc fh INVx4_ASAP7_75t_R
Cfh fh 0 1f
xdf2 0 vdd fh fb INVx4_ASAP7_75t_R
Cfb fb 0 {cedge}
varm arm 0 pulse(0 {vdd} 150p 20p 20p 1 2)
vpdd vdd pdd 0                    ; PFD supply current
xpfd ref fb arm up dn pdd 0 pfd
Cup up 0 {1f*wscale}
Cdn dn 0 {1f*wscale}
vpre pre 0 0
vcdd vdd cdd 0                    ; pump supply current
xcp up dn pre vc ibias2 cdd 0 cp
iib4 vdd ibias2 dc 2u
vmc vc vcc 0
Cloop vcc 0 {500f*cscale}
vmid vmid 0 {vc0}
Rhold vcc vmid 100G                ; DC path for the operating point only: under 1 pA
.ic v(vc)={vc0} v(vcc)={vc0}
.control
set num_threads=1
if @vdd[dc] gt 0.72
  option rshunt=1e10
end
* ---- part 1: static pumps ----
dc vvc 0.35 0.66 0.002
let vddv = v(vdd)[0]
let vtop = vddv - 0.2
set vddv = "$&vddv"
set vtop = "$&vtop"
let iup = -i(vmu)
let idn = i(vmd)
let vv = v(vcs)
let inwin = (vv le $vtop + 1e-6)
let mm = 100 * abs(iup - idn) / (0.5 * (iup + idn)) * inwin
let mma = vecmax(mm)
let cp_iup_ua = iup[0] * 1e6
let cp_idn_ua = idn[0] * 1e6
let thr = 0.01 * iup[0]
meas dc cp_clamp_hi_v when iup=$&thr fall=1
let cp_clamp_hi_out_mv = (cp_clamp_hi_v - $vtop) * 1000
echo "cp_iup_ua = $&cp_iup_ua"
echo "cp_idn_ua = $&cp_idn_ua"
echo "cp_clamp_hi_v = $&cp_clamp_hi_v"
echo "cp_clamp_hi_out_mv = $&cp_clamp_hi_out_mv"
set mma = "$&mma"
dc vvc 0.35 0.05 -0.002
let iup = -i(vmu)
let idn = i(vmd)
let vv = v(vcs)
let inwin = (vv ge 0.2 - 1e-6)
let mm = 100 * abs(iup - idn) / (0.5 * (iup + idn)) * inwin
let mmb = vecmax(mm)
let thr = 0.01 * idn[0]
meas dc cp_clamp_lo_v when idn=$&thr fall=1
let cp_clamp_lo_out_mv = (0.2 - cp_clamp_lo_v) * 1000
let cp_mismatch_pct = mmb
if $mma gt mmb
  let cp_mismatch_pct = $mma
end
echo "cp_mismatch_pct = $&cp_mismatch_pct"
echo "cp_clamp_lo_v = $&cp_clamp_lo_v"
echo "cp_clamp_lo_out_mv = $&cp_clamp_lo_out_mv"
* leakage into vctrl with the pump idle, over the window
dc vvl 0.2 $vtop 0.005
let lk = -i(vvl) * 1e9
let lkmax = vecmax(lk)
let lkmin = vecmin(lk)
let cp_leak_na = lkmax
if abs(lkmin) gt abs(lkmax)
  let cp_leak_na = lkmin
end
echo "cp_leak_na = $&cp_leak_na"
option reltol=1e-4 chgtol=1e-18
* ---- part 2: charge per cycle, 8 cycles from 1.0875 ns (mid-cycle); mask: no up or dn pulse
* between the first ref edge (about 330 ps) and the second one
alterparam toff = -20p
reset
tran 1p 3.61n
meas tran qq0 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm0 max v(up) from=250p to=550p
meas tran dnm0 max v(dn) from=250p to=550p
let half = 0.5 * $vddv
let bad = (upm0 gt half) + (dnm0 gt half)
set q0 = "$&qq0"
set bad0 = "$&bad"
alterparam toff = -5p
reset
tran 1p 3.61n
meas tran qq1 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm1 max v(up) from=250p to=550p
meas tran dnm1 max v(dn) from=250p to=550p
let half = 0.5 * $vddv
let bad = (upm1 gt half) + (dnm1 gt half)
set q1 = "$&qq1"
set bad1 = "$&bad"
alterparam toff = 0p
reset
tran 1p 3.61n
meas tran qq2 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm2 max v(up) from=250p to=550p
meas tran dnm2 max v(dn) from=250p to=550p
let half = 0.5 * $vddv
let bad = (upm2 gt half) + (dnm2 gt half)
set q2 = "$&qq2"
set bad2 = "$&bad"
meas tran pfd_reset_s trig v(up) val=$&half rise=4 targ v(up) val=$&half fall=4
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
tran 1p 3.61n
meas tran qq3 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm3 max v(up) from=250p to=550p
meas tran dnm3 max v(dn) from=250p to=550p
let half = 0.5 * $vddv
let bad = (upm3 gt half) + (dnm3 gt half)
set q3 = "$&qq3"
set bad3 = "$&bad"
alterparam toff = 20p
reset
tran 1p 3.61n
meas tran qq4 integ i(vmc) from=1.0875n to=3.5875n
meas tran upm4 max v(up) from=250p to=550p
meas tran dnm4 max v(dn) from=250p to=550p
let half = 0.5 * $vddv
let bad = (upm4 gt half) + (dnm4 gt half)
set q4 = "$&qq4"
set bad4 = "$&bad"
let qm20 = $q0 * 1e15 / 8
let qm5 = $q1 * 1e15 / 8
let q0 = $q2 * 1e15 / 8
let qp5 = $q3 * 1e15 / 8
let qp20 = $q4 * 1e15 / 8
let pfd_mask_ok = 1 - (($bad0 + $bad1 + $bad2 + $bad3 + $bad4) gt 0)
* gain (fC/ps): negative is the right sense (fb late, toff > 0, gives dn: charge out of vctrl)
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
.endc
.end
