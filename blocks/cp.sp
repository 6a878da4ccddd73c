* cp: placeholder until its first cut lands (ports fixed by the plan)
.subckt cp up dn vc_preset vctrl ibias vdd vss
.ends cp
