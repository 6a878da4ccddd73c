* tapload: a dummy tap-buffer input, so that every tap of the line carries the same load.
* It is the same inverter that a PFD or sampler input presents to its tap; its output is left
* with its wire load only.
.subckt tapload in vdd vss
Mp out in vdd vdd pmos_lvt l=20n nfin=2   ; same as the PFD/sampler input inverter
Mn out in vss vss nmos_lvt l=20n nfin=2
Cw out vss {cwire*wscale}
.ends tapload
