* soinv: split-output SEU-tolerant inverter
* After Dash, Garg, Khatri and Choi, "SEU Hardened Clock Regeneration Circuits", Sec. III-C, Fig. 3(b)
.subckt soinv a outp outn vdd vss
* Input a swings from a strong 0 to a weak 1 (about vdd - Vtn), so devices that must turn off at the weak 1
* are rvt and those that must turn on are slvt.

* outp, the rising edge of rclk, into 1 fF and one rcomb input
Mp   outp a  vdd  vdd pmos_rvt  l=20n nfin=5    ; rvt, off at a's weak 1 even at ss -40 C
* Pull outp to its weak low
Mpx  xp   outn outp vdd pmos_slvt l=20n nfin=5
Mnh  xp   a    vss  vss nmos_slvt l=20n nfin=5  ; slvt, on at a's weak 1
* outn drives only Mpx's gate
Mn   outn a  vss  vss nmos_slvt l=20n nfin=2
* Pull outn to its weak high, turning Mpx off before the next falling edge
Mnx  xn   outp outn vss nmos_slvt l=20n nfin=1
Mph  xn   a    vdd  vdd pmos_rvt  l=20n nfin=1  ; rvt, off at a's weak 1
Cw1 xp vss {cwire*wscale}
Cw2 xn vss {cwire*wscale}
.ends soinv
