* vmon: control-window monitor. Two clocked StrongARM comparators against the window's ends
* from an ideal divider of vdd: vc_hi = vctrl > 5/7 vdd (0.5 V at 0.7 V), evaluated while clk
* is high (NMOS inputs: 0.5 V suits them); vc_lo = vctrl < 2/7 vdd (0.2 V), evaluated while
* clk is low (PMOS inputs: 0.2 V suits them). Each result is held by an SR latch for a
* cycle. Divider 7 Mohm: 0.1 uA. No static current besides the divider. 34 devices.
.subckt vmon vctrl clk vc_lo vc_hi vdd vss
* -- references
Rv1 vdd vrh {2meg*rscale}
Rv2 vrh vrl {3meg*rscale}
Rv3 vrl vss {2meg*rscale}
Cvh vrh vss {50f*cscale}                   ; holds the reference against the comparators' kickback
Cvl vrl vss {50f*cscale}
* -- high comparator: on falls when vctrl > vrh
Mht hs clk vss vss nmos_lvt l=20n nfin=2   ; tail switch
Mh1 hp vctrl hs vss nmos_lvt l=20n nfin=2  ; input pair, two fins for less offset
Mh2 hq vrh hs vss nmos_lvt l=20n nfin=2
Mh3 hon hop hp vss nmos_lvt l=20n nfin=1   ; latch
Mh4 hop hon hq vss nmos_lvt l=20n nfin=1
Mh5 hon hop vdd vdd pmos_lvt l=20n nfin=1
Mh6 hop hon vdd vdd pmos_lvt l=20n nfin=1
Mh7 hon clk vdd vdd pmos_lvt l=20n nfin=1  ; precharge while clk is low
Mh8 hop clk vdd vdd pmos_lvt l=20n nfin=1
* SR latch (NAND): vc_hi set by hon low, cleared by hop low, held while both are high
Mhs1 vc_hi hon vdd vdd pmos_lvt l=20n nfin=1
Mhs2 vc_hi hqb vdd vdd pmos_lvt l=20n nfin=1
Mhs3 vc_hi hon hs1 vss nmos_lvt l=20n nfin=1
Mhs4 hs1 hqb vss vss nmos_lvt l=20n nfin=1
Mhs5 hqb hop vdd vdd pmos_lvt l=20n nfin=1
Mhs6 hqb vc_hi vdd vdd pmos_lvt l=20n nfin=1
Mhs7 hqb hop hs2 vss nmos_lvt l=20n nfin=1
Mhs8 hs2 vc_hi vss vss nmos_lvt l=20n nfin=1
* -- low comparator: loa rises when vctrl < vrl
Mlt ls clk vdd vdd pmos_lvt l=20n nfin=2   ; tail switch, on while clk is low
Ml1 lp vctrl ls vdd pmos_lvt l=20n nfin=2
Ml2 lq vrl ls vdd pmos_lvt l=20n nfin=2
Ml3 loa lob lp vdd pmos_lvt l=20n nfin=1
Ml4 lob loa lq vdd pmos_lvt l=20n nfin=1
Ml5 loa lob vss vss nmos_lvt l=20n nfin=1
Ml6 lob loa vss vss nmos_lvt l=20n nfin=1
Ml7 loa clk vss vss nmos_lvt l=20n nfin=1  ; reset low while clk is high
Ml8 lob clk vss vss nmos_lvt l=20n nfin=1
* SR latch (NOR): vc_lo set by loa high, cleared by lob high, held while both are low
Mls1 ls1 lob vdd vdd pmos_lvt l=20n nfin=1
Mls2 vc_lo lqb ls1 vdd pmos_lvt l=20n nfin=1
Mls3 vc_lo lob vss vss nmos_lvt l=20n nfin=1
Mls4 vc_lo lqb vss vss nmos_lvt l=20n nfin=1
Mls5 ls2 loa vdd vdd pmos_lvt l=20n nfin=1
Mls6 lqb vc_lo ls2 vdd pmos_lvt l=20n nfin=1
Mls7 lqb loa vss vss nmos_lvt l=20n nfin=1
Mls8 lqb vc_lo vss vss nmos_lvt l=20n nfin=1
* -- wire load on every internal net
Cw1 vrh vss {cwire*wscale}
Cw2 vrl vss {cwire*wscale}
Cw3 hs vss {cwire*wscale}
Cw4 hp vss {cwire*wscale}
Cw5 hq vss {cwire*wscale}
Cw6 hon vss {cwire*wscale}
Cw7 hop vss {cwire*wscale}
Cw8 hs1 vss {cwire*wscale}
Cw9 hqb vss {cwire*wscale}
Cw10 hs2 vss {cwire*wscale}
Cw11 ls vss {cwire*wscale}
Cw12 lp vss {cwire*wscale}
Cw13 lq vss {cwire*wscale}
Cw14 loa vss {cwire*wscale}
Cw15 lob vss {cwire*wscale}
Cw16 ls1 vss {cwire*wscale}
Cw17 lqb vss {cwire*wscale}
Cw18 ls2 vss {cwire*wscale}
.ends vmon
