* div8: TSPC divide-by-8 of ckf (gastrel): 1.6-3.2 GHz in, lclk 200-400 MHz out, 50 % duty.
* Three ripple toggle stages. Each is a true-single-phase-clock flop (positive edge) whose inverted
* output is its own data input, so it toggles on every rising edge of its clock:
*   stage 1 (precharge on D):  vdd - P(D) - P(c) - x - N(D) - vss         x = not D while c is low
*   stage 2 (clocked precharge): vdd - P(c) - y - N(x) - N(c) - vss       y = D once c is high
*   stage 3 (output):  vdd - P(rst) - P(y) - q - N(c) - N(y) - vss      q = not D, held while c is low
* q is D of the same stage and the clock of the next. lclk = q of stage 3 through two inverters.
* rst_n low: an NMOS holds each q low and a PMOS in series opens q's pull-up, so every stage
* starts from q = 0; lclk is low in reset and its first rising edge comes with the first rising
* edge of ck after rst_n rises. The divider has no other gate: lclk runs whenever ck does.
* Dynamic nodes hold for at most half a period of their stage's clock (1.25 ns at 200 MHz out).
* Device count: 39.
.subckt div8 ck rst_n lclk vdd vss
Mr1 rst rst_n vdd vdd pmos_lvt l=20n nfin=1  ; reset complement: opens the pull-ups, drives the pull-downs
Mr2 rst rst_n vss vss nmos_lvt l=20n nfin=1
* stage 1, clocked by ck at up to 4 GHz: 2-fin clocked and data devices
Ma1 a1 q1 vdd vdd pmos_lvt l=20n nfin=2
Ma2 x1 ck a1 vdd pmos_lvt l=20n nfin=2
Ma3 x1 q1 vss vss nmos_lvt l=20n nfin=1
Ma4 y1 ck vdd vdd pmos_lvt l=20n nfin=2
Ma5 y1 x1 b1 vss nmos_lvt l=20n nfin=2
Ma6 b1 ck vss vss nmos_lvt l=20n nfin=2
Ma7 e1 rst vdd vdd pmos_lvt l=20n nfin=2
Ma8 q1 y1 e1 vdd pmos_lvt l=20n nfin=2
Ma9 q1 ck g1 vss nmos_lvt l=20n nfin=2
Ma10 g1 y1 vss vss nmos_lvt l=20n nfin=2
Ma11 q1 rst vss vss nmos_lvt l=20n nfin=1
* stage 2, clocked by q1 (up to 2 GHz): one fin each
Mb1 a2 q2 vdd vdd pmos_lvt l=20n nfin=1
Mb2 x2 q1 a2 vdd pmos_lvt l=20n nfin=1
Mb3 x2 q2 vss vss nmos_lvt l=20n nfin=1
Mb4 y2 q1 vdd vdd pmos_lvt l=20n nfin=1
Mb5 y2 x2 b2 vss nmos_lvt l=20n nfin=1
Mb6 b2 q1 vss vss nmos_lvt l=20n nfin=1
Mb7 e2 rst vdd vdd pmos_lvt l=20n nfin=1
Mb8 q2 y2 e2 vdd pmos_lvt l=20n nfin=1
Mb9 q2 q1 g2 vss nmos_lvt l=20n nfin=1
Mb10 g2 y2 vss vss nmos_lvt l=20n nfin=1
Mb11 q2 rst vss vss nmos_lvt l=20n nfin=1
* stage 3, clocked by q2 (up to 1 GHz)
Mc1 a3 q3 vdd vdd pmos_lvt l=20n nfin=1
Mc2 x3 q2 a3 vdd pmos_lvt l=20n nfin=1
Mc3 x3 q3 vss vss nmos_lvt l=20n nfin=1
Mc4 y3 q2 vdd vdd pmos_lvt l=20n nfin=1
Mc5 y3 x3 b3 vss nmos_lvt l=20n nfin=1
Mc6 b3 q2 vss vss nmos_lvt l=20n nfin=1
Mc7 e3 rst vdd vdd pmos_lvt l=20n nfin=1
Mc8 q3 y3 e3 vdd pmos_lvt l=20n nfin=1
Mc9 q3 q2 g3 vss nmos_lvt l=20n nfin=1
Mc10 g3 y3 vss vss nmos_lvt l=20n nfin=1
Mc11 q3 rst vss vss nmos_lvt l=20n nfin=1
* output buffer: lclk clocks the logic, the duty detector and vmon (a few fF)
Mo1 qb q3 vdd vdd pmos_lvt l=20n nfin=1
Mo2 qb q3 vss vss nmos_lvt l=20n nfin=1
Mo3 lclk qb vdd vdd pmos_lvt l=20n nfin=4
Mo4 lclk qb vss vss nmos_lvt l=20n nfin=3
* wire loads of the internal nets
Cw1 rst vss {cwire*wscale}
Cw2 a1 vss {cwire*wscale}
Cw3 x1 vss {cwire*wscale}
Cw4 y1 vss {cwire*wscale}
Cw5 b1 vss {cwire*wscale}
Cw6 e1 vss {cwire*wscale}
Cw7 q1 vss {cwire*wscale}
Cw8 g1 vss {cwire*wscale}
Cw9 a2 vss {cwire*wscale}
Cw10 x2 vss {cwire*wscale}
Cw11 y2 vss {cwire*wscale}
Cw12 b2 vss {cwire*wscale}
Cw13 e2 vss {cwire*wscale}
Cw14 q2 vss {cwire*wscale}
Cw15 g2 vss {cwire*wscale}
Cw16 a3 vss {cwire*wscale}
Cw17 x3 vss {cwire*wscale}
Cw18 y3 vss {cwire*wscale}
Cw19 b3 vss {cwire*wscale}
Cw20 e3 vss {cwire*wscale}
Cw21 q3 vss {cwire*wscale}
Cw22 g3 vss {cwire*wscale}
Cw23 qb vss {cwire*wscale}
.ends div8
