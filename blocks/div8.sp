* div8: TSPC divide-by-8
.subckt div8 ck rst_n lclk vdd vss
* Three ripple toggle flops, each its own inverted data; lclk runs whenever ck does
Mr1 rst rst_n vdd vdd pmos_lvt l=20n nfin=1  ; reset holds every q low, first lclk edge with ck's after release
Mr2 rst rst_n vss vss nmos_lvt l=20n nfin=1
* Stage 1 on ck, up to 4 GHz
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
* Stage 2 on q1, up to 2 GHz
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
* Stage 3 on q2, up to 1 GHz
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
* Buffer lclk to the logic, detector and vmon
Mo1 qb q3 vdd vdd pmos_lvt l=20n nfin=1
Mo2 qb q3 vss vss nmos_lvt l=20n nfin=1
Mo3 lclk qb vdd vdd pmos_lvt l=20n nfin=4
Mo4 lclk qb vss vss nmos_lvt l=20n nfin=3
* Internal wire loads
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
