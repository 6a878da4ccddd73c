* soinv: placeholder until its first cut lands (ports fixed by the plan)
.subckt soinv a outp outn vdd vss
.ends soinv
