* A block that breaks the netlist rules: an ideal behavioural source and a kit-less transistor.
.subckt badblock in out vdd vss
B1 out vss V = v(in) > 0.35 ? 0 : 0.7
M1 out in vss vss nmos_fast l=20n nfin=2
.ends badblock
