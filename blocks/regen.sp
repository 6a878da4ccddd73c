* regen: split-output SEU-tolerant clock regenerator, rclk = ck . cg (Dash, Garg, Khatri, Choi,
* "SEU Hardened Clock Regeneration Circuits", Sec. III-D, Fig. 6, in the form its Sec. IV
* simulates: B1 drives B4 directly). Two duplicated chains sonand2(ck, cg) -> soinv, each soinv
* taking its input from the n-side output of its NAND; the PMOS-driven outputs op and opd meet in
* rcomb (upsized NAND2 + driver). A strike on any chain node can only raise op or opd, or lower
* the n-side nets, which rcomb ignores. cg is buffered locally (cgbuf) so that a strike on it
* cannot pull both chains. cg changes only while ck is low for good; cg = 0 holds rclk low.
* Parent: instances and wire loads only. Leaf devices: cgbuf 4, sonand2 2 x 10, soinv 2 x 6,
* rcomb 6: 42 in all.
.subckt regen ck cg rclk vdd vss
xcg  cg   cgl  vdd vss cgbuf
* chain 1
xb1  ck   cgl  p1   n1   vdd vss sonand2
xb4  n1   op   on   vdd vss soinv
* chain 2 (duplicate)
xb1d ck   cgl  p1d  n1d  vdd vss sonand2
xb4d n1d  opd  ond  vdd vss soinv
* recombiner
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
