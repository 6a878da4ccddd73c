* pfd: placeholder until its first cut lands (ports fixed by the plan)
.subckt pfd ref fb arm up dn vdd vss
.ends pfd
