* dl_stage: one stage of the delay line (gastrel).
* Two current-starved inverters in series: every edge crosses one NMOS pull and one PMOS pull,
* so the stage is duty-neutral to first order when the replica bias matches the head and foot
* currents. Starving is light: the band load sets the coarse range, vbn/vbp trim it by about
* +-20 % around its centre inside the control window at tt (only +-7 % at ss: too light there,
* doc/notes/dline-ss-range.md).
* Band load: binary capacitors (ideal C x cscale) on both inverter outputs, each switched at its
* bottom plate by an NMOS to vss (source on vss: fully on at any node voltage, so an enabled
* capacitor loads rising and falling edges alike and keeps no charge history). A disabled one
* floats in series with the switch's small drain capacitance; a 20 Mohm leaker across each
* capacitor (tau >= 26 ns, >> T) holds its DC charge at zero, so its bottom plate tracks the node
* after any idle time (drained line, standby, band change) and never swings below vss. Without
* it the first falling edge after a long high idle pushes the plate under vss, the off switch
* clamps it and that first edge sees the full capacitor: the first pulse shrinks ~60 ps a stage
* (doc/notes/dl_stage-first-pulse.md).
* band 0 (all switches off) is the shortest delay. band[2:0] are static logic levels.
* Devices: 14 (8 in the inverters, 6 band switches); passives 8 C, 6 R.
* Measured (bench dline, tt, schematic): line S1-S4 202-315 ps in band 0, 708-1097 ps in band 7
* over vctrl 0.2 ... vdd - 0.2 V; the curve is flat near vctrl = 0.2 V (the switches, not the
* starving devices, limit there) and steepest near the top of the window.
.subckt dl_stage in out band2 band1 band0 vbn vbp vdd vss
* inverter 1: in -> mid
Mh1 s1p vbp vdd vdd pmos_lvt l=20n nfin=8   ; head, mirror of the bias's 4-fin vbp diode (x2)
Mp1 mid in s1p vdd pmos_lvt l=20n nfin=4    ; switch: twice the foot-side switch, PMOS is weaker a fin
Mn1 mid in s1n vss nmos_lvt l=20n nfin=3    ; switch
Mf1 s1n vbn vss vss nmos_lvt l=20n nfin=4   ; foot, mirror of the bias's 2-fin vbn diode (x2)
* inverter 2: mid -> out
Mh2 s2p vbp vdd vdd pmos_lvt l=20n nfin=8
Mp2 out mid s2p vdd pmos_lvt l=20n nfin=4
Mn2 out mid s2n vss nmos_lvt l=20n nfin=3
Mf2 s2n vbn vss vss nmos_lvt l=20n nfin=4
* fixed load on mid, so that mid and out (which carries the tap's load outside) are alike
Cm mid vss {1f*cscale}
Co out vss {1f*cscale}
* band load on mid: 1, 2, 4 units of 1.3 fF (0.4 of a node's band-0 load: adjacent bands
* overlap by >= 20 % for a +-22 % control range); switch fins scale with the capacitor
* (RC ~ 5 ps); a leaker across each
Ma0 ca0 band0 vss vss nmos_lvt l=20n nfin=1
Ma1 ca1 band1 vss vss nmos_lvt l=20n nfin=2
Ma2 ca2 band2 vss vss nmos_lvt l=20n nfin=4
Cba0 mid ca0 {1.3f*cscale}
Rla0 mid ca0 {20meg*rscale}
Cba1 mid ca1 {2.6f*cscale}
Rla1 mid ca1 {20meg*rscale}
Cba2 mid ca2 {5.2f*cscale}
Rla2 mid ca2 {20meg*rscale}
* band load on out: the same
Mb0 cb0 band0 vss vss nmos_lvt l=20n nfin=1
Mb1 cb1 band1 vss vss nmos_lvt l=20n nfin=2
Mb2 cb2 band2 vss vss nmos_lvt l=20n nfin=4
Cbb0 out cb0 {1.3f*cscale}
Rlb0 out cb0 {20meg*rscale}
Cbb1 out cb1 {2.6f*cscale}
Rlb1 out cb1 {20meg*rscale}
Cbb2 out cb2 {5.2f*cscale}
Rlb2 out cb2 {20meg*rscale}
* wire loads of the internal nets
Cw1 mid vss {cwire*wscale}
Cw2 s1p vss {cwire*wscale}
Cw3 s1n vss {cwire*wscale}
Cw4 s2p vss {cwire*wscale}
Cw5 s2n vss {cwire*wscale}
Cw6 ca0 vss {cwire*wscale}
Cw7 ca1 vss {cwire*wscale}
Cw8 ca2 vss {cwire*wscale}
Cw9 cb0 vss {cwire*wscale}
Cw10 cb1 vss {cwire*wscale}
Cw11 cb2 vss {cwire*wscale}
.ends dl_stage
