* cp: replica-matched charge pump with clamps
.subckt cp up dn vc_preset vctrl ibias vdd vss
* -- bias: vbn from the 2 uA reference, with the dn switch's replica (2 x 1 fin stacked = 1/2 fin)
Mdn ibias ibias sdr vss nmos_lvt l=20n nfin=1      ; 2 uA a fin: moderate inversion, Vgs ~ 0.3 V
Mdnr1 sdr vdd sdr2 vss nmos_rvt l=20n nfin=1       ; 1/48 of the dn source with 1/48 of its switch
Mdnr2 sdr2 vdd vss vss nmos_rvt l=20n nfin=1
* -- main up: rail-side switch, so the node that swings is su, not vctrl
Mups su upb vdd vdd pmos_sram l=20n nfin=24        ; sram: 0.27 nA a fin off at 125 C, ~40 mV drop at tt
Mupb vctrl vbpu su vdd pmos_lvt l=20n nfin=24      ; lvt: 0.1 uA left at Vsg = 0 (clamped) at 125 C
* -- main dn
Mdnb vctrl vbnm sd vss nmos_lvt l=20n nfin=48      ; 48 x the diode: 96 uA
Mdns sd dn vss vss nmos_rvt l=20n nfin=24          ; rvt: full current from short pulses; off leak balances Mups
Mpre sd vc_preset vss vss nmos_rvt l=20n nfin=2    ; preset: ~8 uA, 0.3 V in about 20 ns
* -- up switch drive, skewed (strong pull-up) so that up and dn charges match at zero phase error
Miu upb up vdd vdd pmos_rvt l=20n nfin=8
Mid upb up vss vss nmos_lvt l=20n nfin=4
* -- replica, 1/8 of the main pump, both switches on: the amplifier sets vbp so that vrep = vctrl
Mrps rsu vss vdd vdd pmos_sram l=20n nfin=3
Mrpb vrep vbp rsu vdd pmos_lvt l=20n nfin=3
Mrnb vrep ibias rsd vss nmos_lvt l=20n nfin=6
Mrns rsd vdd vss vss nmos_rvt l=20n nfin=3
* -- amplifier: vbp in phase with vrep (diode side), PMOS input for vctrl down to the low clamp;
*    its output reaches 0.05 V, the up source's gate at the window's top at ss
Ma1 ad vrep at vdd pmos_slvt l=20n nfin=2
Ma2 vbp vctrl at vdd pmos_slvt l=20n nfin=2
Ma3 ad ad vss vss nmos_lvt l=20n nfin=1
Ma4 vbp ad vss vss nmos_lvt l=20n nfin=1
Rat vdd at {150k*rscale}                           ; tail ~1 uA
Cbp vbp vdd {100f*cscale}                          ; dominant pole of the replica loop
Rup vbp vbpu {1meg*rscale}                         ; lets Mhk lift vbpu without loading the amplifier
Cup vbpu vdd {20f*cscale}                          ; holds vbpu against the switch's kicks
Rdn ibias vbnm {1meg*rscale}                       ; lets Mlk pull vbnm down (0.3 uA from the diode)
Cdn vbnm vss {50f*cscale}
* -- window references from one vdd divider (7 Mohm, 0.1 uA): vrh = 0.76 vdd, vrl = 0.254 vdd
Rv1 vdd vrh {1.68meg*rscale}
Rv2 vrh vrl {3.54meg*rscale}
Rv3 vrl vss {1.78meg*rscale}
* -- high clamp: NMOS pair (common mode ~0.5 V), kh = vdd inside the window
Mh1 kh vctrl ht vss nmos_lvt l=20n nfin=4          ; 2x Mh2: its PTAT offset offsets the ratio's spread
Mh2 hd vrh ht vss nmos_lvt l=20n nfin=2
Mh3 hd hd vdd vdd pmos_lvt l=20n nfin=1
Mh4 kh hd vdd vdd pmos_lvt l=20n nfin=1
Rht ht vss {300k*rscale}
Mhk vbpu kh2 vdd vdd pmos_sram l=20n nfin=2        ; sram: its off leak (0.3 mV on vbpu) does not detune up
* -- low clamp: PMOS pair (common mode ~0.17 V), kl = 0 inside the window
Ml1 kl vctrl lt vdd pmos_rvt l=20n nfin=2          ; rvt: lifts lt (kl's high level) to ~0.45 V
Ml2 ld vrl lt vdd pmos_rvt l=20n nfin=2
Ml3 ld ld vss vss nmos_lvt l=20n nfin=1
Ml4 kl ld vss vss nmos_lvt l=20n nfin=1
Rlt vdd lt {300k*rscale}
Mlk vbnm kl2 vss vss nmos_sram l=20n nfin=4        ; sram: 0.1 nA off, no pull on vbnm inside the window
* -- clamp drive: full-swing copies of kh and kl for the source cut-off and the bleeds
Mhi1 khb kh vdd vdd pmos_lvt l=20n nfin=1
Mhi2 khb kh vss vss nmos_rvt l=20n nfin=1          ; rvt: off at kh's low level (ht, ~0.3 V)
Mhi3 kh2 khb vdd vdd pmos_lvt l=20n nfin=1
Mhi4 kh2 khb vss vss nmos_lvt l=20n nfin=1
Mli1 klb kl vdd vdd pmos_rvt l=20n nfin=1          ; rvt: off at kl's high level (lt, ~0.45 V)
Mli2 klb kl vss vss nmos_lvt l=20n nfin=1
Mli3 kl2 klb vdd vdd pmos_lvt l=20n nfin=1
Mli4 kl2 klb vss vss nmos_lvt l=20n nfin=1
* -- clamp bleeds: hold vctrl at the trip against the cut-off source's leak
Mhb1 vctrl khb hb vss nmos_sram l=20n nfin=1       ; sram: 25 pA off at 125 C
Mhb2 hb vdd vss vss nmos_sram l=20n nfin=1         ; always on: halves the bleed, no floating node
Mlb1 vctrl klb lb vdd pmos_sram l=20n nfin=1
Mlb2 lb vss vdd vdd pmos_sram l=20n nfin=1         ; always on: halves the bleed
* -- wire load on every internal net
Cw1 sdr vss {cwire*wscale}
Cw2 sdr2 vss {cwire*wscale}
Cw3 su vss {cwire*wscale}
Cw4 vbpu vss {cwire*wscale}
Cw5 vbnm vss {cwire*wscale}
Cw6 sd vss {cwire*wscale}
Cw7 upb vss {cwire*wscale}
Cw8 rsu vss {cwire*wscale}
Cw9 vrep vss {cwire*wscale}
Cw10 rsd vss {cwire*wscale}
Cw11 vbp vss {cwire*wscale}
Cw12 ad vss {cwire*wscale}
Cw13 at vss {cwire*wscale}
Cw14 vrh vss {cwire*wscale}
Cw15 vrl vss {cwire*wscale}
Cw16 kh vss {cwire*wscale}
Cw17 ht vss {cwire*wscale}
Cw18 hd vss {cwire*wscale}
Cw19 kl vss {cwire*wscale}
Cw20 lt vss {cwire*wscale}
Cw21 ld vss {cwire*wscale}
Cw22 khb vss {cwire*wscale}
Cw23 hb vss {cwire*wscale}
Cw24 klb vss {cwire*wscale}
Cw25 lb vss {cwire*wscale}
Cw26 kh2 vss {cwire*wscale}
Cw27 kl2 vss {cwire*wscale}
.ends cp
