# wrdata test inputs for `gastrel.measure`

Small `wrdata` files read by `tests/test_measure.py`.

| file | what it is | expected |
|---|---|---|
| `ngspice.txt` | first four rows written by ngspice 45 (`wrdata out.txt v(a) v(b) i(v1)`) for a 0–0.7 V pulse with 20 ps edges into 1 kΩ and 20 fF | reads as three vectors |
| `single.txt` | the same run with `set wr_singlescale`, `v(a) v(b)` | reads with `single_scale=True` |
| `repeat.txt` | hand-written: two rows with the same printed time, which ngspice's 9-digit print gives for points under 1 fs apart near 250 ns | reads: time may repeat |
| `empty.txt` | no bytes (the files below are hand-written) | raises |
| `blank.txt` | blank lines only | raises |
| `garbled.txt` | a letter O in place of a zero | raises |
| `truncated.txt` | the last row cut short | raises |
| `backwards.txt` | time steps back | raises |
| `nan.txt` | `nan` in a value column | raises |
| `scales.txt` | the second vector's time column differs from the first | raises |
