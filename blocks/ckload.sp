* ckload: the load on each regenerator output, the clock pins of 64 DFFHQNx1 flip-flops and their wiring:
* 64 pins of cpin (the kit's Liberty pin capacitance at the corner) and 64 stubs plus 40 trunk segments of
* cwire, each × wscale. 64 × 0.475 fF + 104 × 0.15 fF = 46.0 fF at tt.
.subckt ckload ck vss
Cpins ck vss {64*cpin}              ; 64 flip-flop clock pins
Cwire ck vss {104*cwire*wscale}     ; 64 stubs + 40 trunk segments
.ends ckload
