# Loop deck with no operating point on KLU

**Seen.** In the whole sign-off run of ae483a9 the `loop` bench stopped at tt. Its 1.6 GHz transistor deck
found no operating point with KLU: dynamic gmin stepping, true gmin stepping and source stepping each failed on
a singular matrix at nodes of the receiver and the pump (`xg.xrx`, `xg.xcp`). The same deck had found its
operating point in every earlier run. The 3.2 GHz deck and the ss and ff runs were not affected.

**Cause.** The receiver's fit decks now step the trim codes inside one transient, which reads each code settled
(note "Fit decks in one transient"). The fit moved a little, so the model's 1.6 GHz calibration at tt ended at a
slightly different vctrl, and the deck started there. KLU's operating-point search is less robust than Sparse's
on this netlist. At ff the loop deck already ran on Sparse for the same reason.

**Fix.** Every deck that tries KLU runs again on the default Sparse solver when KLU finds no operating point,
through one function, `ngspice.run_klu`, which the loop deck, the model's fit decks and `rxdd` share. The
bench prints which solver each transistor run used. The figures of a run on Sparse are those of KLU within the
15 µV that the bench guide gives.
