* dline: delay line of six stages
.subckt dline ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd vss
xs0 ckr d0 band2 band1 band0 vbn vbp vdd vss dl_stage   ; replica, gives ref a line-shaped edge
xs1 d0 d1 band2 band1 band0 vbn vbp vdd vss dl_stage
xs2 d1 d2 band2 band1 band0 vbn vbp vdd vss dl_stage
xs3 d2 d3 band2 band1 band0 vbn vbp vdd vss dl_stage
xs4 d3 d4 band2 band1 band0 vbn vbp vdd vss dl_stage   ; S1..S4 delay one period at lock
xs5 d4 d5 band2 band1 band0 vbn vbp vdd vss dl_stage   ; dummy, so d4 drives a stage like every tap
* Tap wires; the taps' other loads are added at the top
Ct0 d0 vss {1f*wscale}
Ct1 d1 vss {1f*wscale}
Ct2 d2 vss {1f*wscale}
Ct3 d3 vss {1f*wscale}
Ct4 d4 vss {1f*wscale}
* the dummy stage's output: its wire load only
Cw5 d5 vss {cwire*wscale}
.ends dline
