* samp: placeholder until its first cut lands (ports fixed by the plan)
.subckt samp d0 d1 d3 d4 win_early win_late h1 h3 vdd vss
.ends samp
