* vmon: control-window monitor
.subckt vmon vctrl clk vc_lo vc_hi vs_lo vs_hi vdd vss
* -- thresholds: 2, 2.5, 4.5 and 5 sevenths of vdd from one 7 Mohm ladder (0.1 uA)
Rv1 vdd vrh {2meg*rscale}
Rv2 vrh vsh {0.5meg*rscale}
Rv3 vsh vsl {2meg*rscale}
Rv4 vsl vrl {0.5meg*rscale}
Rv5 vrl vss {2meg*rscale}
Cvh vrh vss {200f*cscale}                  ; holds each tap against the comparators' kickback
Cuh vsh vss {200f*cscale}
Cdl vsl vss {200f*cscale}
Cvl vrl vss {200f*cscale}
* -- window high end: hon falls when vctrl > vrh, evaluated while clk is high
Mht hs clk vss vss nmos_lvt l=20n nfin=2    ; tail switch
Mh1 hp vctrl hs vss nmos_lvt l=20n nfin=2 ; input pair
Mh2 hq vrh hs vss nmos_lvt l=20n nfin=2
Mh3 hon hop hp vss nmos_lvt l=20n nfin=1 ; latch
Mh4 hop hon hq vss nmos_lvt l=20n nfin=1
Mh5 hon hop vdd vdd pmos_lvt l=20n nfin=1
Mh6 hop hon vdd vdd pmos_lvt l=20n nfin=1
Mh7 hon clk vdd vdd pmos_lvt l=20n nfin=1   ; precharge while clk is low
Mh8 hop clk vdd vdd pmos_lvt l=20n nfin=1
Mh9 hp clk vdd vdd pmos_lvt l=20n nfin=1    ; and the pair's drains: no memory of the last decision
Mh10 hq clk vdd vdd pmos_lvt l=20n nfin=1
* SR latch (NAND): vc_hi set by hon low, cleared by hop low, held while both are high
Mhs1 vc_hi hon vdd vdd pmos_lvt l=20n nfin=1
Mhs2 vc_hi hqb vdd vdd pmos_lvt l=20n nfin=1
Mhs3 vc_hi hqb hs1 vss nmos_lvt l=20n nfin=1
Mhs4 hs1 hon vss vss nmos_lvt l=20n nfin=1   ; input at the rail: its load on hon does not follow the state
Mhs5 hqb hop vdd vdd pmos_lvt l=20n nfin=1
Mhs6 hqb vc_hi vdd vdd pmos_lvt l=20n nfin=1
Mhs7 hqb vc_hi hs2 vss nmos_lvt l=20n nfin=1
Mhs8 hs2 hop vss vss nmos_lvt l=20n nfin=1
* -- search high threshold: uon falls when vctrl > vsh, evaluated while clk is high
Mut us clk vss vss nmos_lvt l=20n nfin=2    ; tail switch
Mu1 up vctrl us vss nmos_lvt l=20n nfin=2 ; input pair
Mu2 uq vsh us vss nmos_lvt l=20n nfin=2
Mu3 uon uop up vss nmos_lvt l=20n nfin=1 ; latch
Mu4 uop uon uq vss nmos_lvt l=20n nfin=1
Mu5 uon uop vdd vdd pmos_lvt l=20n nfin=1
Mu6 uop uon vdd vdd pmos_lvt l=20n nfin=1
Mu7 uon clk vdd vdd pmos_lvt l=20n nfin=1   ; precharge while clk is low
Mu8 uop clk vdd vdd pmos_lvt l=20n nfin=1
Mu9 up clk vdd vdd pmos_lvt l=20n nfin=1    ; and the pair's drains: no memory of the last decision
Mu10 uq clk vdd vdd pmos_lvt l=20n nfin=1
* SR latch (NAND): vs_hi set by uon low, cleared by uop low, held while both are high
Mus1 vs_hi uon vdd vdd pmos_lvt l=20n nfin=1
Mus2 vs_hi uqb vdd vdd pmos_lvt l=20n nfin=1
Mus3 vs_hi uqb us1 vss nmos_lvt l=20n nfin=1
Mus4 us1 uon vss vss nmos_lvt l=20n nfin=1   ; input at the rail: its load on uon does not follow the state
Mus5 uqb uop vdd vdd pmos_lvt l=20n nfin=1
Mus6 uqb vs_hi vdd vdd pmos_lvt l=20n nfin=1
Mus7 uqb vs_hi us2 vss nmos_lvt l=20n nfin=1
Mus8 us2 uop vss vss nmos_lvt l=20n nfin=1
* -- window low end: loa rises when vctrl < vrl, evaluated while clk is low
Mlt ls clk vdd vdd pmos_lvt l=20n nfin=2    ; tail switch
Ml1 lp vctrl ls vdd pmos_lvt l=20n nfin=2 ; input pair
Ml2 lq vrl ls vdd pmos_lvt l=20n nfin=2
Ml3 loa lob lp vdd pmos_lvt l=20n nfin=1 ; latch
Ml4 lob loa lq vdd pmos_lvt l=20n nfin=1
Ml5 loa lob vss vss nmos_lvt l=20n nfin=1
Ml6 lob loa vss vss nmos_lvt l=20n nfin=1
Ml7 loa clk vss vss nmos_lvt l=20n nfin=1   ; reset low while clk is high
Ml8 lob clk vss vss nmos_lvt l=20n nfin=1
Ml9 lp clk vss vss nmos_lvt l=20n nfin=1    ; and the pair's drains: no memory of the last decision
Ml10 lq clk vss vss nmos_lvt l=20n nfin=1
* SR latch (NOR): vc_lo set by loa high, cleared by lob high, held while both are low
Mls1 ls1 lob vdd vdd pmos_lvt l=20n nfin=1
Mls2 vc_lo lqb ls1 vdd pmos_lvt l=20n nfin=1
Mls3 vc_lo lob vss vss nmos_lvt l=20n nfin=1
Mls4 vc_lo lqb vss vss nmos_lvt l=20n nfin=1
Mls5 ls2 loa vdd vdd pmos_lvt l=20n nfin=1
Mls6 lqb vc_lo ls2 vdd pmos_lvt l=20n nfin=1
Mls7 lqb loa vss vss nmos_lvt l=20n nfin=1
Mls8 lqb vc_lo vss vss nmos_lvt l=20n nfin=1
* -- search low threshold: doa rises when vctrl < vsl, evaluated while clk is low
Mdt ds clk vdd vdd pmos_lvt l=20n nfin=2    ; tail switch
Md1 dp vctrl ds vdd pmos_lvt l=20n nfin=2 ; input pair
Md2 dq vsl ds vdd pmos_lvt l=20n nfin=2
Md3 doa dob dp vdd pmos_lvt l=20n nfin=1 ; latch
Md4 dob doa dq vdd pmos_lvt l=20n nfin=1
Md5 doa dob vss vss nmos_lvt l=20n nfin=1
Md6 dob doa vss vss nmos_lvt l=20n nfin=1
Md7 doa clk vss vss nmos_lvt l=20n nfin=1   ; reset low while clk is high
Md8 dob clk vss vss nmos_lvt l=20n nfin=1
Md9 dp clk vss vss nmos_lvt l=20n nfin=1    ; and the pair's drains: no memory of the last decision
Md10 dq clk vss vss nmos_lvt l=20n nfin=1
* SR latch (NOR): vs_lo set by doa high, cleared by dob high, held while both are low
Mds1 ds1 dob vdd vdd pmos_lvt l=20n nfin=1
Mds2 vs_lo dqb ds1 vdd pmos_lvt l=20n nfin=1
Mds3 vs_lo dob vss vss nmos_lvt l=20n nfin=1
Mds4 vs_lo dqb vss vss nmos_lvt l=20n nfin=1
Mds5 ds2 doa vdd vdd pmos_lvt l=20n nfin=1
Mds6 dqb vs_lo ds2 vdd pmos_lvt l=20n nfin=1
Mds7 dqb doa vss vss nmos_lvt l=20n nfin=1
Mds8 dqb vs_lo vss vss nmos_lvt l=20n nfin=1
* -- wire load on every internal net
Cw1 vrh vss {cwire*wscale}
Cw2 vsh vss {cwire*wscale}
Cw3 vsl vss {cwire*wscale}
Cw4 vrl vss {cwire*wscale}
Cw5 hs vss {cwire*wscale}
Cw6 hp vss {cwire*wscale}
Cw7 hq vss {cwire*wscale}
Cw8 hon vss {cwire*wscale}
Cw9 hop vss {cwire*wscale}
Cw10 hs1 vss {cwire*wscale}
Cw11 hqb vss {cwire*wscale}
Cw12 hs2 vss {cwire*wscale}
Cw13 us vss {cwire*wscale}
Cw14 up vss {cwire*wscale}
Cw15 uq vss {cwire*wscale}
Cw16 uon vss {cwire*wscale}
Cw17 uop vss {cwire*wscale}
Cw18 us1 vss {cwire*wscale}
Cw19 uqb vss {cwire*wscale}
Cw20 us2 vss {cwire*wscale}
Cw21 ls vss {cwire*wscale}
Cw22 lp vss {cwire*wscale}
Cw23 lq vss {cwire*wscale}
Cw24 loa vss {cwire*wscale}
Cw25 lob vss {cwire*wscale}
Cw26 ls1 vss {cwire*wscale}
Cw27 lqb vss {cwire*wscale}
Cw28 ls2 vss {cwire*wscale}
Cw29 ds vss {cwire*wscale}
Cw30 dp vss {cwire*wscale}
Cw31 dq vss {cwire*wscale}
Cw32 doa vss {cwire*wscale}
Cw33 dob vss {cwire*wscale}
Cw34 ds1 vss {cwire*wscale}
Cw35 dqb vss {cwire*wscale}
Cw36 ds2 vss {cwire*wscale}
.ends vmon
