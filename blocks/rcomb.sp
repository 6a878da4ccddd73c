* rcomb: regenerator recombiner, rclk = op . opd
* After Dash, Garg, Khatri and Choi, "SEU Hardened Clock Regeneration Circuits", Sec. III-D, Fig. 6 (B5, B6)
.subckt rcomb op opd rclk vdd vss
* NAND2 to n5, held by its own drive against a 5 fC strike
Mpa  n5 op  vdd vdd pmos_slvt l=20n nfin=10   ; slvt, its gate sees only vdd - |Vtp| at the weak 0
Mpb  n5 opd vdd vdd pmos_slvt l=20n nfin=10
Mna  n5 op  m   vss nmos_lvt l=20n nfin=14    ; lvt, stays off at the weak 0 (0.18 V at ss -40 C)
Mnb  m  opd vss vss nmos_lvt l=20n nfin=14
* Drive rclk into 46 fF
Mpd  rclk n5 vdd vdd pmos_slvt l=20n nfin=44  ; 22 ps slew at ss against 25 ps, room for doubled wires
Mnd  rclk n5 vss vss nmos_slvt l=20n nfin=38
Cw1 n5 vss {cwire*wscale}
Cw2 m  vss {cwire*wscale}
.ends rcomb
