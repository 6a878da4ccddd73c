* vmon: placeholder until its first cut lands (ports fixed by the plan)
.subckt vmon vctrl clk vc_lo vc_hi vdd vss
.ends vmon
