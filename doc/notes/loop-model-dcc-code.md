# Loop: the model's DCC code misses the outputs' duty on transistors

**Seen.** `loop` bench at tt (schematic transistors, codes from the model's cold start). At 3.2 GHz with 40 %
input the model's DCC search settled on trim code −32 in band 1 at vctrl 0.374 V and predicted the four outputs
at 49.2–50.1 %. The transistor loop, locked from that code, ran its outputs at 44.3 % (rclk90), 43.4 % (rclk180),
42.3 % (rclk270) and 41.2 % (rclk0): worst duty error 8.85 % against the row's 1.5 %. The first release's code
bracketed by loop runs, −17, gave 48.5–50.1 % on the same transistors. At 1.6 GHz with 60 % input the model
chose +13 in band 4 and predicted 48.2–48.8 %; the transistors ran 38.4–39.2 %.

**Cause.** The model carries the receiver's trim as the high-time change that the receiver deck measures at
band 0, vdd/2 and 3.2 GHz, scaled with the line's delay, and each line stage as a fixed pulse-width change that
is linear in vctrl. On transistors the trim stage acts harder at the loop's bias, and a stage widens the
deviation of a pulse from 50 % by about 16 % instead of shifting it by a constant (the line's duty spread of the
first release), so the code that centres the model's outputs lands about 15 codes too far on transistors at
3.2 GHz.

**Fix (not made here).** A model-accuracy finding for the model's receiver and line fits: fit the trim at the
band and bias that the calibration finds, and the stage's pulse-width law against the input pulse's width. The
line's second cut (duty-neutral stage) shrinks the second part. `duty_loop` stays pending until the
transistors' duty at the model's code is within 1.5 %.
