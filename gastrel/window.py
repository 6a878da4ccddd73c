"""Control window"""

# vmon's thresholds as fractions of vdd: the window ends and the band search's thresholds inside them
VC_LO, VS_LO, VS_HI, VC_HI = 2 / 7, 2.5 / 7, 4.5 / 7, 5 / 7


def window(vdd):
    """(vc_lo, vs_lo, vs_hi, vc_hi) in volts."""
    return VC_LO * vdd, VS_LO * vdd, VS_HI * vdd, VC_HI * vdd
