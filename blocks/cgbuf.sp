* cgbuf: the regenerator's local driver of its clock-gate net cg (two inverters, non-inverting).
* cg feeds the NAND2 of both chains, so a strike that moved cg would reach both chains at once and
* could drop rclk (cg high) or make an extra pulse (cg low). Both nodes here, cgb and cg_out, are
* driven hard enough to hold their level against a 5 fC strike (157 uA peak, tau 20 ps / 5 ps)
* at every corner: each device can carry the peak current with a small drop across it. With 16
* fins a device, a 5 fC strike moves cg by 120 mV at ss, 73 mV at tt, 50 mV at ff (bench regen,
* schematic); 8 fins let it move 279 mV at ss.
* The net is static (changes only while ck is low for good), so the size costs no dynamic power.
* Devices: 4. Run: see benches/regen.sp (schematic).
.subckt cgbuf cg_in cg_out vdd vss
Mp1 cgb    cg_in vdd vdd pmos_lvt l=20n nfin=16
Mn1 cgb    cg_in vss vss nmos_lvt l=20n nfin=16
Mp2 cg_out cgb   vdd vdd pmos_lvt l=20n nfin=16
Mn2 cg_out cgb   vss vss nmos_lvt l=20n nfin=16
Cw1 cgb vss {cwire*wscale}
.ends cgbuf
