* rcomb: placeholder until its first cut lands
.subckt rcomb op opd rclk vdd vss
.ends rcomb
