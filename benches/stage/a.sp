* Delay stage A: four full-drive inverters, load-tuned
.subckt stage in out band3 band2 band1 band0 vtn vtp vdd vss
* Each inverter is about T/16 at 3.2 GHz. Four edges at half the delay each halve the threshold
* mismatch variance of two inverters at the same capacitance; no edge is set by a starved device.
* Every node carries the same load: a tap's twin (the real tap on out), a tuning pair and the band
* bank, so the rise and fall paths cross the same nodes in turn and the duty needs no trim.
* inverters
Mp1 n1 in vdd vdd pmos_slvt l=20n nfin=32  ; slvt at full drive, s about 3.6 /V; 32 fins, edge sigma 0.20-0.23 % of T
Mn1 n1 in vss vss nmos_slvt l=20n nfin=32
Mp2 n2 n1 vdd vdd pmos_slvt l=20n nfin=32
Mn2 n2 n1 vss vss nmos_slvt l=20n nfin=32
Mp3 n3 n2 vdd vdd pmos_slvt l=20n nfin=32
Mn3 n3 n2 vss vss nmos_slvt l=20n nfin=32
Mp4 out n3 vdd vdd pmos_slvt l=20n nfin=32
Mn4 out n3 vss vss nmos_slvt l=20n nfin=32
* loads of n1
Mdp1a t1a n1 vdd vdd pmos_lvt l=20n nfin=4  ; twin of two tap-buffer inputs
Mdn1a t1a n1 vss vss nmos_lvt l=20n nfin=4
Mdp1b t1b n1 vdd vdd pmos_slvt l=20n nfin=10  ; twin of two NAND clock inputs
Mdn1b t1b n1 vss vss nmos_slvt l=20n nfin=8
Cdt1a t1a vss {cwire*wscale}
Cdt1b t1b vss {1f*wscale}
Cdw1 n1 vss {1f*wscale}  ; twin of the tap's wire
Mtn1 n1 vtn cn1 vss nmos_lvt l=20n nfin=29  ; shunt pair, the n side slows the rise, the p side the fall
Ctn1 cn1 vss {36f*cscale}
Mtp1 n1 vtp cp1 vdd pmos_lvt l=20n nfin=29
Ctp1 cp1 vdd {36f*cscale}
Cf1 n1 vss {10.7f*cscale}  ; sets band 0 at ss
Mun10 n1 vtn xn10 vss nmos_lvt l=20n nfin=4  ; band unit: a tuned pair and a fixed part, so each band tunes alike
Cun10 xn10 zn10 {4.8f*cscale}
Mzn10 zn10 band0 vss vss nmos_lvt l=20n nfin=10  ; bottom-plate switch
Rzn10 zn10 vss {20meg*rscale}  ; leaker, a disabled plate rests at vss
Mup10 n1 vtp xp10 vdd pmos_lvt l=20n nfin=4
Cup10 xp10 zp10 {4.8f*cscale}
Mzp10 zp10 band0 vss vss nmos_lvt l=20n nfin=10
Rzp10 zp10 vss {20meg*rscale}
Mb10 cb10 band0 vss vss nmos_lvt l=20n nfin=4
Cb10 n1 cb10 {6.5f*cscale}
Rb10 cb10 vss {20meg*rscale}
Mun11 n1 vtn xn11 vss nmos_lvt l=20n nfin=8
Cun11 xn11 zn11 {9.6f*cscale}
Mzn11 zn11 band1 vss vss nmos_lvt l=20n nfin=20
Rzn11 zn11 vss {10meg*rscale}
Mup11 n1 vtp xp11 vdd pmos_lvt l=20n nfin=8
Cup11 xp11 zp11 {9.6f*cscale}
Mzp11 zp11 band1 vss vss nmos_lvt l=20n nfin=20
Rzp11 zp11 vss {10meg*rscale}
Mb11 cb11 band1 vss vss nmos_lvt l=20n nfin=8
Cb11 n1 cb11 {13f*cscale}
Rb11 cb11 vss {10meg*rscale}
Mun12 n1 vtn xn12 vss nmos_lvt l=20n nfin=16
Cun12 xn12 zn12 {19.2f*cscale}
Mzn12 zn12 band2 vss vss nmos_lvt l=20n nfin=40
Rzn12 zn12 vss {5meg*rscale}
Mup12 n1 vtp xp12 vdd pmos_lvt l=20n nfin=16
Cup12 xp12 zp12 {19.2f*cscale}
Mzp12 zp12 band2 vss vss nmos_lvt l=20n nfin=40
Rzp12 zp12 vss {5meg*rscale}
Mb12 cb12 band2 vss vss nmos_lvt l=20n nfin=16
Cb12 n1 cb12 {26f*cscale}
Rb12 cb12 vss {5meg*rscale}
Mun13 n1 vtn xn13 vss nmos_lvt l=20n nfin=32
Cun13 xn13 zn13 {38.4f*cscale}
Mzn13 zn13 band3 vss vss nmos_lvt l=20n nfin=80
Rzn13 zn13 vss {2.5meg*rscale}
Mup13 n1 vtp xp13 vdd pmos_lvt l=20n nfin=32
Cup13 xp13 zp13 {38.4f*cscale}
Mzp13 zp13 band3 vss vss nmos_lvt l=20n nfin=80
Rzp13 zp13 vss {2.5meg*rscale}
Mb13 cb13 band3 vss vss nmos_lvt l=20n nfin=32
Cb13 n1 cb13 {52f*cscale}
Rb13 cb13 vss {2.5meg*rscale}
* wire loads of n1's nets
Cw1 n1 vss {cwire*wscale}
Cw1_0 cn1 vss {cwire*wscale}
Cw1_1 cp1 vss {cwire*wscale}
Cw1_2 xn10 vss {cwire*wscale}
Cw1_3 zn10 vss {cwire*wscale}
Cw1_4 xp10 vss {cwire*wscale}
Cw1_5 zp10 vss {cwire*wscale}
Cw1_6 cb10 vss {cwire*wscale}
Cw1_7 xn11 vss {cwire*wscale}
Cw1_8 zn11 vss {cwire*wscale}
Cw1_9 xp11 vss {cwire*wscale}
Cw1_10 zp11 vss {cwire*wscale}
Cw1_11 cb11 vss {cwire*wscale}
Cw1_12 xn12 vss {cwire*wscale}
Cw1_13 zn12 vss {cwire*wscale}
Cw1_14 xp12 vss {cwire*wscale}
Cw1_15 zp12 vss {cwire*wscale}
Cw1_16 cb12 vss {cwire*wscale}
Cw1_17 xn13 vss {cwire*wscale}
Cw1_18 zn13 vss {cwire*wscale}
Cw1_19 xp13 vss {cwire*wscale}
Cw1_20 zp13 vss {cwire*wscale}
Cw1_21 cb13 vss {cwire*wscale}
* loads of n2
Mdp2a t2a n2 vdd vdd pmos_lvt l=20n nfin=4
Mdn2a t2a n2 vss vss nmos_lvt l=20n nfin=4
Mdp2b t2b n2 vdd vdd pmos_slvt l=20n nfin=10
Mdn2b t2b n2 vss vss nmos_slvt l=20n nfin=8
Cdt2a t2a vss {cwire*wscale}
Cdt2b t2b vss {1f*wscale}
Cdw2 n2 vss {1f*wscale}
Mtn2 n2 vtn cn2 vss nmos_lvt l=20n nfin=29
Ctn2 cn2 vss {36f*cscale}
Mtp2 n2 vtp cp2 vdd pmos_lvt l=20n nfin=29
Ctp2 cp2 vdd {36f*cscale}
Cf2 n2 vss {10.7f*cscale}
Mun20 n2 vtn xn20 vss nmos_lvt l=20n nfin=4
Cun20 xn20 zn20 {4.8f*cscale}
Mzn20 zn20 band0 vss vss nmos_lvt l=20n nfin=10
Rzn20 zn20 vss {20meg*rscale}
Mup20 n2 vtp xp20 vdd pmos_lvt l=20n nfin=4
Cup20 xp20 zp20 {4.8f*cscale}
Mzp20 zp20 band0 vss vss nmos_lvt l=20n nfin=10
Rzp20 zp20 vss {20meg*rscale}
Mb20 cb20 band0 vss vss nmos_lvt l=20n nfin=4
Cb20 n2 cb20 {6.5f*cscale}
Rb20 cb20 vss {20meg*rscale}
Mun21 n2 vtn xn21 vss nmos_lvt l=20n nfin=8
Cun21 xn21 zn21 {9.6f*cscale}
Mzn21 zn21 band1 vss vss nmos_lvt l=20n nfin=20
Rzn21 zn21 vss {10meg*rscale}
Mup21 n2 vtp xp21 vdd pmos_lvt l=20n nfin=8
Cup21 xp21 zp21 {9.6f*cscale}
Mzp21 zp21 band1 vss vss nmos_lvt l=20n nfin=20
Rzp21 zp21 vss {10meg*rscale}
Mb21 cb21 band1 vss vss nmos_lvt l=20n nfin=8
Cb21 n2 cb21 {13f*cscale}
Rb21 cb21 vss {10meg*rscale}
Mun22 n2 vtn xn22 vss nmos_lvt l=20n nfin=16
Cun22 xn22 zn22 {19.2f*cscale}
Mzn22 zn22 band2 vss vss nmos_lvt l=20n nfin=40
Rzn22 zn22 vss {5meg*rscale}
Mup22 n2 vtp xp22 vdd pmos_lvt l=20n nfin=16
Cup22 xp22 zp22 {19.2f*cscale}
Mzp22 zp22 band2 vss vss nmos_lvt l=20n nfin=40
Rzp22 zp22 vss {5meg*rscale}
Mb22 cb22 band2 vss vss nmos_lvt l=20n nfin=16
Cb22 n2 cb22 {26f*cscale}
Rb22 cb22 vss {5meg*rscale}
Mun23 n2 vtn xn23 vss nmos_lvt l=20n nfin=32
Cun23 xn23 zn23 {38.4f*cscale}
Mzn23 zn23 band3 vss vss nmos_lvt l=20n nfin=80
Rzn23 zn23 vss {2.5meg*rscale}
Mup23 n2 vtp xp23 vdd pmos_lvt l=20n nfin=32
Cup23 xp23 zp23 {38.4f*cscale}
Mzp23 zp23 band3 vss vss nmos_lvt l=20n nfin=80
Rzp23 zp23 vss {2.5meg*rscale}
Mb23 cb23 band3 vss vss nmos_lvt l=20n nfin=32
Cb23 n2 cb23 {52f*cscale}
Rb23 cb23 vss {2.5meg*rscale}
* wire loads of n2's nets
Cw2 n2 vss {cwire*wscale}
Cw2_0 cn2 vss {cwire*wscale}
Cw2_1 cp2 vss {cwire*wscale}
Cw2_2 xn20 vss {cwire*wscale}
Cw2_3 zn20 vss {cwire*wscale}
Cw2_4 xp20 vss {cwire*wscale}
Cw2_5 zp20 vss {cwire*wscale}
Cw2_6 cb20 vss {cwire*wscale}
Cw2_7 xn21 vss {cwire*wscale}
Cw2_8 zn21 vss {cwire*wscale}
Cw2_9 xp21 vss {cwire*wscale}
Cw2_10 zp21 vss {cwire*wscale}
Cw2_11 cb21 vss {cwire*wscale}
Cw2_12 xn22 vss {cwire*wscale}
Cw2_13 zn22 vss {cwire*wscale}
Cw2_14 xp22 vss {cwire*wscale}
Cw2_15 zp22 vss {cwire*wscale}
Cw2_16 cb22 vss {cwire*wscale}
Cw2_17 xn23 vss {cwire*wscale}
Cw2_18 zn23 vss {cwire*wscale}
Cw2_19 xp23 vss {cwire*wscale}
Cw2_20 zp23 vss {cwire*wscale}
Cw2_21 cb23 vss {cwire*wscale}
* loads of n3
Mdp3a t3a n3 vdd vdd pmos_lvt l=20n nfin=4
Mdn3a t3a n3 vss vss nmos_lvt l=20n nfin=4
Mdp3b t3b n3 vdd vdd pmos_slvt l=20n nfin=10
Mdn3b t3b n3 vss vss nmos_slvt l=20n nfin=8
Cdt3a t3a vss {cwire*wscale}
Cdt3b t3b vss {1f*wscale}
Cdw3 n3 vss {1f*wscale}
Mtn3 n3 vtn cn3 vss nmos_lvt l=20n nfin=29
Ctn3 cn3 vss {36f*cscale}
Mtp3 n3 vtp cp3 vdd pmos_lvt l=20n nfin=29
Ctp3 cp3 vdd {36f*cscale}
Cf3 n3 vss {10.7f*cscale}
Mun30 n3 vtn xn30 vss nmos_lvt l=20n nfin=4
Cun30 xn30 zn30 {4.8f*cscale}
Mzn30 zn30 band0 vss vss nmos_lvt l=20n nfin=10
Rzn30 zn30 vss {20meg*rscale}
Mup30 n3 vtp xp30 vdd pmos_lvt l=20n nfin=4
Cup30 xp30 zp30 {4.8f*cscale}
Mzp30 zp30 band0 vss vss nmos_lvt l=20n nfin=10
Rzp30 zp30 vss {20meg*rscale}
Mb30 cb30 band0 vss vss nmos_lvt l=20n nfin=4
Cb30 n3 cb30 {6.5f*cscale}
Rb30 cb30 vss {20meg*rscale}
Mun31 n3 vtn xn31 vss nmos_lvt l=20n nfin=8
Cun31 xn31 zn31 {9.6f*cscale}
Mzn31 zn31 band1 vss vss nmos_lvt l=20n nfin=20
Rzn31 zn31 vss {10meg*rscale}
Mup31 n3 vtp xp31 vdd pmos_lvt l=20n nfin=8
Cup31 xp31 zp31 {9.6f*cscale}
Mzp31 zp31 band1 vss vss nmos_lvt l=20n nfin=20
Rzp31 zp31 vss {10meg*rscale}
Mb31 cb31 band1 vss vss nmos_lvt l=20n nfin=8
Cb31 n3 cb31 {13f*cscale}
Rb31 cb31 vss {10meg*rscale}
Mun32 n3 vtn xn32 vss nmos_lvt l=20n nfin=16
Cun32 xn32 zn32 {19.2f*cscale}
Mzn32 zn32 band2 vss vss nmos_lvt l=20n nfin=40
Rzn32 zn32 vss {5meg*rscale}
Mup32 n3 vtp xp32 vdd pmos_lvt l=20n nfin=16
Cup32 xp32 zp32 {19.2f*cscale}
Mzp32 zp32 band2 vss vss nmos_lvt l=20n nfin=40
Rzp32 zp32 vss {5meg*rscale}
Mb32 cb32 band2 vss vss nmos_lvt l=20n nfin=16
Cb32 n3 cb32 {26f*cscale}
Rb32 cb32 vss {5meg*rscale}
Mun33 n3 vtn xn33 vss nmos_lvt l=20n nfin=32
Cun33 xn33 zn33 {38.4f*cscale}
Mzn33 zn33 band3 vss vss nmos_lvt l=20n nfin=80
Rzn33 zn33 vss {2.5meg*rscale}
Mup33 n3 vtp xp33 vdd pmos_lvt l=20n nfin=32
Cup33 xp33 zp33 {38.4f*cscale}
Mzp33 zp33 band3 vss vss nmos_lvt l=20n nfin=80
Rzp33 zp33 vss {2.5meg*rscale}
Mb33 cb33 band3 vss vss nmos_lvt l=20n nfin=32
Cb33 n3 cb33 {52f*cscale}
Rb33 cb33 vss {2.5meg*rscale}
* wire loads of n3's nets
Cw3 n3 vss {cwire*wscale}
Cw3_0 cn3 vss {cwire*wscale}
Cw3_1 cp3 vss {cwire*wscale}
Cw3_2 xn30 vss {cwire*wscale}
Cw3_3 zn30 vss {cwire*wscale}
Cw3_4 xp30 vss {cwire*wscale}
Cw3_5 zp30 vss {cwire*wscale}
Cw3_6 cb30 vss {cwire*wscale}
Cw3_7 xn31 vss {cwire*wscale}
Cw3_8 zn31 vss {cwire*wscale}
Cw3_9 xp31 vss {cwire*wscale}
Cw3_10 zp31 vss {cwire*wscale}
Cw3_11 cb31 vss {cwire*wscale}
Cw3_12 xn32 vss {cwire*wscale}
Cw3_13 zn32 vss {cwire*wscale}
Cw3_14 xp32 vss {cwire*wscale}
Cw3_15 zp32 vss {cwire*wscale}
Cw3_16 cb32 vss {cwire*wscale}
Cw3_17 xn33 vss {cwire*wscale}
Cw3_18 zn33 vss {cwire*wscale}
Cw3_19 xp33 vss {cwire*wscale}
Cw3_20 zp33 vss {cwire*wscale}
Cw3_21 cb33 vss {cwire*wscale}
* loads of out
Mtn4 out vtn cn4 vss nmos_lvt l=20n nfin=29
Ctn4 cn4 vss {36f*cscale}
Mtp4 out vtp cp4 vdd pmos_lvt l=20n nfin=29
Ctp4 cp4 vdd {36f*cscale}
Cf4 out vss {10.7f*cscale}
Mun40 out vtn xn40 vss nmos_lvt l=20n nfin=4
Cun40 xn40 zn40 {4.8f*cscale}
Mzn40 zn40 band0 vss vss nmos_lvt l=20n nfin=10
Rzn40 zn40 vss {20meg*rscale}
Mup40 out vtp xp40 vdd pmos_lvt l=20n nfin=4
Cup40 xp40 zp40 {4.8f*cscale}
Mzp40 zp40 band0 vss vss nmos_lvt l=20n nfin=10
Rzp40 zp40 vss {20meg*rscale}
Mb40 cb40 band0 vss vss nmos_lvt l=20n nfin=4
Cb40 out cb40 {6.5f*cscale}
Rb40 cb40 vss {20meg*rscale}
Mun41 out vtn xn41 vss nmos_lvt l=20n nfin=8
Cun41 xn41 zn41 {9.6f*cscale}
Mzn41 zn41 band1 vss vss nmos_lvt l=20n nfin=20
Rzn41 zn41 vss {10meg*rscale}
Mup41 out vtp xp41 vdd pmos_lvt l=20n nfin=8
Cup41 xp41 zp41 {9.6f*cscale}
Mzp41 zp41 band1 vss vss nmos_lvt l=20n nfin=20
Rzp41 zp41 vss {10meg*rscale}
Mb41 cb41 band1 vss vss nmos_lvt l=20n nfin=8
Cb41 out cb41 {13f*cscale}
Rb41 cb41 vss {10meg*rscale}
Mun42 out vtn xn42 vss nmos_lvt l=20n nfin=16
Cun42 xn42 zn42 {19.2f*cscale}
Mzn42 zn42 band2 vss vss nmos_lvt l=20n nfin=40
Rzn42 zn42 vss {5meg*rscale}
Mup42 out vtp xp42 vdd pmos_lvt l=20n nfin=16
Cup42 xp42 zp42 {19.2f*cscale}
Mzp42 zp42 band2 vss vss nmos_lvt l=20n nfin=40
Rzp42 zp42 vss {5meg*rscale}
Mb42 cb42 band2 vss vss nmos_lvt l=20n nfin=16
Cb42 out cb42 {26f*cscale}
Rb42 cb42 vss {5meg*rscale}
Mun43 out vtn xn43 vss nmos_lvt l=20n nfin=32
Cun43 xn43 zn43 {38.4f*cscale}
Mzn43 zn43 band3 vss vss nmos_lvt l=20n nfin=80
Rzn43 zn43 vss {2.5meg*rscale}
Mup43 out vtp xp43 vdd pmos_lvt l=20n nfin=32
Cup43 xp43 zp43 {38.4f*cscale}
Mzp43 zp43 band3 vss vss nmos_lvt l=20n nfin=80
Rzp43 zp43 vss {2.5meg*rscale}
Mb43 cb43 band3 vss vss nmos_lvt l=20n nfin=32
Cb43 out cb43 {52f*cscale}
Rb43 cb43 vss {2.5meg*rscale}
* wire loads of out's nets
Cw4 out vss {cwire*wscale}
Cw4_0 cn4 vss {cwire*wscale}
Cw4_1 cp4 vss {cwire*wscale}
Cw4_2 xn40 vss {cwire*wscale}
Cw4_3 zn40 vss {cwire*wscale}
Cw4_4 xp40 vss {cwire*wscale}
Cw4_5 zp40 vss {cwire*wscale}
Cw4_6 cb40 vss {cwire*wscale}
Cw4_7 xn41 vss {cwire*wscale}
Cw4_8 zn41 vss {cwire*wscale}
Cw4_9 xp41 vss {cwire*wscale}
Cw4_10 zp41 vss {cwire*wscale}
Cw4_11 cb41 vss {cwire*wscale}
Cw4_12 xn42 vss {cwire*wscale}
Cw4_13 zn42 vss {cwire*wscale}
Cw4_14 xp42 vss {cwire*wscale}
Cw4_15 zp42 vss {cwire*wscale}
Cw4_16 cb42 vss {cwire*wscale}
Cw4_17 xn43 vss {cwire*wscale}
Cw4_18 zn43 vss {cwire*wscale}
Cw4_19 xp43 vss {cwire*wscale}
Cw4_20 zp43 vss {cwire*wscale}
Cw4_21 cb43 vss {cwire*wscale}
.ends stage

.subckt stage_bias vctrl vtn vtp vdd vss
* Map vctrl onto the shunt gates through current ratios, no resistor
* vtn is a diode of the shunt's own device at a current set by vctrl, and vtp a PMOS diode at the
* same current density, so both halves of each shunt pair conduct alike at every corner.
Ma ia vctrl vss vss nmos_slvt l=20n nfin=4  ; slvt, in strong inversion over the window
Mpx ia ia vdd vdd pmos_lvt l=20n nfin=8  ; large, keeps Ma saturated
Mpm vtn ia vdd vdd pmos_lvt l=20n nfin=8
Mnd vtn vtn vss vss nmos_lvt l=20n nfin=4  ; replica of the n shunts
Mn2 vtp vtn vss vss nmos_lvt l=20n nfin=4
Mpd vtp vtp vdd vdd pmos_lvt l=20n nfin=4  ; replica of the p shunts, same density
* wire loads
Cw1 vtn vss {cwire*wscale}
Cw2 vtp vss {cwire*wscale}
Cw3 ia vss {cwire*wscale}
.ends stage_bias
