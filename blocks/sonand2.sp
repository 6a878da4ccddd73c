* sonand2: split-output SEU-tolerant NAND2
* After Dash, Garg, Khatri and Choi, "SEU Hardened Clock Regeneration Circuits", Sec. III-C and Fig. 6 (B1)
.subckt sonand2 a b outp outn vdd vss
* A strike can only raise outp and only lower outn. Input a is ck from a tap, b is the static cg.

* outn falls as a rises, the edge that makes rclk rise
Mna  outn a  sn   vss nmos_slvt l=20n nfin=3    ; slvt, starts early on a slow tap edge
Mnb  sn   b  vss  vss nmos_lvt  l=20n nfin=4    ; static b gets more fins, so Mna sets the stack
* Pull outn to its weak high as a falls
Mnx  xn   outp outn vss nmos_slvt l=20n nfin=4  ; slvt, weak high stays over the next NMOS threshold at ss -40 C
Mpha xn   a  vdd  vdd pmos_slvt l=20n nfin=3
Mphb xn   b  vdd  vdd pmos_lvt  l=20n nfin=1
* outp drives only Mnx's gate and its wire
Mpa  outp a  vdd  vdd pmos_slvt l=20n nfin=2    ; slvt, starts the longer fall path early
Mpb  outp b  vdd  vdd pmos_lvt  l=20n nfin=1
* Pull outp to its weak low, only to turn Mnx off before a falls again
Mpx  xp   outn outp vdd pmos_slvt l=20n nfin=1  ; slvt, low |Vtp| for a low weak level
Mnha xp   a  sh   vss nmos_lvt  l=20n nfin=1
Mnhb sh   b  vss  vss nmos_lvt  l=20n nfin=1
Cw1 sn vss {cwire*wscale}
Cw2 xn vss {cwire*wscale}
Cw3 xp vss {cwire*wscale}
Cw4 sh vss {cwire*wscale}
.ends sonand2
