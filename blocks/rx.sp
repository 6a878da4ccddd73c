* rx: placeholder until its first cut lands (ports fixed by the plan)
.subckt rx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd vss
.ends rx
