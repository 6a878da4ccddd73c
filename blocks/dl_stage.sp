* dl_stage: placeholder until its first cut lands (ports fixed by the plan)
.subckt dl_stage in out band2 band1 band0 vbn vbp vdd vss
.ends dl_stage
