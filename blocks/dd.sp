* dd: placeholder until its first cut lands (ports fixed by the plan)
.subckt dd a0 a90 a180 a270 clk chop dd_out vdd vss
.ends dd
