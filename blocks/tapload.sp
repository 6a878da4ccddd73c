* tapload: dummy tap-buffer input
.subckt tapload in vdd vss
* Load every tap of the line alike
Mp out in vdd vdd pmos_lvt l=20n nfin=2   ; same as the PFD/sampler input inverter
Mn out in vss vss nmos_lvt l=20n nfin=2
Cw out vss {cwire*wscale}
.ends tapload
