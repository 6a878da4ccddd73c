* gastrel: four-phase clock generator, analog top
.subckt gastrel ckin arm rx_on vc_preset cg chop rst_n band2 band1 band0
+ trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn5 trim_dn4 trim_dn3 trim_dn2 trim_dn1 trim_dn0
+ win_early win_late h1 h3 vc_lo vc_hi vs_lo vs_hi dd_out lclk rclk0 rclk90 rclk180 rclk270 vdd vss
* The logic's codes, controls and flags are ports until the logic joins the top
.param cloop=500f
xrx ckin rx_on trim_up5 trim_up4 trim_up3 trim_up2 trim_up1 trim_up0 trim_dn5 trim_dn4 trim_dn3 trim_dn2
+ trim_dn1 trim_dn0 vbn vbp band2 band1 band0 ckf ckr vdd vss rx
xdiv ckf rst_n lclk vdd vss div8
xdl ckr d0 d1 d2 d3 d4 band2 band1 band0 vbn vbp vdd vss dline
xr0 d4 cg rclk0 vdd vss regen
xr90 d1 cg rclk90 vdd vss regen
xr180 d2 cg rclk180 vdd vss regen
xr270 d3 cg rclk270 vdd vss regen
* dummy regenerator input on d0: the two chains' input gates of a regen (ck on a, b held low)
xrdum1 d0 vss rdp1 rdn1 vdd vss sonand2
xrdum2 d0 vss rdp2 rdn2 vdd vss sonand2
xpfd d0 d4 arm up dn vdd vss pfd
xcp up dn vc_preset vctrl ibias vdd vss cp
Cloop vctrl vss {cloop*cscale}             ; loop capacitor: g = K_DL*I_CP/C_loop
xbias vctrl vbn vbp ibias vdd vss bias
xvmon vctrl lclk vc_lo vc_hi vs_lo vs_hi vdd vss vmon
xsamp d0 d1 d3 d4 win_early win_late h1 h3 vdd vss samp
* Dummy tap buffers, so each tap carries a stage, a regenerator and two buffer inputs
xt1 d1 vdd vss tapload
xt2a d2 vdd vss tapload
xt2b d2 vdd vss tapload
xt3 d3 vdd vss tapload
xdd rclk0 rclk90 rclk180 rclk270 lclk chop dd_out vdd vss dd
* wire loads on the inter-block nets, 1 fF x wscale
Cw1 ckf vss {1f*wscale}
Cw2 ckr vss {1f*wscale}
Cw3 up vss {1f*wscale}
Cw4 dn vss {1f*wscale}
Cw5 vctrl vss {1f*wscale}
Cw6 vbn vss {1f*wscale}
Cw7 vbp vss {1f*wscale}
Cw8 ibias vss {1f*wscale}
Cw9 lclk vss {1f*wscale}
Cw10 rdp1 vss {cwire*wscale}
Cw11 rdn1 vss {cwire*wscale}
Cw12 rdp2 vss {cwire*wscale}
Cw13 rdn2 vss {cwire*wscale}
.ends gastrel
