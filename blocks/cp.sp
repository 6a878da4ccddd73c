* cp: switched charge pump, I_CP ~ 110 uA at tt, for g = K_DL*I_CP/C_loop ~ 0.1 at 3.2 GHz on 500 fF.
* Bias: the 2 uA from ibias (diode Mdn) x10 (Mm10) into the PMOS diode (Mdpb/Mdpt, 20 uA, gives vbp);
* vbp x1 (Mp20b/Mp20t) into the NMOS diode (Mdnb/Mdnt, 20 uA, gives vbn). Always-on: 40 uA (28 uW).
* Each source is a self-cascode (bottom device with a wider top device on the same gate, as in its
* diode) with the switch between the two: the top device keeps the switch node's swing away from
* vctrl, so the charge it shares is small and does not depend on vctrl. No current flows while a
* switch is open (the bottom device pulls its drain to the rail).
* Up: upb = !up (one inverter) into the PMOS switch; dn drives the NMOS switch directly.
* Clamps: a skewed inverter on vctrl per end. High end (trip ~0.515 V at tt): okhb falls and Msh pulls
* the up source's gate vbpu to vdd (Rup isolates vbp, which also feeds the dn side). Low end (trip
* ~0.19 V at tt): lol rises and Msl shorts vbn: the dn source and the preset path stop.
* vc_preset (active high) pulls vctrl down through the dn source (Mpre bypasses the dn switch),
* stopped by the low clamp.
* 25 devices. Figures: benches/pdcp.sp.
.subckt cp up dn vc_preset vctrl ibias vdd vss
* -- bias chain
Mdn ibias ibias vss vss nmos_lvt l=20n nfin=1      ; 2 uA reference diode
Mm10 vbp ibias vss vss nmos_lvt l=20n nfin=10      ; x10: 20 uA (its Vds ~ the diode's: ratio holds)
Mdpb pc vbp vdd vdd pmos_slvt l=20n nfin=4         ; 5 uA a fin: low Vsg leaves headroom at the top end
Mdpt vbp vbp pc vdd pmos_slvt l=20n nfin=8         ; self-cascode top, 2x the bottom (as in the up source)
Mp20b pd vbp vdd vdd pmos_slvt l=20n nfin=4        ; 20 uA copy for the dn side
Mp20t vbn vbp pd vdd pmos_slvt l=20n nfin=8
Mdnt vbn vbn nc vss nmos_slvt l=20n nfin=8         ; NMOS diode, same shape as the dn source
Mdnb nc vbn vss vss nmos_lvt l=20n nfin=4
Cdn vbn vss {20f*cscale}                           ; holds vbn against switch kicks
Rup vbp vbpu {200k*rscale}                         ; isolates vbp when the high clamp lifts vbpu
Cup vbpu vdd {10f*cscale}                          ; filters kicks; 2 ns recovery after a clamp
* -- up source: 31 fins for 110 uA (x7.75 of the 4-fin diode: its switch drop costs ~25 %)
Mupb yu vbpu vdd vdd pmos_slvt l=20n nfin=31
Mups xu upb yu vdd pmos_lvt l=20n nfin=12          ; switch: 12 fins, ~20 mV drop at 110 uA
Mupt vctrl vbpu xu vdd pmos_slvt l=20n nfin=62     ; top: isolates xu from vctrl
* -- dn source: 25 fins, sized so that up = dn at mid-window (0.35 V) at tt
Mdnt2 vctrl vbn xd vss nmos_slvt l=20n nfin=50
Mdns xd dn yd vss nmos_lvt l=20n nfin=12
Mdnb2 yd vbn vss vss nmos_lvt l=20n nfin=25
Mpre xd vc_preset yd vss nmos_lvt l=20n nfin=2     ; preset: the dn source's current, ~1.5 ns for 0.3 V
* -- up switch drive
Miu upb up vdd vdd pmos_lvt l=20n nfin=2
Mid upb up vss vss nmos_lvt l=20n nfin=2
* -- high clamp: strong slvt PMOS against two sram NMOS in series (trip near vdd - 0.18 V)
Mhip okhb vctrl vdd vdd pmos_slvt l=20n nfin=4
Mhin1 okhb vctrl hm vss nmos_sram l=20n nfin=1
Mhin2 hm vctrl vss vss nmos_sram l=20n nfin=1
Msh vbpu okhb vdd vdd pmos_lvt l=20n nfin=2        ; lifts vbpu: up source off
* -- low clamp: strong slvt NMOS against two sram PMOS in series (trip near 0.19 V)
Mlon lol vctrl vss vss nmos_slvt l=20n nfin=4
Mlop1 lol vctrl lm vdd pmos_sram l=20n nfin=1
Mlop2 lm vctrl vdd vdd pmos_sram l=20n nfin=1
Msl vbn lol vss vss nmos_lvt l=20n nfin=2          ; shorts vbn: dn source and preset off
* -- wire load on every internal net
Cw1 vbp vss {cwire*wscale}
Cw2 pc vss {cwire*wscale}
Cw3 pd vss {cwire*wscale}
Cw4 vbn vss {cwire*wscale}
Cw5 nc vss {cwire*wscale}
Cw6 vbpu vss {cwire*wscale}
Cw7 yu vss {cwire*wscale}
Cw8 xu vss {cwire*wscale}
Cw9 xd vss {cwire*wscale}
Cw10 yd vss {cwire*wscale}
Cw11 upb vss {cwire*wscale}
Cw12 okhb vss {cwire*wscale}
Cw13 hm vss {cwire*wscale}
Cw14 lol vss {cwire*wscale}
Cw15 lm vss {cwire*wscale}
.ends cp
