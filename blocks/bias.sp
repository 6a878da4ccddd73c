* bias: reference and replica bias of the delay line
.subckt bias vctrl vbn vbp ibias vdd vss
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

* line current: floor and transconductor into the vbn diode
* Both are the same degenerated slvt PMOS from vdd, the floor with its gate on vss and the
* transconductor with its gate on vctrl. Their thresholds shift alike over the corners, and the
* window is a fixed share of vdd, so the current's ratio over the search range stays within
* 1.43 ... 1.70 at the corners and crossings. A floor mirrored from the PTAT reference gave
* 1.21 hot and 1.47 cold (doc/notes/dline-second-cut.md).
* The replica runs at 4 x a stage's current: the diodes' shot noise reaches every stage and the
* receiver unfiltered, and its share of the jitter falls as the square root of the current
* (note "bias: its noise on vbn and vbp dominated the random jitter").
R0 vdd sg0 {4.17k*rscale}
Mi0 vbn vss sg0 vdd pmos_slvt l=20n nfin=96   ; floor, about 70 uA
Rdg vdd sg {1.58k*rscale}
Mc1 vbn vctrl sg vdd pmos_slvt l=20n nfin=96  ; about 60 ... 140 uA over the search range

* vbn diode: 4 x a stage foot, the same density (its gm sets the bias pole against 7 stages' gates)
Md1 vbn vbn vss vss nmos_lvt l=20n nfin=48   ; 123-245 uA over the window at tt (nmos_lvt table)
Cdn vbn vss {5f*cscale}
* vbp: matched copy of the diode current into a PMOS diode, about 4 x a stage head
* The diode is 71 fins and a stacked 2+1-fin pair (about 0.6 fin), 72 less about a third of a fin:
* the stages' duty shift moves by about 0.06 % of T a fin at the corners, and 72 fins gave +0.11 %
* at ss, 71 gave -0.12 % at ff (dline bench).
Md2 vbp vbn vss vss nmos_lvt l=20n nfin=48
Md3 vbp vbp vdd vdd pmos_lvt l=20n nfin=71
Md3b d3s vbp vdd vdd pmos_lvt l=20n nfin=2   ; stacked pair: the fraction of a fin
Md3a vbp vbp d3s vdd pmos_lvt l=20n nfin=1
Cdp vbp vdd {5f*cscale}

* wire loads of the internal nets
Cw1 n1 vss {cwire*wscale}
Cw2 n2 vss {cwire*wscale}
Cw3 rs vss {cwire*wscale}
Cw4 su vss {cwire*wscale}
Cw5 sp vss {cwire*wscale}
Cw6 sg vss {cwire*wscale}
Cw7 sg0 vss {cwire*wscale}
Cw8 d3s vss {cwire*wscale}
.ends bias
