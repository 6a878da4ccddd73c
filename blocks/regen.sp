* regen: split-output SEU-tolerant clock regenerator, rclk = ck . cg
* After Dash, Garg, Khatri and Choi, "SEU Hardened Clock Regeneration Circuits", Sec. III-D, Fig. 6
.subckt regen ck cg rclk vdd vss
xcg  cg   cgl  vdd vss cgbuf   ; local, so a strike on cg cannot pull both chains
* Chain 1, soinv fed from the NAND's n-side output as the paper's Sec. IV simulates it
xb1  ck   cgl  p1   n1   vdd vss sonand2
xb4  n1   op   on   vdd vss soinv
* chain 2 (duplicate)
xb1d ck   cgl  p1d  n1d  vdd vss sonand2
xb4d n1d  opd  ond  vdd vss soinv
* Recombiner ignores a raised op or opd
xrc  op   opd  rclk vdd vss rcomb
* nets between blocks
Cb1 cgl vss {1f*wscale}
Cb2 n1  vss {1f*wscale}
Cb3 n1d vss {1f*wscale}
Cb4 op  vss {1f*wscale}
Cb5 opd vss {1f*wscale}
* nets that stay inside one block's instance
Cw1 p1  vss {cwire*wscale}
Cw2 p1d vss {cwire*wscale}
Cw3 on  vss {cwire*wscale}
Cw4 ond vss {cwire*wscale}
.ends regen
