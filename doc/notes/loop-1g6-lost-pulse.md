# Loop at 1.6 GHz: the line loses a pulse as vctrl rises

**Seen.** `loop` bench at tt, 1.6 GHz, 60 % input (schematic transistors, band 4, trim code +13 and vctrl
0.417 V from the model's cold start, started at 0.339 V for −84 ps). As the pump raised vctrl towards 0.40 V the
pulses narrowed along the line: d0 went from 41 % to 29 % duty and d4 from 40 % to 8 %, and then d4 missed its
next pulse (a 1.73 ns gap). The PFD held `dn` for that gap, vctrl fell from 0.398 V to 0.22 V, and the cycle
repeated every 12 reference cycles. The loop never locked (`locked_1g6` = 0, errors up to −134 ps).

**Cause.** The model's code leaves ckr at about 41 % (the model's DCC code, doc note on the DCC code), and a
starved stage narrows a pulse that is under 50 % more at a higher vctrl, so at band 4 the pulse dies before d4.
The line is not yet duty-neutral (0.1 % of T a stage is the plan's budget).

**Fix (not made here).** The line's second cut (duty-neutral stage) and a DCC code that centres ckr; until both
are in, `lock_1g6` is pending.
