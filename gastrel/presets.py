"""Preset state of the loop at each corner, as the band search and DCC search would have left it.

The logic is not part of the design yet, so the benches that run the line (`loop`, `enable`) start from these
values, which stand in for its calibration.
"""

# Preset state per corner, as the band search and DCC search would have left it: band, receiver trim code
# (positive: trim_up) and vctrl; the bench starts vc_offset away from the vctrl at lock.
LOOP = {
    "tt": {"band": 1, "trim": -17, "vc_lock": 0.380, "vc_offset": -0.10, "tstop": 25e-9},
    "ss": {"band": 0, "trim": -34, "vc_lock": 0.417, "vc_offset": -0.20, "tstop": 40e-9},
    "ff": {"band": 2, "trim": -33, "vc_lock": 0.392, "vc_offset": -0.10, "tstop": 25e-9},
}
# vc_lock: the settled vctrl of an earlier loop run at that corner (at ff band 1 left the line 113 ps short at
# the window's low end and the loop had not settled after 25 ns; band 2 locks from -73 ps).
# trim: the code the DCC search would settle on, bracketed by loop runs (doc/notes/line-duty-spread.md): tt
# -48 and 0 gave output means of 33 and 61 %, -19 gave 49.0 %; ss -48 and -34 gave 38.8 and 45.7 %, but -25
# stops the receiver's trim stage at ss (no ckr edges: doc/notes/rx-trim-range-and-carries.md), so ss keeps -34;
# ff -51 gave 40.9 % and the code is moved at the tt slope (about 0.55 % a code).
# vc_offset: over 10 % of T of initial phase error where the band allows it. At ss band 0 spans only 286-332 ps
# over the whole window (dline bench, ss), so no vctrl in the window puts the line 31 ps from one period: the
# window's low end gives -26 ps (8 %), and the ss run starts there. tstop: time to settle and hold 32 cycles.
