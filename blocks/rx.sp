* rx: input receiver with split pull-up/pull-down duty trim and a glitch-free output gate (gastrel).
*
*   ckin -> input inverter -> x ---> inverter -> ckf                  (free-running; clocks div8 and the logic)
*                              \--> trim stage: inv1 -> t1 -> inv2 -> t2 -> gate -> ckr
*
* Trim stage, built like the line stage dl_stage (copied from blocks/dl_stage.sp as of the first-cut
* commit 61a846f: band load 1.3 / 2.6 / 5.2 fF switched at the bottom plate by 1 / 2 / 4-fin nmos_lvt,
* 20 Mohm leaker across each): two inverters whose pull-downs are starved from the line's vbn, with the
* line's band capacitors on both nodes, so the starved edges and the trim scale with the band like T.
* It is starved more heavily than a line stage (a 2-fin foot against the line's 4, and a fixed load
* on each node): here the delay must be set by the current, so that a current step is a fixed share
* of the edge; the line starves lightly for noise, the receiver's edges need no such care.
* Pull-ups are plain (unstarved): each ckr edge crosses one starved fall and one plain rise
*   ckr rises:  x rises -> t1 falls (inv1 pull-down, starved, trim_up) -> t2 rises (inv2 pull-up)
*   ckr falls:  x falls -> t1 rises (inv1 pull-up)  -> t2 falls (inv2 pull-down, starved, trim_dn)
* so the stage is duty-neutral to first order and each trim word moves one edge of ckr only.
* Trim legs: binary NMOS legs (1, 2, 4, 8, 16, 32 fins) on a local bias vbnt, drain on the trimmed node
* itself, each with its switch in series on the vss side in the same fin count (exact 1:2:...:32
* weights; the node sees the same leg drains at every code, so its load does not change with the code).
* A leg that is on bleeds its node: trim_up[k] speeds t1's fall (ckr rises sooner) and slightly slows
* t1's rise against the 3-fin pull-up (ckr falls later): both raise ckr's duty. trim_dn does the same
* on t2: both lower it. Code c > 0 sets trim_up = c, c < 0 sets trim_dn = -c (the other word 0).
* Unit leg: vbnt comes from one vbp fin (half a vbn fin: the bias's vbp diode is 4 fins on a 2-fin vbn
* diode) into a 50-fin diode, so a leg fin carries 1/100 of a vbn fin and all 63 legs about 0.3 of
* the 2-fin foot: the law 1/(I0 + c u) then keeps the largest step (0 -> +-1) within about 1.5 x the
* mean step, and the range near +-15 % of T (bench rx, tt, schematic).
* Gate: rx_on is retimed to the trimmed clock t2 by a C2MOS master-slave flop on t2's falling edge, so
* en only moves while t2 is low; ckr = t2 AND en. A closed gate holds ckr low, and a runt or extra
* edge of t2 (a band change while t2 moves) cannot reach ckr while rx_on is low.
* Senses: ckf as ckin; x, t2 and ckr inverted from ckin. trim_up raises ckr's duty, trim_dn lowers it.
* Devices: 58 (input 2, ckf 2, local bias 2, trim inverters 6, legs 24, band switches 6, gate 16).
.subckt rx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd vss

* ---- input inverter and free-running clock -----------------------------------------------------
Mpi x ckin vdd vdd pmos_lvt l=20n nfin=6     ; drives inv1 (P3/N4) and the ckf inverter with a sharp edge
Mni x ckin vss vss nmos_lvt l=20n nfin=4
Mpf ckf x vdd vdd pmos_lvt l=20n nfin=4      ; ckf drives div8 and the logic's clock input; it keeps
Mnf ckf x vss vss nmos_lvt l=20n nfin=3      ; div8's kickback off x, the trim stage's input

* ---- local leg bias: one vbnt fin = 1/100 of a vbn fin ------------------------------------------
Mtb1 vbnt vbp vdd vdd pmos_lvt l=20n nfin=1  ; one vbp fin = half a vbn fin of current, tracks the line
Mtb2 vbnt vbnt vss vss nmos_lvt l=20n nfin=50 ; diode: sets the leg unit (50 fins: largest step ~0.33 % of T)
Cdt vbnt vss {5f*cscale}                     ; holds vbnt against the legs' drain kicks (diode gm ~ 10 uS)

* ---- inv1 (x -> t1): starved pull-down, trimmed by trim_up ---------------------------------------
Mp1 t1 x vdd vdd pmos_lvt l=20n nfin=3       ; plain pull-up; 3 fins (not more) so the legs also delay t1's
*                                              rise a little, the same way; sets the code-0 balance with Mp2
Mn1 t1 x n1 vss nmos_lvt l=20n nfin=4        ; switch wider than the foot: the foot, not it, sets the fall
Mf1 n1 vbn vss vss nmos_lvt l=20n nfin=2     ; foot: 2 vbn fins, half the line's (heavier starving)
Mlu0 t1 vbnt su0 vss nmos_lvt l=20n nfin=1   ; leg 1 u
Msu0 su0 trim_up0 vss vss nmos_lvt l=20n nfin=1 ; its switch, on the vss side, same fins as the leg
Mlu1 t1 vbnt su1 vss nmos_lvt l=20n nfin=2   ; leg 2 u
Msu1 su1 trim_up1 vss vss nmos_lvt l=20n nfin=2
Mlu2 t1 vbnt su2 vss nmos_lvt l=20n nfin=4   ; leg 4 u
Msu2 su2 trim_up2 vss vss nmos_lvt l=20n nfin=4
Mlu3 t1 vbnt su3 vss nmos_lvt l=20n nfin=8   ; leg 8 u
Msu3 su3 trim_up3 vss vss nmos_lvt l=20n nfin=8
Mlu4 t1 vbnt su4 vss nmos_lvt l=20n nfin=16  ; leg 16 u
Msu4 su4 trim_up4 vss vss nmos_lvt l=20n nfin=16
Mlu5 t1 vbnt su5 vss nmos_lvt l=20n nfin=32  ; leg 32 u
Msu5 su5 trim_up5 vss vss nmos_lvt l=20n nfin=32
Cf1 t1 vss {8f*cscale}                       ; fixed load: with the gates and leg drains, t1's band-0 load is
*                                              about as large as the band 7 capacitors, so the starved
*                                              edge doubles from band 0 to band 7 as T does (3.2 -> 1.6 GHz)
Ma0 ca0 band0 vss vss nmos_lvt l=20n nfin=1  ; band load on t1, as the line stage's
Ma1 ca1 band1 vss vss nmos_lvt l=20n nfin=2
Ma2 ca2 band2 vss vss nmos_lvt l=20n nfin=4
Cba0 t1 ca0 {1.3f*cscale}
Rla0 t1 ca0 {20meg*rscale}
Cba1 t1 ca1 {2.6f*cscale}
Rla1 t1 ca1 {20meg*rscale}
Cba2 t1 ca2 {5.2f*cscale}
Rla2 t1 ca2 {20meg*rscale}

* ---- inv2 (t1 -> t2): starved pull-down, trimmed by trim_dn --------------------------------------
Mp2 t2 t1 vdd vdd pmos_lvt l=20n nfin=8      ; plain pull-up, strong: t2 rises early in t1's slow fall, which
*                                              balances the gate's reading of t2's slow fall (code 0 near
*                                              the input's own duty)
Mn2 t2 t1 n2 vss nmos_lvt l=20n nfin=4
Mf2 n2 vbn vss vss nmos_lvt l=20n nfin=2     ; foot: 2 vbn fins, as inv1
Mld0 t2 vbnt sd0 vss nmos_lvt l=20n nfin=1
Msd0 sd0 trim_dn0 vss vss nmos_lvt l=20n nfin=1
Mld1 t2 vbnt sd1 vss nmos_lvt l=20n nfin=2
Msd1 sd1 trim_dn1 vss vss nmos_lvt l=20n nfin=2
Mld2 t2 vbnt sd2 vss nmos_lvt l=20n nfin=4
Msd2 sd2 trim_dn2 vss vss nmos_lvt l=20n nfin=4
Mld3 t2 vbnt sd3 vss nmos_lvt l=20n nfin=8
Msd3 sd3 trim_dn3 vss vss nmos_lvt l=20n nfin=8
Mld4 t2 vbnt sd4 vss nmos_lvt l=20n nfin=16
Msd4 sd4 trim_dn4 vss vss nmos_lvt l=20n nfin=16
Mld5 t2 vbnt sd5 vss nmos_lvt l=20n nfin=32
Msd5 sd5 trim_dn5 vss vss nmos_lvt l=20n nfin=32
Cf2 t2 vss {6.5f*cscale}                     ; smaller than t1's: the gate's gates add to t2, and t2's fall,
*                                              read by the gate, is the more sensitive edge (steps alike)
Mb0 cb0 band0 vss vss nmos_lvt l=20n nfin=1  ; band load on t2, as the line stage's
Mb1 cb1 band1 vss vss nmos_lvt l=20n nfin=2
Mb2 cb2 band2 vss vss nmos_lvt l=20n nfin=4
Cbb0 t2 cb0 {1.3f*cscale}
Rlb0 t2 cb0 {20meg*rscale}
Cbb1 t2 cb1 {2.6f*cscale}
Rlb1 t2 cb1 {20meg*rscale}
Cbb2 t2 cb2 {5.2f*cscale}
Rlb2 t2 cb2 {20meg*rscale}

* ---- gate: rx_on retimed on t2's falling edge; ckr = t2 AND en ----------------------------------
Mgi1 t2b t2 vdd vdd pmos_lvt l=20n nfin=2    ; local complement of the trimmed clock (a sharp edge for the flop)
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
Cw1 x vss {cwire*wscale}
Cw2 vbnt vss {cwire*wscale}
Cw3 t1 vss {cwire*wscale}
Cw4 n1 vss {cwire*wscale}
Cw5 t2 vss {cwire*wscale}
Cw6 n2 vss {cwire*wscale}
Cw7 su0 vss {cwire*wscale}
Cw8 su1 vss {cwire*wscale}
Cw9 su2 vss {cwire*wscale}
Cw10 su3 vss {cwire*wscale}
Cw11 su4 vss {cwire*wscale}
Cw12 su5 vss {cwire*wscale}
Cw13 sd0 vss {cwire*wscale}
Cw14 sd1 vss {cwire*wscale}
Cw15 sd2 vss {cwire*wscale}
Cw16 sd3 vss {cwire*wscale}
Cw17 sd4 vss {cwire*wscale}
Cw18 sd5 vss {cwire*wscale}
Cw19 ca0 vss {cwire*wscale}
Cw20 ca1 vss {cwire*wscale}
Cw21 ca2 vss {cwire*wscale}
Cw22 cb0 vss {cwire*wscale}
Cw23 cb1 vss {cwire*wscale}
Cw24 cb2 vss {cwire*wscale}
Cw25 t2b vss {cwire*wscale}
Cw26 m1 vss {cwire*wscale}
Cw27 mq vss {cwire*wscale}
Cw28 m2 vss {cwire*wscale}
Cw29 s1 vss {cwire*wscale}
Cw30 en vss {cwire*wscale}
Cw31 s2 vss {cwire*wscale}
Cw32 ckrb vss {cwire*wscale}
Cw33 g1 vss {cwire*wscale}
.ends rx
