* div8: placeholder until its first cut lands (ports fixed by the plan)
.subckt div8 ck rst_n lclk vdd vss
.ends div8
