* soinv: split-output SEU-tolerant inverter (Dash, Garg, Khatri, Choi, "SEU Hardened Clock
* Regeneration Circuits", Sec. III-C, Fig. 3(b) INV1; B4/B4d of Fig. 6). In the regenerator its
* one input a is the n-side output of the gate before (both inputs of the paper's modified gate
* tied to n1_n, as in its Sec. IV), so a swings from a strong 0 to a weak 1 (about vdd - Vtn).
*   outp: PMOS diffusions only: strong 1 through Mp, weak 0 (about |Vtp|) through Mpx and Mnh.
*   outn: NMOS diffusions only: strong 0 through Mn, weak 1 through Mnx and Mph.
* Devices on a that must turn off at a's weak 1 (Mp, Mph) are rvt: their |Vgs| there is only
* Vtn(slvt) of the gate before, under their own threshold even at ss and -40 C. Devices on a that
* must turn on at the weak 1 (Mn, Mnh) and the cross devices (Mpx, Mnx) are slvt.
* Devices: 6. Run: see benches/regen.sp (schematic).
.subckt soinv a outp outn vdd vss
* -- outp = op/opd: the rising edge of rclk. Drives 1 fF of wire and one input of rcomb.
Mp   outp a  vdd  vdd pmos_rvt  l=20n nfin=5
* -- weak-low path of outp (the falling edge of rclk): slvt cross PMOS over an slvt NMOS that
*    sees the weak 1 at its gate.
Mpx  xp   outn outp vdd pmos_slvt l=20n nfin=5
Mnh  xp   a    vss  vss nmos_slvt l=20n nfin=5
* -- outn: only drives Mpx's gate; strong 0 as soon as a reaches its weak 1.
Mn   outn a  vss  vss nmos_slvt l=20n nfin=2
* -- weak-high path of outn: turns Mpx off before the next falling edge.
Mnx  xn   outp outn vss nmos_slvt l=20n nfin=1
Mph  xn   a    vdd  vdd pmos_rvt  l=20n nfin=1
Cw1 xp vss {cwire*wscale}
Cw2 xn vss {cwire*wscale}
.ends soinv
