* ckload: clock pins of 64 flip-flops and their wiring
.subckt ckload ck vss
Cpins ck vss {64*cpin}              ; 64 DFFHQNx1 clock pins, the kit's Liberty at the corner
Cwire ck vss {104*cwire*wscale}     ; 64 stubs + 40 trunk segments, 46.0 fF in all at tt
.ends ckload
