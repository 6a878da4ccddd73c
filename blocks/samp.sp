* samp: window and harmonic samplers
.subckt samp d0 d1 d3 d4 win_early win_late h1 h3 vdd vss
* -- input inverters: the tap's only load
Mpid0 d0b d0 vdd vdd pmos_lvt l=20n nfin=2   ; tap load fixed by the plan (same as tapload)
Mnid0 d0b d0 vss vss nmos_lvt l=20n nfin=2
Mpid1 d1b d1 vdd vdd pmos_lvt l=20n nfin=2
Mnid1 d1b d1 vss vss nmos_lvt l=20n nfin=2
Mpid3 d3b d3 vdd vdd pmos_lvt l=20n nfin=2
Mnid3 d3b d3 vss vss nmos_lvt l=20n nfin=2
Mpid4 d4b d4 vdd vdd pmos_lvt l=20n nfin=2
Mnid4 d4b d4 vss vss nmos_lvt l=20n nfin=2
* -- harmonic clock buffer on d0b, and its dummy on d4b so that delta is alike on each side
Mpck ckh d0b vdd vdd pmos_lvt l=20n nfin=2   ; drives the two harmonic flops' clocks
Mnck ckh d0b vss vss nmos_lvt l=20n nfin=2
Mpdm d4dum d4b vdd vdd pmos_lvt l=20n nfin=2 ; dummy: the same gates on d4b
Mndm d4dum d4b vss vss nmos_lvt l=20n nfin=2
* -- fe: falling-edge TSPC, D = d4b, clock = d0b; win_early = 1 when d4b has fallen before d0b falls
Mp1fe fex d4b vdd vdd pmos_lvt l=20n nfin=1   ; lifts x when the data input's edge comes: sets delta
Mn1fe fex d4b fea vss nmos_lvt l=20n nfin=1
Mn2fe fea d0b vss vss nmos_lvt l=20n nfin=1
Mp2fe feb d0b vdd vdd pmos_lvt l=20n nfin=1
Mp3fe fey fex feb vdd pmos_lvt l=20n nfin=1
Mn3fe fey d0b vss vss nmos_lvt l=20n nfin=1
Mp4fe fec d0b vdd vdd pmos_lvt l=20n nfin=1
Mp5fe win_early fey fec vdd pmos_lvt l=20n nfin=1   ; drives the line to the logic
Mn4fe win_early fey vss vss nmos_lvt l=20n nfin=1
Ctfe fex vss {3f*cscale}                  ; trim: sets delta (2 fF: 8.5/11.5 ps, 5 fF: >28/23.5 ps at tt)
* -- fl: falling-edge TSPC, D = d0b, clock = d4b; win_late = 1 when d0b has fallen before d4b falls
Mp1fl flx d0b vdd vdd pmos_lvt l=20n nfin=1   ; lifts x when the data input's edge comes: sets delta
Mn1fl flx d0b fla vss nmos_lvt l=20n nfin=1
Mn2fl fla d4b vss vss nmos_lvt l=20n nfin=1
Mp2fl flb d4b vdd vdd pmos_lvt l=20n nfin=1
Mp3fl fly flx flb vdd pmos_lvt l=20n nfin=1
Mn3fl fly d4b vss vss nmos_lvt l=20n nfin=1
Mp4fl flc d4b vdd vdd pmos_lvt l=20n nfin=1
Mp5fl win_late fly flc vdd pmos_lvt l=20n nfin=1   ; drives the line to the logic
Mn4fl win_late fly vss vss nmos_lvt l=20n nfin=1
Ctfl flx vss {3f*cscale}                  ; trim: sets delta (2 fF: 8.5/11.5 ps, 5 fF: >28/23.5 ps at tt)
* -- f1: rising-edge TSPC, D = d1b, clock = ckh; h1 = !d1b at the rise of ckh
Mp1f1 f1a d1b vdd vdd pmos_lvt l=20n nfin=1
Mp2f1 f1x ckh f1a vdd pmos_lvt l=20n nfin=1
Mn1f1 f1x d1b vss vss nmos_lvt l=20n nfin=1
Mp3f1 f1y ckh vdd vdd pmos_lvt l=20n nfin=1
Mn2f1 f1y f1x f1b vss nmos_lvt l=20n nfin=1
Mn3f1 f1b ckh vss vss nmos_lvt l=20n nfin=1
Mp4f1 h1 f1y vdd vdd pmos_lvt l=20n nfin=1   ; drives the line to the logic
Mn4f1 h1 f1y f1c vss nmos_lvt l=20n nfin=1
Mn5f1 f1c ckh vss vss nmos_lvt l=20n nfin=1
* -- f3: rising-edge TSPC, D = d3b, clock = ckh; h3 = !d3b at the rise of ckh
Mp1f3 f3a d3b vdd vdd pmos_lvt l=20n nfin=1
Mp2f3 f3x ckh f3a vdd pmos_lvt l=20n nfin=1
Mn1f3 f3x d3b vss vss nmos_lvt l=20n nfin=1
Mp3f3 f3y ckh vdd vdd pmos_lvt l=20n nfin=1
Mn2f3 f3y f3x f3b vss nmos_lvt l=20n nfin=1
Mn3f3 f3b ckh vss vss nmos_lvt l=20n nfin=1
Mp4f3 h3 f3y vdd vdd pmos_lvt l=20n nfin=1   ; drives the line to the logic
Mn4f3 h3 f3y f3c vss nmos_lvt l=20n nfin=1
Mn5f3 f3c ckh vss vss nmos_lvt l=20n nfin=1
* -- wire load on every internal net
Cw1 d0b vss {cwire*wscale}
Cw2 d1b vss {cwire*wscale}
Cw3 d3b vss {cwire*wscale}
Cw4 d4b vss {cwire*wscale}
Cw5 ckh vss {cwire*wscale}
Cw6 d4dum vss {cwire*wscale}
Cw7 fex vss {cwire*wscale}
Cw8 fea vss {cwire*wscale}
Cw9 feb vss {cwire*wscale}
Cw10 fey vss {cwire*wscale}
Cw11 fec vss {cwire*wscale}
Cw12 flx vss {cwire*wscale}
Cw13 fla vss {cwire*wscale}
Cw14 flb vss {cwire*wscale}
Cw15 fly vss {cwire*wscale}
Cw16 flc vss {cwire*wscale}
Cw17 f1a vss {cwire*wscale}
Cw18 f1x vss {cwire*wscale}
Cw19 f1y vss {cwire*wscale}
Cw20 f1b vss {cwire*wscale}
Cw21 f1c vss {cwire*wscale}
Cw22 f3a vss {cwire*wscale}
Cw23 f3x vss {cwire*wscale}
Cw24 f3y vss {cwire*wscale}
Cw25 f3b vss {cwire*wscale}
Cw26 f3c vss {cwire*wscale}
.ends samp
