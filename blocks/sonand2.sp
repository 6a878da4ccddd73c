* sonand2: placeholder until its first cut lands (ports fixed by the plan)
.subckt sonand2 a b outp outn vdd vss
.ends sonand2
