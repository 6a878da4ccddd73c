* bias: placeholder until its first cut lands (ports fixed by the plan)
.subckt bias vctrl vbn vbp ibias vdd vss
.ends bias
