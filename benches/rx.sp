* gastrel bench rx: fixture that benches/rx.py completes

* real bias from vctrl; the pump's diode-connected input device takes ibias
xbias vctrl vbn vbp ibias vdd 0 bias
Nibias ibias ibias 0 0 nmos_lvt l=20n nfin=2

* receiver on its own supply branch, for its power
vmrx vdd vddrx 0
xrx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0
+ trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vddrx 0 rx

* next stage of ckf: the divider (the script puts the line's first stage or the whole line on ckr)
xdiv ckf rst_n lclk vdd 0 div8
vrst rst_n 0 {vdd}

* wire loads between blocks, and the logic's clock input on lclk
Cckr ckr 0 {1f*wscale}
Cckf ckf 0 {1f*wscale}
Cl lclk 0 3f
