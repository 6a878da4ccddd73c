* dline: the delay line (gastrel), parent: instances and passives only.
* S0 gives the PFD's ref (d0) a line-shaped edge; S1..S4 make the tuned delay d0 -> d4 (one period
* at lock, T/4 a stage); S5 is a dummy stage so that d4 drives a stage input like every other tap.
* Each tap d0..d4 is an inter-block net: 1 fF x wscale here. The taps' other loads (regenerator,
* PFD/sampler or dummy tap buffers) are added at the level above.
* Devices: 6 x 14 = 84 (dl_stage).
.subckt dline ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd vss
xs0 ckr d0 band2 band1 band0 vbn vbp vdd vss dl_stage
xs1 d0 d1 band2 band1 band0 vbn vbp vdd vss dl_stage
xs2 d1 d2 band2 band1 band0 vbn vbp vdd vss dl_stage
xs3 d2 d3 band2 band1 band0 vbn vbp vdd vss dl_stage
xs4 d3 d4 band2 band1 band0 vbn vbp vdd vss dl_stage
xs5 d4 d5 band2 band1 band0 vbn vbp vdd vss dl_stage
Ct0 d0 vss {1f*wscale}
Ct1 d1 vss {1f*wscale}
Ct2 d2 vss {1f*wscale}
Ct3 d3 vss {1f*wscale}
Ct4 d4 vss {1f*wscale}
* the dummy stage's output: its wire load only
Cw5 d5 vss {cwire*wscale}
.ends dline
