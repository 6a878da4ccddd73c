* cgbuf: regenerator's local clock-gate driver
.subckt cgbuf cg_in cg_out vdd vss
* cg reaches both chains' NAND2, so a strike that moved it would hit both chains at once
Mp1 cgb    cg_in vdd vdd pmos_lvt l=20n nfin=16   ; holds cgb against a 5 fC strike, 157 uA peak
Mn1 cgb    cg_in vss vss nmos_lvt l=20n nfin=16
Mp2 cg_out cgb   vdd vdd pmos_lvt l=20n nfin=16   ; cg moves 120 mV at ss for 5 fC (279 mV with 8 fins)
Mn2 cg_out cgb   vss vss nmos_lvt l=20n nfin=16   ; static net, so the size costs no dynamic power
Cw1 cgb vss {cwire*wscale}
.ends cgbuf
