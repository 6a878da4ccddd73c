# Agreement inside the loop bench

**Seen.** With the comparison inside `loop` (single-corner runs at tt, ss and ff of the change that brought it
there, schematic against model), the phase-step part reads 4.8, 10.4 and 3.7 % and the decay part 5.1, 6.5 and
6.4 %. The separate `agree` bench read 5.7, 7.7 and 6.2 % for the step and 5.2, 6.9 and 6.6 % for the decay in
the whole sign-off run of 3d6993c. At ss the worst cycle is the first after the step: the transistors' error is
5.0 ps over their settled error where the model's is 1.8 ps, and the next cycle reads 2.1 ps in both.

**Cause.** The first pulse after the step runs through S1 to S4 2.4 ps slower than the pulse after it (5.87 ps
over one period against 3.44 ps, at ss in band 0 with vctrl at 0.271 V), and the loop's correction between the
two explains 0.4 ps of that. That pulse reaches d0 after a low phase 31 ps longer than the others, and the
receiver passes it 1.4 ps late (d0's period grows by 32.6 ps, then shrinks by 0.5 ps). The line's stages run
starved near the window's lower end at ss and remember the gap before a pulse. The model's delay cells do not, as
with the first pulses through the emptied line that the decay leaves out. At tt the same pulse is 0.8 ps slower
than the next, of which the correction explains 0.4 ps.

The transistors respond the same way in the separate bench's form. Its step deck alone at ss (from the
calibration's vctrl, 0.2664 V, the step after 24 cycles, schematic) gave −32.6, 5.1, 2.3 and 2.0 ps for the first
four cycles, against −32.7, 5.0, 2.1 and 1.9 ps inside `loop`. The separate bench took the model's step from the
model's own lock and did not subtract a settled error from it, and its model run was not repeated here, so the
2.7-point gap at ss is not traced further.

**Fix.** None in the bench, because the row reads the transistors as they are (10.4 % against the 20 % limit at
ss). For the model to follow this cycle, its delay cell would need a delay that depends on the time since the
cell's last edge.

**Also seen.** The first run at ss put the model's step one cycle before the transistors' (cycle 81 against 82),
because the bench placed it from the step's time before the transistor run had given its errors. The model's two
runs now follow the transistor run and take the step's cycle from its errors. At ss this gave the same figures,
because the model had settled.
