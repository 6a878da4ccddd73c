* rx: input receiver with split pull-up/pull-down duty trim and a glitch-free output gate.
*
*   ckin -> input inverter -> x ---> inverter -> ckf            (free-running; clocks div8 and the logic)
*                              \--> trim stage (t1 -> t2) -> gate -> ckr
*
* The trim stage is built like the line stage dl_stage: two current-starved inverters on the line's
* vbn / vbp, with the line's band load (fixed 1.5 fF, 1/2/4 x 1.5 fF switched at the bottom plate) on both nodes,
* so its delay is a line-stage delay (about T/4 in the band the line uses) and the trim step and
* range are fixed shares of T. Its starving devices are split into a base device on vbn / vbp and
* binary legs (1, 2, 4, 8, 16, 32 fins) on local bias lines vbnt / vbpt whose one-fin current is
* u = 3/64 of one vbn fin (each leg fin = u; the base is 64 u on the pull-down side).
*   code c > 0 (trim_up = c, trim_dn = 0), first inverter: pull-down legs switched IN (t1 falls
*     sooner: ckr rises sooner) and pull-up legs switched OUT (t1 rises later: ckr falls later):
*     the high time of ckr grows by both shares.
*   code c < 0 (trim_dn = -c), second inverter: the same, so ckr's high time shrinks.
* NMOS legs are switched by NMOS switches on the bit (on at 1), PMOS legs by PMOS switches on the
* bit (on at 0), so no bit needs an inverter. At c = 0 the pull-up of each inverter is 5 vbp fins
* plus 63 u of legs, the pull-down 3 vbn fins (64 u): a = 64 u, b ~ 138 u. Ideal law (delay ~ 1/I):
* range ~ +-16 % of T, step 0.16 ... 0.33 % of T; the real share is smaller (the inverter devices and
* the edges' slopes take part of the delay).
* Senses: ckf and ckin alike; x, t2 and ckr inverted from ckin. trim_up raises ckr's duty.
* Gate: rx_on is retimed to the trimmed clock t2 by a C2MOS master-slave flop on t2's falling edge,
* so en only moves while t2 is low; ckr = t2 AND en. A closed gate holds ckr low, and a runt or extra
* edge of t2 (a band change while t2 moves) cannot reach ckr while rx_on is low.
* Device count: 86 (input 2, ckf 2, trim stage 8, band switches 6, legs 48, local bias 4, gate 16).
.subckt rx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd vss

* ---- input inverter and free-running clock -----------------------------------------------------
Mpi x ckin vdd vdd pmos_lvt l=20n nfin=6     ; drives the trim stage input (10 fins) with an edge near the host's
Mni x ckin vss vss nmos_lvt l=20n nfin=4
Mpf ckf x vdd vdd pmos_lvt l=20n nfin=4      ; ckf drives div8 and the logic clock tree input
Mnf ckf x vss vss nmos_lvt l=20n nfin=3
Cwx x vss {cwire*wscale}

* ---- local trim bias: u = 3/64 of one vbn fin per leg fin ---------------------------------------
Mtb1 vbnt vbp vdd vdd pmos_lvt l=20n nfin=1  ; one vbp fin (half a vbn fin: the bias's 2-fin vbp diode) ...
Mtb2 vbnt vbnt vss vss nmos_lvt l=20n nfin=11 ; ... into 11 diode fins: one vbnt fin = 0.5/11 ~ 3/64 vbn fin
Mtb3 vbpt vbn vss vss nmos_lvt l=20n nfin=1  ; one vbn fin into 21 pmos diode fins: one vbpt fin = 1/21 ~ 3/64
Mtb4 vbpt vbpt vdd vdd pmos_lvt l=20n nfin=21
Cwt1 vbnt vss {cwire*wscale}
Cwt2 vbpt vss {cwire*wscale}

* ---- trim stage, inverter 1 (x -> t1): trimmed by trim_up ---------------------------------------
Mh1 p1 vbp vdd vdd pmos_lvt l=20n nfin=7     ; base pull-up: 7 vbp fins (a vbp fin is half a vbn fin: 75 u); legs add 63 u
Mp1 t1 x p1 vdd pmos_lvt l=20n nfin=6        ; inverter devices wider than the line's (P4/N3) so the
Mn1 t1 x n1 vss nmos_lvt l=20n nfin=4        ; starving devices, not they, set the edge
Mf1 n1 vbn vss vss nmos_lvt l=20n nfin=3     ; base pull-down: 3 vbn fins = 64 u
* pull-down legs, switched in by trim_up (switch fins = leg/2, at least 1: its drop stays small)
Mu1s0 n1 trim_up0 u1s0 vss nmos_lvt l=20n nfin=1
Mu1l0 u1s0 vbnt vss vss nmos_lvt l=20n nfin=1
Mu1s1 n1 trim_up1 u1s1 vss nmos_lvt l=20n nfin=1
Mu1l1 u1s1 vbnt vss vss nmos_lvt l=20n nfin=2
Mu1s2 n1 trim_up2 u1s2 vss nmos_lvt l=20n nfin=2
Mu1l2 u1s2 vbnt vss vss nmos_lvt l=20n nfin=4
Mu1s3 n1 trim_up3 u1s3 vss nmos_lvt l=20n nfin=4
Mu1l3 u1s3 vbnt vss vss nmos_lvt l=20n nfin=8
Mu1s4 n1 trim_up4 u1s4 vss nmos_lvt l=20n nfin=8
Mu1l4 u1s4 vbnt vss vss nmos_lvt l=20n nfin=16
Mu1s5 n1 trim_up5 u1s5 vss nmos_lvt l=20n nfin=16
Mu1l5 u1s5 vbnt vss vss nmos_lvt l=20n nfin=32
* pull-up legs, switched out by trim_up
Mv1s0 p1 trim_up0 v1s0 vdd pmos_lvt l=20n nfin=1
Mv1l0 v1s0 vbpt vdd vdd pmos_lvt l=20n nfin=1
Mv1s1 p1 trim_up1 v1s1 vdd pmos_lvt l=20n nfin=1
Mv1l1 v1s1 vbpt vdd vdd pmos_lvt l=20n nfin=2
Mv1s2 p1 trim_up2 v1s2 vdd pmos_lvt l=20n nfin=2
Mv1l2 v1s2 vbpt vdd vdd pmos_lvt l=20n nfin=4
Mv1s3 p1 trim_up3 v1s3 vdd pmos_lvt l=20n nfin=4
Mv1l3 v1s3 vbpt vdd vdd pmos_lvt l=20n nfin=8
Mv1s4 p1 trim_up4 v1s4 vdd pmos_lvt l=20n nfin=8
Mv1l4 v1s4 vbpt vdd vdd pmos_lvt l=20n nfin=16
Mv1s5 p1 trim_up5 v1s5 vdd pmos_lvt l=20n nfin=16
Mv1l5 v1s5 vbpt vdd vdd pmos_lvt l=20n nfin=32
* band load on t1, as the line stage's: fixed 1.5 fF and 1/2/4 x 1.5 fF switched at the bottom plate
Cfx1 t1 vss {1.5f*cscale}
Ma0 ca0 band0 vss vss nmos_slvt l=20n nfin=1
Ma1 ca1 band1 vss vss nmos_slvt l=20n nfin=2
Ma2 ca2 band2 vss vss nmos_slvt l=20n nfin=4
Cca0 t1 ca0 {1.5f*cscale}
Cca1 t1 ca1 {3f*cscale}
Cca2 t1 ca2 {6f*cscale}

* ---- trim stage, inverter 2 (t1 -> t2): trimmed by trim_dn --------------------------------------
Mh2 p2 vbp vdd vdd pmos_lvt l=20n nfin=7
Mp2 t2 t1 p2 vdd pmos_lvt l=20n nfin=6
Mn2 t2 t1 n2 vss nmos_lvt l=20n nfin=4
Mf2 n2 vbn vss vss nmos_lvt l=20n nfin=3
Mu2s0 n2 trim_dn0 u2s0 vss nmos_lvt l=20n nfin=1
Mu2l0 u2s0 vbnt vss vss nmos_lvt l=20n nfin=1
Mu2s1 n2 trim_dn1 u2s1 vss nmos_lvt l=20n nfin=1
Mu2l1 u2s1 vbnt vss vss nmos_lvt l=20n nfin=2
Mu2s2 n2 trim_dn2 u2s2 vss nmos_lvt l=20n nfin=2
Mu2l2 u2s2 vbnt vss vss nmos_lvt l=20n nfin=4
Mu2s3 n2 trim_dn3 u2s3 vss nmos_lvt l=20n nfin=4
Mu2l3 u2s3 vbnt vss vss nmos_lvt l=20n nfin=8
Mu2s4 n2 trim_dn4 u2s4 vss nmos_lvt l=20n nfin=8
Mu2l4 u2s4 vbnt vss vss nmos_lvt l=20n nfin=16
Mu2s5 n2 trim_dn5 u2s5 vss nmos_lvt l=20n nfin=16
Mu2l5 u2s5 vbnt vss vss nmos_lvt l=20n nfin=32
Mv2s0 p2 trim_dn0 v2s0 vdd pmos_lvt l=20n nfin=1
Mv2l0 v2s0 vbpt vdd vdd pmos_lvt l=20n nfin=1
Mv2s1 p2 trim_dn1 v2s1 vdd pmos_lvt l=20n nfin=1
Mv2l1 v2s1 vbpt vdd vdd pmos_lvt l=20n nfin=2
Mv2s2 p2 trim_dn2 v2s2 vdd pmos_lvt l=20n nfin=2
Mv2l2 v2s2 vbpt vdd vdd pmos_lvt l=20n nfin=4
Mv2s3 p2 trim_dn3 v2s3 vdd pmos_lvt l=20n nfin=4
Mv2l3 v2s3 vbpt vdd vdd pmos_lvt l=20n nfin=8
Mv2s4 p2 trim_dn4 v2s4 vdd pmos_lvt l=20n nfin=8
Mv2l4 v2s4 vbpt vdd vdd pmos_lvt l=20n nfin=16
Mv2s5 p2 trim_dn5 v2s5 vdd pmos_lvt l=20n nfin=16
Mv2l5 v2s5 vbpt vdd vdd pmos_lvt l=20n nfin=32
Cfx2 t2 vss {1.5f*cscale}
Mb0 cb0 band0 vss vss nmos_slvt l=20n nfin=1
Mb1 cb1 band1 vss vss nmos_slvt l=20n nfin=2
Mb2 cb2 band2 vss vss nmos_slvt l=20n nfin=4
Ccb0 t2 cb0 {1.5f*cscale}
Ccb1 t2 cb1 {3f*cscale}
Ccb2 t2 cb2 {6f*cscale}

* ---- gate: rx_on retimed on t2's falling edge; ckr = t2 AND en ----------------------------------
Mgi1 t2b t2 vdd vdd pmos_lvt l=20n nfin=2    ; local complement of the trimmed clock
Mgi2 t2b t2 vss vss nmos_lvt l=20n nfin=1
Mm1 m1 rx_on vdd vdd pmos_lvt l=20n nfin=1   ; master, C2MOS, transparent while t2 is high
Mm2 mq t2b m1 vdd pmos_lvt l=20n nfin=1
Mm3 mq t2 m2 vss nmos_lvt l=20n nfin=1
Mm4 m2 rx_on vss vss nmos_lvt l=20n nfin=1
Ms1 s1 mq vdd vdd pmos_lvt l=20n nfin=1      ; slave, C2MOS, transparent while t2 is low: en moves only then
Ms2 en t2 s1 vdd pmos_lvt l=20n nfin=1
Ms3 en t2b s2 vss nmos_lvt l=20n nfin=1
Ms4 s2 mq vss vss nmos_lvt l=20n nfin=1
Mga1 ckrb t2 vdd vdd pmos_lvt l=20n nfin=2   ; NAND2 (t2, en)
Mga2 ckrb en vdd vdd pmos_lvt l=20n nfin=2
Mga3 ckrb t2 g1 vss nmos_lvt l=20n nfin=2
Mga4 g1 en vss vss nmos_lvt l=20n nfin=2
Mo1 ckr ckrb vdd vdd pmos_lvt l=20n nfin=4   ; drives the line's first stage input (P4/N3) and its wire
Mo2 ckr ckrb vss vss nmos_lvt l=20n nfin=3

* ---- wire loads on internal nets ----------------------------------------------------------------
Cw1 t1 vss {cwire*wscale}
Cw2 t2 vss {cwire*wscale}
Cw3 p1 vss {cwire*wscale}
Cw4 n1 vss {cwire*wscale}
Cw5 p2 vss {cwire*wscale}
Cw6 n2 vss {cwire*wscale}
Cw7 t2b vss {cwire*wscale}
Cw8 m1 vss {cwire*wscale}
Cw9 mq vss {cwire*wscale}
Cw10 m2 vss {cwire*wscale}
Cw11 s1 vss {cwire*wscale}
Cw12 en vss {cwire*wscale}
Cw13 s2 vss {cwire*wscale}
Cw14 ckrb vss {cwire*wscale}
Cw15 g1 vss {cwire*wscale}
Cw16 ca0 vss {cwire*wscale}
Cw17 ca1 vss {cwire*wscale}
Cw18 ca2 vss {cwire*wscale}
Cw19 cb0 vss {cwire*wscale}
Cw20 cb1 vss {cwire*wscale}
Cw21 cb2 vss {cwire*wscale}
Cw22 u1s0 vss {cwire*wscale}
Cw23 u1s1 vss {cwire*wscale}
Cw24 u1s2 vss {cwire*wscale}
Cw25 u1s3 vss {cwire*wscale}
Cw26 u1s4 vss {cwire*wscale}
Cw27 u1s5 vss {cwire*wscale}
Cw28 v1s0 vss {cwire*wscale}
Cw29 v1s1 vss {cwire*wscale}
Cw30 v1s2 vss {cwire*wscale}
Cw31 v1s3 vss {cwire*wscale}
Cw32 v1s4 vss {cwire*wscale}
Cw33 v1s5 vss {cwire*wscale}
Cw34 u2s0 vss {cwire*wscale}
Cw35 u2s1 vss {cwire*wscale}
Cw36 u2s2 vss {cwire*wscale}
Cw37 u2s3 vss {cwire*wscale}
Cw38 u2s4 vss {cwire*wscale}
Cw39 u2s5 vss {cwire*wscale}
Cw40 v2s0 vss {cwire*wscale}
Cw41 v2s1 vss {cwire*wscale}
Cw42 v2s2 vss {cwire*wscale}
Cw43 v2s3 vss {cwire*wscale}
Cw44 v2s4 vss {cwire*wscale}
Cw45 v2s5 vss {cwire*wscale}
.ends rx
