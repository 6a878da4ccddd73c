* dl_stage: one stage of the delay line
.subckt dl_stage in out band2 band1 band0 vbn vbp vdd vss
* inverter 1: in -> mid
Mh1 s1p vbp vdd vdd pmos_lvt l=20n nfin=18  ; head, a quarter of the bias's vbp diode, 2.6 uA a fin at tt (pmos_lvt table)
Mp1 mid in s1p vdd pmos_slvt l=20n nfin=5   ; switch, slvt so that the head sets the edge at ss
Mn1 mid in s1n vss nmos_slvt l=20n nfin=4   ; switch
Mf1 s1n vbn vss vss nmos_lvt l=20n nfin=12  ; foot, a quarter of the vbn diode, 3.3-4.7 uA a fin mid-window, moderate inversion (nmos_lvt table)
* inverter 2: mid -> out
Mh2 s2p vbp vdd vdd pmos_lvt l=20n nfin=18
Mp2 out mid s2p vdd pmos_slvt l=20n nfin=5
Mn2 out mid s2n vss nmos_slvt l=20n nfin=4
Mf2 s2n vbn vss vss nmos_lvt l=20n nfin=12

* twin of the tap's load on mid
* A tap carries two tap-buffer inputs, two regenerator NAND inputs and 1 fF of wire besides the next
* stage. Mid gets gate loads of the same kind and the same capacitance, so that both inverters see
* the same edges: a head-foot mismatch then cancels between them and the stage keeps the duty.
Mdp1 dm1 mid vdd vdd pmos_lvt l=20n nfin=4   ; two tap-buffer inputs
Mdn1 dm1 mid vss vss nmos_lvt l=20n nfin=4
Mdp2 dm2 mid vdd vdd pmos_slvt l=20n nfin=10 ; two NAND inputs
Mdn2 dm2 mid vss vss nmos_slvt l=20n nfin=8
Cdm1 dm1 vss {cwire*wscale}
Cdm2 dm2 vss {1f*wscale}
Cm1 mid vss {1f*wscale}                      ; the tap's wire
Cm2 mid vss {1.5f*cscale}                    ; trims the balance, bench dline at tt

* band load on mid: 1, 2, 4 units of 0.8 fF switched at the bottom plate, leaker across each
* An enabled capacitor loads both edges alike and keeps no charge history. The 20 Mohm leaker holds
* a disabled one's DC charge at zero, so that its plate follows the node after any idle time and the
* first edge after a drained line is not slowed by a plate clamped under vss.
Ma0 ca0 band0 vss vss nmos_lvt l=20n nfin=1
Ma1 ca1 band1 vss vss nmos_lvt l=20n nfin=2
Ma2 ca2 band2 vss vss nmos_lvt l=20n nfin=4
Cba0 mid ca0 {0.8f*cscale}
Rla0 mid ca0 {20meg*rscale}
Cba1 mid ca1 {1.6f*cscale}
Rla1 mid ca1 {20meg*rscale}
Cba2 mid ca2 {3.2f*cscale}
Rla2 mid ca2 {20meg*rscale}

* band load on out: the same
Mb0 cb0 band0 vss vss nmos_lvt l=20n nfin=1
Mb1 cb1 band1 vss vss nmos_lvt l=20n nfin=2
Mb2 cb2 band2 vss vss nmos_lvt l=20n nfin=4
Cbb0 out cb0 {0.8f*cscale}
Rlb0 out cb0 {20meg*rscale}
Cbb1 out cb1 {1.6f*cscale}
Rlb1 out cb1 {20meg*rscale}
Cbb2 out cb2 {3.2f*cscale}
Rlb2 out cb2 {20meg*rscale}

* wire loads of the internal nets
Cw1 mid vss {cwire*wscale}
Cw2 s1p vss {cwire*wscale}
Cw3 s1n vss {cwire*wscale}
Cw4 s2p vss {cwire*wscale}
Cw5 s2n vss {cwire*wscale}
Cw6 ca0 vss {cwire*wscale}
Cw7 ca1 vss {cwire*wscale}
Cw8 ca2 vss {cwire*wscale}
Cw9 cb0 vss {cwire*wscale}
Cw10 cb1 vss {cwire*wscale}
Cw11 cb2 vss {cwire*wscale}
.ends dl_stage
