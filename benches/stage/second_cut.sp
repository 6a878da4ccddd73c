* stage study: the second cut's stage and bias
.subckt stage in out band3 band2 band1 band0 vtn vtp vdd vss
* inverter 1: in -> mid
Mh1 s1p vtp vdd vdd pmos_lvt l=20n nfin=18  ; head, a quarter of the bias's vtp diode, 2.6 uA a fin at tt (pmos_lvt table)
Mp1 mid in s1p vdd pmos_slvt l=20n nfin=5   ; switch, slvt so that the head sets the edge at ss
Mn1 mid in s1n vss nmos_slvt l=20n nfin=4   ; switch
Mf1 s1n vtn vss vss nmos_lvt l=20n nfin=12  ; foot, a quarter of the vtn diode, 3.3-4.7 uA a fin mid-window, moderate inversion (nmos_lvt table)
* inverter 2: mid -> out
Mh2 s2p vtp vdd vdd pmos_lvt l=20n nfin=18
Mp2 out mid s2p vdd pmos_slvt l=20n nfin=5
Mn2 out mid s2n vss nmos_slvt l=20n nfin=4
Mf2 s2n vtn vss vss nmos_lvt l=20n nfin=12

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
.ends stage
.subckt stage_bias vctrl vtn vtp vdd vss
* beta multiplier, 1:4 NMOS pair and 2-fin PMOS mirror
Mr1 n1 n1 vss vss nmos_lvt l=20n nfin=1      ; moderate inversion (gm/ID 21 /V), Iref 2 uA, 1.6 x weak inversion's
Mr2 n2 n1 rs vss nmos_lvt l=20n nfin=4
Rr rs vss {32k*rscale}
Mr3 n1 n2 vdd vdd pmos_lvt l=20n nfin=2
Mr4 n2 n2 vdd vdd pmos_lvt l=20n nfin=2

* start-up: su is a skewed inverter of n1 (rvt PMOS stack, slvt NMOS)
* At zero current su rises and Ms4 pulls n2 down into n1. Running, n1 at about 0.29 V pulls su low.
Ms1 su n1 vss vss nmos_slvt l=20n nfin=2
Ms2 su n1 sp vdd pmos_rvt l=20n nfin=1
Ms3 sp n1 vdd vdd pmos_rvt l=20n nfin=1
Ms4 n2 su n1 vss nmos_lvt l=20n nfin=1

* reference current out of ibias (2 uA, the pump's)
Mo1 ibias n2 vdd vdd pmos_lvt l=20n nfin=2

* line current: floor and transconductor into the vtn diode
* Both are the same degenerated slvt PMOS from vdd, the floor with its gate on vss and the
* transconductor with its gate on vctrl. Their thresholds shift alike over the corners, and the
* window is a fixed share of vdd, so the current's ratio over the search range stays within
* 1.43 ... 1.70 at the corners and crossings. A floor mirrored from the PTAT reference gave
* 1.21 hot and 1.47 cold (doc/notes/dline-second-cut.md).
* The replica runs at 4 x a stage's current: the diodes' shot noise reaches every stage and the
* receiver unfiltered, and its share of the jitter falls as the square root of the current
* (note "bias: its noise on vtn and vtp dominated the random jitter").
R0 vdd sg0 {4.17k*rscale}
Mi0 vtn vss sg0 vdd pmos_slvt l=20n nfin=96   ; floor, about 70 uA
Rdg vdd sg {1.58k*rscale}
Mc1 vtn vctrl sg vdd pmos_slvt l=20n nfin=96  ; about 60 ... 140 uA over the search range

* vtn diode: 4 x a stage foot, the same density (its gm sets the bias pole against 7 stages' gates)
Md1 vtn vtn vss vss nmos_lvt l=20n nfin=48   ; 123-245 uA over the window at tt (nmos_lvt table)
Cdn vtn vss {5f*cscale}
* vtp: matched copy of the diode current into a PMOS diode, about 4 x a stage head
* The diode is 71 fins and a stacked 2+1-fin pair (about 0.6 fin), 72 less about a third of a fin:
* the stages' duty shift moves by about 0.06 % of T a fin at the corners, and 72 fins gave +0.11 %
* at ss, 71 gave -0.12 % at ff (dline bench).
Md2 vtp vtn vss vss nmos_lvt l=20n nfin=48
Md3 vtp vtp vdd vdd pmos_lvt l=20n nfin=71
Md3b d3s vtp vdd vdd pmos_lvt l=20n nfin=2   ; stacked pair: the fraction of a fin
Md3a vtp vtp d3s vdd pmos_lvt l=20n nfin=1
Cdp vtp vdd {5f*cscale}

* wire loads of the internal nets
Cw1 n1 vss {cwire*wscale}
Cw2 n2 vss {cwire*wscale}
Cw3 rs vss {cwire*wscale}
Cw4 su vss {cwire*wscale}
Cw5 sp vss {cwire*wscale}
Cw6 sg vss {cwire*wscale}
Cw7 sg0 vss {cwire*wscale}
Cw8 d3s vss {cwire*wscale}
* the pump's input diode on the reference output
Mib ibias ibias vss vss nmos_lvt l=20n nfin=2
.ends stage_bias
