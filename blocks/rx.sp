* rx: input receiver with split duty trim and glitch-free gate
.subckt rx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd vss

* input inverter and free-running clock
Mpi x ckin vdd vdd pmos_lvt l=20n nfin=12     ; drives 42 switch fins of inv1 with a sharp edge
Mni x ckin vss vss nmos_lvt l=20n nfin=8
Mpf ckf x vdd vdd pmos_lvt l=20n nfin=4      ; keeps div8's kickback off x
Mnf ckf x vss vss nmos_lvt l=20n nfin=3

* local rails: the line's current, scaled up for the trim stage
* The trim stage's feet and heads are not hung on vbn and vbp themselves: 130 fins of gates there would
* slow the line's bias and kick it on every edge.
Mrl1 vbnl vbp vdd vdd pmos_lvt l=20n nfin=9   ; 6 vbn fins of current into a 2-fin diode: vbnl fin = 3 vbn fins
Mrl2 vbnl vbnl vss vss nmos_lvt l=20n nfin=2
Mrl3 vbpl vbn vss vss nmos_lvt l=20n nfin=9   ; 9 vbn fins into a 4-fin diode: vbpl fin = 3/4 vbnl fin
Mrl4 vbpl vbpl vdd vdd pmos_lvt l=20n nfin=4
Crn vbnl vss {10f*cscale}
Crp vbpl vdd {10f*cscale}

* leg biases, one for each set of legs, mirrors of the local rails
* The legs are slvt and their diodes mostly lvt. The slvt-to-lvt current ratio rises as the temperature
* falls, and it makes up for the line's current at a fixed vctrl, which is highest at ff (cold) and lowest
* at ss (hot): all-lvt legs gave a trim range 1.8 times wider at ss than at ff. The slvt fins in each diode
* set how much of that ratio reaches the legs.
Mtb1 vbnu vbpl vdd vdd pmos_lvt l=20n nfin=1   ; 3/4 of a vbnl fin of current
Mtb2 vbnu vbnu vss vss nmos_lvt l=20n nfin=21  ; trim_up N legs, 4 slvt and 21 lvt fins: the trim range
Mtb2s vbnu vbnu vss vss nmos_slvt l=20n nfin=4 ; within 13 ... 19 % at the three corners
Mtd1 vbnd vbpl vdd vdd pmos_lvt l=20n nfin=1
Mtd2 vbnd vbnd vss vss nmos_lvt l=20n nfin=27  ; trim_dn N legs, weaker than trim_up's; 25 lvt fins
Mtd2s vbnd vbnd vss vss nmos_slvt l=20n nfin=4 ; killed ckr at ff, window top, 60 % input, -63
Mtb3 vbpu vbnl vss vss nmos_lvt l=20n nfin=1   ; one vbnl fin of current
Mtb4 vbpu vbpu vdd vdd pmos_lvt l=20n nfin=42  ; trim_up P legs, twice the N diode: the P legs move
Mtb4s vbpu vbpu vdd vdd pmos_slvt l=20n nfin=8 ; their node as far as the N legs
Mtd3 vbpd vbnl vss vss nmos_lvt l=20n nfin=1
Mtd4 vbpd vbpd vdd vdd pmos_lvt l=20n nfin=54  ; trim_dn P legs
Mtd4s vbpd vbpd vdd vdd pmos_slvt l=20n nfin=8
Cdn vbnu vss {10f*cscale}                     ; holds the leg bias when a code switches 32 fins
Cdp vbpu vdd {10f*cscale}
Cdn2 vbnd vss {10f*cscale}
Cdp2 vbpd vdd {10f*cscale}

* complements of the trim words
Mitub0 tub0 trim_up0 vdd vdd pmos_lvt l=20n nfin=1
Mjtub0 tub0 trim_up0 vss vss nmos_lvt l=20n nfin=1
Mitub1 tub1 trim_up1 vdd vdd pmos_lvt l=20n nfin=1
Mjtub1 tub1 trim_up1 vss vss nmos_lvt l=20n nfin=1
Mitub2 tub2 trim_up2 vdd vdd pmos_lvt l=20n nfin=1
Mjtub2 tub2 trim_up2 vss vss nmos_lvt l=20n nfin=1
Mitub3 tub3 trim_up3 vdd vdd pmos_lvt l=20n nfin=1
Mjtub3 tub3 trim_up3 vss vss nmos_lvt l=20n nfin=1
Mitub4 tub4 trim_up4 vdd vdd pmos_lvt l=20n nfin=1
Mjtub4 tub4 trim_up4 vss vss nmos_lvt l=20n nfin=1
Mitub5 tub5 trim_up5 vdd vdd pmos_lvt l=20n nfin=1
Mjtub5 tub5 trim_up5 vss vss nmos_lvt l=20n nfin=1
Mitdb0 tdb0 trim_dn0 vdd vdd pmos_lvt l=20n nfin=1
Mjtdb0 tdb0 trim_dn0 vss vss nmos_lvt l=20n nfin=1
Mitdb1 tdb1 trim_dn1 vdd vdd pmos_lvt l=20n nfin=1
Mjtdb1 tdb1 trim_dn1 vss vss nmos_lvt l=20n nfin=1
Mitdb2 tdb2 trim_dn2 vdd vdd pmos_lvt l=20n nfin=1
Mjtdb2 tdb2 trim_dn2 vss vss nmos_lvt l=20n nfin=1
Mitdb3 tdb3 trim_dn3 vdd vdd pmos_lvt l=20n nfin=1
Mjtdb3 tdb3 trim_dn3 vss vss nmos_lvt l=20n nfin=1
Mitdb4 tdb4 trim_dn4 vdd vdd pmos_lvt l=20n nfin=1
Mjtdb4 tdb4 trim_dn4 vss vss nmos_lvt l=20n nfin=1
Mitdb5 tdb5 trim_dn5 vdd vdd pmos_lvt l=20n nfin=1
Mjtdb5 tdb5 trim_dn5 vss vss nmos_lvt l=20n nfin=1

* inv1 (x -> t1), starved both ways
Mh1 h1 vbpl vdd vdd pmos_lvt l=20n nfin=22    ; head: 16.5 vbnl fins of current, 1.5 x the foot
Mp1 t1 x h1 vdd pmos_lvt l=20n nfin=28      ; switches wider than head and foot: the current sets the edge
Mn1 t1 x n1 vss nmos_lvt l=20n nfin=14
Mf1 n1 vbnl vss vss nmos_lvt l=20n nfin=11    ; foot: sets the code-0 edge, and with it the range

* t1 legs: trim_up pulls down, trim_dn pulls up
* Each leg is a current source with its switch on the rail side, in the leg's own fin count.
Mlna0 t1 vbnu sna0 vss nmos_slvt l=20n nfin=1
Msna0 sna0 trim_up0 vss vss nmos_lvt l=20n nfin=1
Mlna1 t1 vbnu sna1 vss nmos_slvt l=20n nfin=2
Msna1 sna1 trim_up1 vss vss nmos_lvt l=20n nfin=2
Mlna2 t1 vbnu sna2 vss nmos_slvt l=20n nfin=4
Msna2 sna2 trim_up2 vss vss nmos_lvt l=20n nfin=4
Mlna3 t1 vbnu sna3 vss nmos_slvt l=20n nfin=8
Msna3 sna3 trim_up3 vss vss nmos_lvt l=20n nfin=8
Mlna4 t1 vbnu sna4 vss nmos_slvt l=20n nfin=16
Msna4 sna4 trim_up4 vss vss nmos_lvt l=20n nfin=16
Mlna5 t1 vbnu sna5 vss nmos_slvt l=20n nfin=32
Msna5 sna5 trim_up5 vss vss nmos_lvt l=20n nfin=32
Mlpf0 t1 vbpd spf0 vdd pmos_slvt l=20n nfin=1
Mspf0 spf0 tdb0 vdd vdd pmos_lvt l=20n nfin=1
Mlpf1 t1 vbpd spf1 vdd pmos_slvt l=20n nfin=2
Mspf1 spf1 tdb1 vdd vdd pmos_lvt l=20n nfin=2
Mlpf2 t1 vbpd spf2 vdd pmos_slvt l=20n nfin=4
Mspf2 spf2 tdb2 vdd vdd pmos_lvt l=20n nfin=4
Mlpf3 t1 vbpd spf3 vdd pmos_slvt l=20n nfin=8
Mspf3 spf3 tdb3 vdd vdd pmos_lvt l=20n nfin=8
Mlpf4 t1 vbpd spf4 vdd pmos_slvt l=20n nfin=16
Mspf4 spf4 tdb4 vdd vdd pmos_lvt l=20n nfin=16
Mlpf5 t1 vbpd spf5 vdd pmos_slvt l=20n nfin=32
Mspf5 spf5 tdb5 vdd vdd pmos_lvt l=20n nfin=32

* t1 fixed and band load
Cf1 t1 vss {1.5f*cscale}                     ; with the leg drains, band 0 sets the 3.2 GHz range
Ma0 ca0 band0 vss vss nmos_lvt l=20n nfin=1
Ma1 ca1 band1 vss vss nmos_lvt l=20n nfin=2
Ma2 ca2 band2 vss vss nmos_lvt l=20n nfin=4
Cba0 t1 ca0 {1.1f*cscale}                    ; 1.4 x the line's band units, leg drains load t1 more
Rla0 t1 ca0 {20meg*rscale}
Cba1 t1 ca1 {2.2f*cscale}
Rla1 t1 ca1 {20meg*rscale}
Cba2 t1 ca2 {4.4f*cscale}
Rla2 t1 ca2 {20meg*rscale}

* inv2 (t1 -> t2), as inv1 with a wider foot
Mh2 h2 vbpl vdd vdd pmos_lvt l=20n nfin=22
Mp2 t2 t1 h2 vdd pmos_lvt l=20n nfin=28
Mn2 t2 t1 n2 vss nmos_lvt l=20n nfin=14
Mf2 n2 vbnl vss vss nmos_lvt l=20n nfin=14    ; 14 not 11, t2's low phase reaches 20 % of vdd at ss, +63

* t2 legs: trim_dn pulls down, trim_up pulls up
Mlnc0 t2 vbnd snc0 vss nmos_slvt l=20n nfin=1
Msnc0 snc0 trim_dn0 vss vss nmos_lvt l=20n nfin=1
Mlnc1 t2 vbnd snc1 vss nmos_slvt l=20n nfin=2
Msnc1 snc1 trim_dn1 vss vss nmos_lvt l=20n nfin=2
Mlnc2 t2 vbnd snc2 vss nmos_slvt l=20n nfin=4
Msnc2 snc2 trim_dn2 vss vss nmos_lvt l=20n nfin=4
Mlnc3 t2 vbnd snc3 vss nmos_slvt l=20n nfin=8
Msnc3 snc3 trim_dn3 vss vss nmos_lvt l=20n nfin=8
Mlnc4 t2 vbnd snc4 vss nmos_slvt l=20n nfin=16
Msnc4 snc4 trim_dn4 vss vss nmos_lvt l=20n nfin=16
Mlnc5 t2 vbnd snc5 vss nmos_slvt l=20n nfin=32
Msnc5 snc5 trim_dn5 vss vss nmos_lvt l=20n nfin=32
Mlpg0 t2 vbpu spg0 vdd pmos_slvt l=20n nfin=1
Mspg0 spg0 tub0 vdd vdd pmos_lvt l=20n nfin=1
Mlpg1 t2 vbpu spg1 vdd pmos_slvt l=20n nfin=2
Mspg1 spg1 tub1 vdd vdd pmos_lvt l=20n nfin=2
Mlpg2 t2 vbpu spg2 vdd pmos_slvt l=20n nfin=4
Mspg2 spg2 tub2 vdd vdd pmos_lvt l=20n nfin=4
Mlpg3 t2 vbpu spg3 vdd pmos_slvt l=20n nfin=8
Mspg3 spg3 tub3 vdd vdd pmos_lvt l=20n nfin=8
Mlpg4 t2 vbpu spg4 vdd pmos_slvt l=20n nfin=16
Mspg4 spg4 tub4 vdd vdd pmos_lvt l=20n nfin=16
Mlpg5 t2 vbpu spg5 vdd pmos_slvt l=20n nfin=32
Mspg5 spg5 tub5 vdd vdd pmos_lvt l=20n nfin=32

* t2 fixed and band load
Cf2 t2 vss {1.5f*cscale}
Mb0 cb0 band0 vss vss nmos_lvt l=20n nfin=1
Mb1 cb1 band1 vss vss nmos_lvt l=20n nfin=2
Mb2 cb2 band2 vss vss nmos_lvt l=20n nfin=4
Cbb0 t2 cb0 {1.1f*cscale}
Rlb0 t2 cb0 {20meg*rscale}
Cbb1 t2 cb1 {2.2f*cscale}
Rlb1 t2 cb1 {20meg*rscale}
Cbb2 t2 cb2 {4.4f*cscale}
Rlb2 t2 cb2 {20meg*rscale}

* square up t2 for the gate and its flop
Mq1 k1 t2 vdd vdd pmos_lvt l=20n nfin=2      ; low threshold: raises code 0's duty about 4 % of T,
Mq2 k1 t2 vss vss nmos_lvt l=20n nfin=3      ; centring 40 and 60 % inputs in the trim; same load as 4/1
Mq3 k2 k1 vdd vdd pmos_lvt l=20n nfin=4
Mq4 k2 k1 vss vss nmos_lvt l=20n nfin=3

* enable flop: master open while k2 is high, slave while k2 is low
Mm1 m1 rx_on vdd vdd pmos_lvt l=20n nfin=1
Mm2 mq k1 m1 vdd pmos_lvt l=20n nfin=1
Mm3 mq k2 m2 vss nmos_lvt l=20n nfin=1
Mm4 m2 rx_on vss vss nmos_lvt l=20n nfin=1
Ms1 s1 mq vdd vdd pmos_lvt l=20n nfin=1
Ms2 en k2 s1 vdd pmos_lvt l=20n nfin=1
Ms3 en k1 s2 vss nmos_lvt l=20n nfin=1
Ms4 s2 mq vss vss nmos_lvt l=20n nfin=1

* ckr = k2 AND en
Mga1 ckrb k2 vdd vdd pmos_lvt l=20n nfin=2
Mga2 ckrb en vdd vdd pmos_lvt l=20n nfin=2
Mga3 ckrb k2 g1 vss nmos_lvt l=20n nfin=2
Mga4 g1 en vss vss nmos_lvt l=20n nfin=2
Mo1 ckr ckrb vdd vdd pmos_lvt l=20n nfin=4   ; drives the line's first stage and its wire
Mo2 ckr ckrb vss vss nmos_lvt l=20n nfin=3

* wire loads, completed to binary on the legs' sources
* An off leg's source floats and is charged through the leg on every cycle of its node. Each source
* therefore carries wire load in proportion to its fins, so that the off legs load the node in
* proportion to their weight: with one wire load a source, 31 -> 32 stepped twice as far as its
* neighbours.
Csna1 sna1 vss {cwire*wscale*1}
Csna2 sna2 vss {cwire*wscale*3}
Csna3 sna3 vss {cwire*wscale*7}
Csna4 sna4 vss {cwire*wscale*15}
Csna5 sna5 vss {cwire*wscale*31}
Cspf1 spf1 vss {cwire*wscale*1}
Cspf2 spf2 vss {cwire*wscale*3}
Cspf3 spf3 vss {cwire*wscale*7}
Cspf4 spf4 vss {cwire*wscale*15}
Cspf5 spf5 vss {cwire*wscale*31}
Csnc1 snc1 vss {cwire*wscale*1}
Csnc2 snc2 vss {cwire*wscale*3}
Csnc3 snc3 vss {cwire*wscale*7}
Csnc4 snc4 vss {cwire*wscale*15}
Csnc5 snc5 vss {cwire*wscale*31}
Cspg1 spg1 vss {cwire*wscale*1}
Cspg2 spg2 vss {cwire*wscale*3}
Cspg3 spg3 vss {cwire*wscale*7}
Cspg4 spg4 vss {cwire*wscale*15}
Cspg5 spg5 vss {cwire*wscale*31}
Cw94 vbnl vss {cwire*wscale}
Cw95 vbpl vss {cwire*wscale}
Cw1 x vss {cwire*wscale}
Cw2 vbnu vss {cwire*wscale}
Cw3 vbpu vss {cwire*wscale}
Cw96 vbnd vss {cwire*wscale}
Cw97 vbpd vss {cwire*wscale}
Cw4 t1 vss {cwire*wscale}
Cw5 n1 vss {cwire*wscale}
Cw6 h1 vss {cwire*wscale}
Cw7 t2 vss {cwire*wscale}
Cw8 n2 vss {cwire*wscale}
Cw9 h2 vss {cwire*wscale}
Cw10 k1 vss {cwire*wscale}
Cw11 k2 vss {cwire*wscale}
Cw12 m1 vss {cwire*wscale}
Cw13 mq vss {cwire*wscale}
Cw14 m2 vss {cwire*wscale}
Cw15 s1 vss {cwire*wscale}
Cw16 en vss {cwire*wscale}
Cw17 s2 vss {cwire*wscale}
Cw18 ckrb vss {cwire*wscale}
Cw19 g1 vss {cwire*wscale}
Cw20 ca0 vss {cwire*wscale}
Cw21 ca1 vss {cwire*wscale}
Cw22 ca2 vss {cwire*wscale}
Cw23 cb0 vss {cwire*wscale}
Cw24 cb1 vss {cwire*wscale}
Cw25 cb2 vss {cwire*wscale}
Cw26 sna0 vss {cwire*wscale}
Cw27 sna1 vss {cwire*wscale}
Cw28 sna2 vss {cwire*wscale}
Cw29 sna3 vss {cwire*wscale}
Cw30 sna4 vss {cwire*wscale}
Cw31 sna5 vss {cwire*wscale}
Cw32 spf0 vss {cwire*wscale}
Cw33 spf1 vss {cwire*wscale}
Cw34 spf2 vss {cwire*wscale}
Cw35 spf3 vss {cwire*wscale}
Cw36 spf4 vss {cwire*wscale}
Cw37 spf5 vss {cwire*wscale}
Cw38 snc0 vss {cwire*wscale}
Cw39 snc1 vss {cwire*wscale}
Cw40 snc2 vss {cwire*wscale}
Cw41 snc3 vss {cwire*wscale}
Cw42 snc4 vss {cwire*wscale}
Cw43 snc5 vss {cwire*wscale}
Cw44 spg0 vss {cwire*wscale}
Cw45 spg1 vss {cwire*wscale}
Cw46 spg2 vss {cwire*wscale}
Cw47 spg3 vss {cwire*wscale}
Cw48 spg4 vss {cwire*wscale}
Cw49 spg5 vss {cwire*wscale}
Cw50 tub0 vss {cwire*wscale}
Cw51 tub1 vss {cwire*wscale}
Cw52 tub2 vss {cwire*wscale}
Cw53 tub3 vss {cwire*wscale}
Cw54 tub4 vss {cwire*wscale}
Cw55 tub5 vss {cwire*wscale}
Cw56 tdb0 vss {cwire*wscale}
Cw57 tdb1 vss {cwire*wscale}
Cw58 tdb2 vss {cwire*wscale}
Cw59 tdb3 vss {cwire*wscale}
Cw60 tdb4 vss {cwire*wscale}
Cw61 tdb5 vss {cwire*wscale}
.ends rx
