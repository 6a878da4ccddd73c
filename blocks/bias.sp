* bias: reference and replica bias of the delay line (gastrel).
* - beta multiplier (Mr1..Mr4, Rr): Iref = 2 uA at tt; start-up Ms1..Ms4.
* - ibias: Iref mirrored 1:1 and sourced OUT of the pin into the charge pump's diode NMOS.
* - vbn: a 2-fin diode (the stage foot is 4 fins: x2) carrying I0 + Ic,
*     I0 = 10 x Iref (fixed floor, the longest-delay end: light starving),
*     Ic = degenerated PMOS transconductor, falls as vctrl rises (vctrl higher = longer delay).
* - vbp: the diode current copied by a matched 2-fin NMOS into a 4-fin PMOS diode (head is 8
*     fins: x2), so head and foot carry the same current (duty-neutral stages).
* - decoupling: 5 fF on vbn (to vss) and on vbp (to vdd), beside the 7 stages' gates: the
*   vctrl -> vbp response stays above 1 GHz (20 fF gave 0.4 GHz, bench bias, tt, schematic).
* Devices: 14.
.subckt bias vctrl vbn vbp ibias vdd vss
* beta multiplier: 1:4 NMOS pair, 2-fin PMOS mirror; Iref ~ n*kT/q*ln4 / Rr in weak inversion
Mr1 n1 n1 vss vss nmos_lvt l=20n nfin=1
Mr2 n2 n1 rs vss nmos_lvt l=20n nfin=4
Rr rs vss {32k*rscale}
Mr3 n1 n2 vdd vdd pmos_lvt l=20n nfin=2
Mr4 n2 n2 vdd vdd pmos_lvt l=20n nfin=2
* start-up: su is a skewed inverter of n1 (rvt PMOS stack, slvt NMOS); at zero current n1 = 0,
* su rises and Ms4 pulls n2 down into n1; running, n1 ~ 0.29 V pulls su low (2 uA crowbar)
Ms1 su n1 vss vss nmos_slvt l=20n nfin=2
Ms2 su n1 sp vdd pmos_rvt l=20n nfin=1
Ms3 sp n1 vdd vdd pmos_rvt l=20n nfin=1
Ms4 n2 su n1 vss nmos_lvt l=20n nfin=1
* reference current out of ibias (2 uA)
Mo1 ibias n2 vdd vdd pmos_lvt l=20n nfin=2
* fixed floor current I0 into the vbn diode
Mi0 vbn n2 vdd vdd pmos_lvt l=20n nfin=20
* transconductor: Ic ~ (vdd - vctrl - |vtp|)/Rdg, zero near the top of the window
Rdg vdd sg {1.5k*rscale}
Mc1 vbn vctrl sg vdd pmos_lvt l=20n nfin=8
* vbn diode, 1/2 of a stage foot (its gm sets the bias pole against 7 stages' gates)
Md1 vbn vbn vss vss nmos_lvt l=20n nfin=2
Cdn vbn vss {5f*cscale}
* vbp: matched copy of the diode current into a PMOS diode, 1/2 of a stage head
Md2 vbp vbn vss vss nmos_lvt l=20n nfin=2
Md3 vbp vbp vdd vdd pmos_lvt l=20n nfin=4
Cdp vbp vdd {5f*cscale}
* wire loads of the internal nets
Cw1 n1 vss {cwire*wscale}
Cw2 n2 vss {cwire*wscale}
Cw3 rs vss {cwire*wscale}
Cw4 su vss {cwire*wscale}
Cw5 sp vss {cwire*wscale}
Cw6 sg vss {cwire*wscale}
.ends bias
