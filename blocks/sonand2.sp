* sonand2: split-output SEU-tolerant NAND2, the first gate of each regenerator chain (Dash, Garg,
* Khatri, Choi, "SEU Hardened Clock Regeneration Circuits", Sec. III-C, gate built after the
* split-output inverter of its Fig. 3(b), used as B1/B1d of its Fig. 6).
*   outp: PMOS diffusions only. Pulled to vdd by the parallel PMOS (a or b low); pulled to a weak
*         low (about |Vtp| of the cross PMOS) through the cross PMOS Mpx and the NMOS stack.
*   outn: NMOS diffusions only. Pulled to vss by the NMOS stack (a and b high); pulled to a weak
*         high (about vdd - Vtn of the cross NMOS) through the cross NMOS Mnx and the PMOS pair.
* A strike can only raise outp and only lower outn. Ports: a = ck (full swing, from a line tap),
* b = cg (static, from the local cg driver), outp, outn, supplies.
* Devices: 10. Run: see benches/regen.sp (schematic).
.subckt sonand2 a b outp outn vdd vss
* -- outn: the edge that makes rclk rise (a rising). The stack drives the soinv input (about
*    1 fF of wire plus 13 fins of gate). slvt on a so outn starts falling early on a slow tap
*    edge; b is static and gets more fins so the stack is set by Mna.
Mna  outn a  sn   vss nmos_slvt l=20n nfin=3
Mnb  sn   b  vss  vss nmos_lvt  l=20n nfin=4
* -- weak-high path of outn (a falling): cross NMOS, slvt so the weak high (vdd - Vtn) stays
*    above the next gate's NMOS threshold at ss and -40 C; the PMOS pair feeds it, off when
*    a and b are high.
Mnx  xn   outp outn vss nmos_slvt l=20n nfin=4
Mpha xn   a  vdd  vdd pmos_slvt l=20n nfin=3
Mphb xn   b  vdd  vdd pmos_lvt  l=20n nfin=1
* -- outp: rises when a falls and turns Mnx on; it drives only Mnx's gate and its wire, so
*    small. slvt on a so the falling tap edge starts the (longer) fall path early.
Mpa  outp a  vdd  vdd pmos_slvt l=20n nfin=2
Mpb  outp b  vdd  vdd pmos_lvt  l=20n nfin=1
* -- weak-low path of outp (a and b high): cross PMOS (slvt, low |Vtp| for a low weak level)
*    over a one-fin NMOS stack; it only needs to turn Mnx off before a falls again.
Mpx  xp   outn outp vdd pmos_slvt l=20n nfin=1
Mnha xp   a  sh   vss nmos_lvt  l=20n nfin=1
Mnhb sh   b  vss  vss nmos_lvt  l=20n nfin=1
Cw1 sn vss {cwire*wscale}
Cw2 xn vss {cwire*wscale}
Cw3 xp vss {cwire*wscale}
Cw4 sh vss {cwire*wscale}
.ends sonand2
