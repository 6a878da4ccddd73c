# Strike campaign: node peaks without junctions, and the clamp the bench adds

**Seen.** The hand-run strike scan of the first release (see the regenerator note, "Strike scan by hand";
stand-in tap, 3.2 GHz, schematic) drove the sonand2 internal node xp to 3.6 V and p1 to 1.1 V under a 5 fC
strike, and its largest rclk edge shifts, 18.7 ps at tt and 30.2 ps at ss, were both on xp struck while ck
rises.

**Cause.** The kit's BSIM-CMG cards leave every junction parameter at its default and give no junction
area (ASEJ, ADEJ are 0), so the devices' drain and source junctions carry no current. A strike's charge
then has nowhere to go on a small node but its capacitance, and the node rises far past the rail, where a
real diffusion would forward-bias its own junction and take the current.

**Fix.** The strike bench (and the regen bench's chain strikes) puts one diode on each struck node for
each diffusion type on it: from a PMOS diffusion to vdd (its n-well), from vss (the substrate) to an NMOS
diffusion. Its saturation current is the model source's default density, JSS = 1e-4 A/m² with NJS = 1
(the kit's BSIM-CMG source, left unset by the cards), on 27 nm × 34 nm a fin: the fin pitch of the cards
(fpitch) times the diffusion between two gates, the library site's 54 nm gate pitch less the 20 nm gate.
That is 9.2e-20 A a fin, and a node's diode has the area of all the fins whose drain or source sit on it.
The diodes carry no capacitance. Such a small junction still lets a node pass the rail by its forward
voltage at the strike's 157 µA peak, about 0.9 V at tt, so the bench prints every node's peak.

**Now** (bench `strike`, schematic, every node of one regenerator, 3.2 and 1.6 GHz, 2 ps step):

| corner | highest node under an up strike | lowest under a down strike | worst edge shift on a NAND's xp |
|---|---|---|---|
| tt | 1.604 V (soinv xn, chain 2) | −0.905 V (soinv xn, chain 1) | 3.35 ps |
| ss | 1.481 V (soinv xn, chain 2) | −0.815 V (sonand2 xp, chain 1) | 3.63 ps |
| ff | 1.692 V (soinv xn, chain 2) | −0.963 V (soinv xn, chain 1) | 3.14 ps |

The worst edge shift of the campaign is no longer on xp: 9.74 ps at tt (n1 struck down at 4/8 T, 3.2 GHz),
15.87 ps at ss (the recombiner's n5 struck up at 1/8 T, 3.2 GHz) and 8.28 ps at ff (chain 1's NAND node xn
struck up at 0/8 T, 1.6 GHz). No strike made an extra, missing or short pulse at any corner.
