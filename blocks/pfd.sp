* pfd: reset phase detector with a masked first ref edge
.subckt pfd ref fb arm up dn vdd vss
* -- input inverters: the tap's only load
Mpri rb ref vdd vdd pmos_lvt l=20n nfin=2   ; tap load fixed by the plan (same as tapload)
Mnri rb ref vss vss nmos_lvt l=20n nfin=2
Mpfi fbb fb vdd vdd pmos_lvt l=20n nfin=2   ; tap load fixed by the plan
Mnfi fbb fb vss vss nmos_lvt l=20n nfin=2
Mfdp fdum fbb vdd vdd pmos_lvt l=20n nfin=1 ; dummy: the mask flop's and keeper's clock gates on rb
Mfdn fdum fbb vss vss nmos_lvt l=20n nfin=2
* -- up flop, clocked by fb: its output node is up itself; x low = armed, x high pulls up low
Mxup xu rstb vdd vdd pmos_lvt l=20n nfin=3  ; reset lifts x: sets the pulse's end (3 fins: <30 ps at ss)
Mxun1 xu fbb xu1 vss nmos_lvt l=20n nfin=1  ; arming: a half period to do it, slow is fine
Mxun2 xu1 rstb vss vss nmos_lvt l=20n nfin=1
Mup1 up1 fbb vdd vdd pmos_lvt l=20n nfin=3  ; timing path: the fb edge lifts up through two PMOS
Mup2 up xu up1 vdd pmos_lvt l=20n nfin=3
Mupn up xu vss vss nmos_lvt l=20n nfin=3    ; x high ends the pulse (drives the pump's 24-fin switch)
* -- dn flop, clocked by ref: same sizes; arming also needs mk
Mxdp xd rstb vdd vdd pmos_lvt l=20n nfin=3
Mxdn1 xd rb xd1 vss nmos_lvt l=20n nfin=1
Mxdn2 xd1 rstb xd2 vss nmos_lvt l=20n nfin=1
Mxdn3 xd2 mk vss vss nmos_lvt l=20n nfin=1  ; mask: not armed before the first ref edge
Mxdk xd mk vdd vdd pmos_lvt l=20n nfin=1    ; keeper: xd held high (static) while masked
Mdn1 dn1 rb vdd vdd pmos_lvt l=20n nfin=3
Mdn2 dn xd dn1 vdd pmos_lvt l=20n nfin=3
Mdnn dn xd vss vss nmos_lvt l=20n nfin=3
* -- mask flop: D = arm, clocked by ref; the first ref edge after arm only sets mk
Mxmp xm arm vdd vdd pmos_lvt l=20n nfin=1
Mxmn1 xm rb xm1 vss nmos_lvt l=20n nfin=1
Mxmn2 xm1 arm vss vss nmos_lvt l=20n nfin=1
Mmk1 mk1 rb vdd vdd pmos_lvt l=20n nfin=1
Mmk2 mk xm mk1 vdd pmos_lvt l=20n nfin=1
Mmkn mk xm vss vss nmos_lvt l=20n nfin=1
* mask keeper: mk is static while ref is stopped, so a stopped ref can't arm the dn flop by leakage
Mmki1 mkb mk vdd vdd pmos_lvt l=20n nfin=1
Mmki2 mkb mk vss vss nmos_lvt l=20n nfin=1
Mmkl1 mk mkb mkl vss nmos_lvt l=20n nfin=1  ; holds mk low while ref is low (off while ref is high)
Mmkl2 mkl rb vss vss nmos_lvt l=20n nfin=1
Mmkh1 mk mkb mkh vdd pmos_lvt l=20n nfin=1  ; holds mk high while arm is high (off once xm rises)
Mmkh2 mkh xm vdd vdd pmos_lvt l=20n nfin=1
* -- reset: rstb = !(up.dn + armb), one AOI21; arm low holds up and dn low
Mpa armb arm vdd vdd pmos_lvt l=20n nfin=1
Mna armb arm vss vss nmos_lvt l=20n nfin=1
Mr1 rstb up ra vss nmos_lvt l=20n nfin=3    ; up.dn pulls rstb low: the start of the reset
Mr2 ra dn vss vss nmos_lvt l=20n nfin=3
Mr3 rstb armb vss vss nmos_lvt l=20n nfin=1
Mr4 rp up vdd vdd pmos_lvt l=20n nfin=1     ; restores rstb as soon as either output falls
Mr5 rp dn vdd vdd pmos_lvt l=20n nfin=1
Mr6 rstb armb rp vdd pmos_lvt l=20n nfin=2
* -- wire load on every internal net
Cw1 rb vss {cwire*wscale}
Cw2 fbb vss {cwire*wscale}
Cw3 fdum vss {cwire*wscale}
Cw4 xu vss {cwire*wscale}
Cw5 xu1 vss {cwire*wscale}
Cw6 up1 vss {cwire*wscale}
Cw7 xd vss {cwire*wscale}
Cw8 xd1 vss {cwire*wscale}
Cw9 xd2 vss {cwire*wscale}
Cw10 dn1 vss {cwire*wscale}
Cw11 xm vss {cwire*wscale}
Cw12 xm1 vss {cwire*wscale}
Cw13 mk1 vss {cwire*wscale}
Cw14 mk vss {cwire*wscale}
Cw15 armb vss {cwire*wscale}
Cw16 ra vss {cwire*wscale}
Cw17 rp vss {cwire*wscale}
Cw18 rstb vss {cwire*wscale}
Cw19 mkb vss {cwire*wscale}
Cw20 mkl vss {cwire*wscale}
Cw21 mkh vss {cwire*wscale}
.ends pfd
