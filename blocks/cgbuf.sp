* cgbuf: placeholder until its first cut lands
.subckt cgbuf cg_in cg_out vdd vss
.ends cgbuf
