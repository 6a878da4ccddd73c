* rcomb: the regenerator's recombiner, rclk = op . opd (Dash, Garg, Khatri, Choi, "SEU Hardened
* Clock Regeneration Circuits", Sec. III-D, Fig. 4 Karnaugh map and Fig. 6 gates B5, B6): an
* upsized NAND2 whose node n5 is held by its own drive, then the rclk driver.
* op and opd swing from a strong 1 to a weak 0 (about |Vtp| of the soinv cross PMOS, at most
* 0.18 V at ss -40 C). The NAND's NMOS are lvt: a stack with both gates at the weak 0 stays off,
* and they pull n5 down faster than rvt; its PMOS are slvt, since at the weak 0 they see only
* vdd - |Vtp| of gate drive.
* Load: 64 x cpin + 104 x cwire x wscale = 46.0 fF at tt; slew at rclk <= 25 ps (20-80 %).
* Devices: 6. Run: see benches/regen.sp (schematic).
.subckt rcomb op opd rclk vdd vss
* -- NAND2 to n5. n5 low (rclk high): the NMOS stack must hold n5 against a 5 fC strike
*    (157 uA peak) on a PMOS drain; n5 high: the two PMOS hold it against an NMOS-drain strike.
Mpa  n5 op  vdd vdd pmos_slvt l=20n nfin=10
Mpb  n5 opd vdd vdd pmos_slvt l=20n nfin=10
Mna  n5 op  m   vss nmos_lvt l=20n nfin=14
Mnb  m  opd vss vss nmos_lvt l=20n nfin=14
* -- rclk driver: 46 fF with a 20-80 % slew <= 25 ps at ss needs about 0.8 mA average;
*    44/38 fins give 22 ps at ss (bench regen, schematic), margin for doubled wire loads.
Mpd  rclk n5 vdd vdd pmos_slvt l=20n nfin=44
Mnd  rclk n5 vss vss nmos_slvt l=20n nfin=38
Cw1 n5 vss {cwire*wscale}
Cw2 m  vss {cwire*wscale}
.ends rcomb
