* dd: duty detector, dd_out = 1 when the outputs' duty is above 50 %
.subckt dd a0 a90 a180 a270 clk chop dd_out vdd vss
* Sum the four phases and their complements, which cancels harmonics 1 to 3
Mc0p b0 a0 vdd vdd pmos_lvt l=20n nfin=3      ; 3 fins: their on-resistance against 100 k sets the complement's level error
Mc0n b0 a0 vss vss nmos_lvt l=20n nfin=3
Mc1p b90 a90 vdd vdd pmos_lvt l=20n nfin=3
Mc1n b90 a90 vss vss nmos_lvt l=20n nfin=3
Mc2p b180 a180 vdd vdd pmos_lvt l=20n nfin=3
Mc2n b180 a180 vss vss nmos_lvt l=20n nfin=3
Mc3p b270 a270 vdd vdd pmos_lvt l=20n nfin=3
Mc3n b270 a270 vss vss nmos_lvt l=20n nfin=3
Rp0 a0 sp {100k*rscale}                        ; takes about 3.5 uA from a 46 fF output
Rp1 a90 sp {100k*rscale}
Rp2 a180 sp {100k*rscale}
Rp3 a270 sp {100k*rscale}
Rn0 b0 sn {100k*rscale}
Rn1 b90 sn {100k*rscale}
Rn2 b180 sn {100k*rscale}
Rn3 b270 sn {100k*rscale}
Cp1 sp vss {5f*cscale}                         ; first pole, 25 k into 5 fF
Cn1 sn vss {5f*cscale}
Rp5 sp sp2 {50k*rscale}                        ; second pole loads the first little, 0.28 ns not 0.65 ns
Rn5 sn sn2 {50k*rscale}                        ; a code step settles to 0.5 % within one lclk
Cp2 sp2 vss {3f*cscale}
Cn2 sn2 vss {3f*cscale}
* Swap the inputs, which moves the comparator's offset to the other side
Mk1 chopb chop vdd vdd pmos_lvt l=20n nfin=1
Mk2 chopb chop vss vss nmos_lvt l=20n nfin=1
Mw1 ip chopb sp2 vss nmos_lvt l=20n nfin=1     ; chop = 0: ip = sp2, in = sn2 (static levels: any size)
Mw2 ip chop sp2 vdd pmos_lvt l=20n nfin=1
Mw3 in chopb sn2 vss nmos_lvt l=20n nfin=1
Mw4 in chop sn2 vdd pmos_lvt l=20n nfin=1
Mw5 ip chop sn2 vss nmos_lvt l=20n nfin=1      ; chop = 1: ip = sn2, in = sp2
Mw6 ip chopb sn2 vdd pmos_lvt l=20n nfin=1
Mw7 in chop sp2 vss nmos_lvt l=20n nfin=1
Mw8 in chopb sp2 vdd pmos_lvt l=20n nfin=1
* Decide on lclk's rising edge, oa falls when ip > in
Mt tail clk vss vss nmos_lvt l=20n nfin=4      ; tail: only on while clk is high
Mi1 xa ip tail vss nmos_slvt l=20n nfin=4      ; slvt for headroom at 0.35 V, 4 fins keep offset small
Mi2 xb in tail vss nmos_slvt l=20n nfin=4
Mx1 oa ob xa vss nmos_lvt l=20n nfin=2         ; cross-coupled NMOS
Mx2 ob oa xb vss nmos_lvt l=20n nfin=2
My1 oa ob vdd vdd pmos_lvt l=20n nfin=2        ; cross-coupled PMOS
My2 ob oa vdd vdd pmos_lvt l=20n nfin=2
Mr1 oa clk vdd vdd pmos_lvt l=20n nfin=1       ; precharge of outputs and inner nodes while clk is low
Mr2 ob clk vdd vdd pmos_lvt l=20n nfin=1
Mr3 xa clk vdd vdd pmos_lvt l=20n nfin=1
Mr4 xb clk vdd vdd pmos_lvt l=20n nfin=1
* Hold the decision while the comparator precharges
Ml1 q oa vdd vdd pmos_lvt l=20n nfin=1
Ml2 q qb vdd vdd pmos_lvt l=20n nfin=1
Ml3 q oa l1 vss nmos_lvt l=20n nfin=1
Ml4 l1 qb vss vss nmos_lvt l=20n nfin=1
Ml5 qb ob vdd vdd pmos_lvt l=20n nfin=1
Ml6 qb q vdd vdd pmos_lvt l=20n nfin=1
Ml7 qb ob l2 vss nmos_lvt l=20n nfin=1
Ml8 l2 q vss vss nmos_lvt l=20n nfin=1
* Swap the latch outputs back, so dd_out keeps its sense
Mu1 m chopb qb vss nmos_lvt l=20n nfin=1       ; pass gate: qb while chop = 0
Mu2 m chop qb vdd pmos_lvt l=20n nfin=1
Mu3 m chop q vss nmos_lvt l=20n nfin=1         ; pass gate: q while chop = 1
Mu4 m chopb q vdd pmos_lvt l=20n nfin=1
Mo1 dd_out m vdd vdd pmos_lvt l=20n nfin=1     ; drives one synchroniser flop's D pin
Mo2 dd_out m vss vss nmos_lvt l=20n nfin=1
* Internal wire loads
Cw1 b0 vss {cwire*wscale}
Cw2 b90 vss {cwire*wscale}
Cw3 b180 vss {cwire*wscale}
Cw4 b270 vss {cwire*wscale}
Cw5 sp vss {cwire*wscale}
Cw6 sn vss {cwire*wscale}
Cw7 sp2 vss {cwire*wscale}
Cw8 sn2 vss {cwire*wscale}
Cw9 chopb vss {cwire*wscale}
Cw10 ip vss {cwire*wscale}
Cw11 in vss {cwire*wscale}
Cw12 tail vss {cwire*wscale}
Cw13 xa vss {cwire*wscale}
Cw14 xb vss {cwire*wscale}
Cw15 oa vss {cwire*wscale}
Cw16 ob vss {cwire*wscale}
Cw17 q vss {cwire*wscale}
Cw18 qb vss {cwire*wscale}
Cw19 l1 vss {cwire*wscale}
Cw20 l2 vss {cwire*wscale}
Cw21 m vss {cwire*wscale}
.ends dd
