# Control logic: failures met while building it

## A relock accepted a lock outside the control window
Seen in the logic bench (model), while reaching every state for the reset case: codes loaded for
3.7 GHz, then the input raised to 4.0 GHz. After the load the loop locked in band 0 with `vctrl` at
0.142 V, below `vc_lo`, and the logic went on to tracking. The relock after a load, a wake or the
outputs' enable looked only at the lock detector. The relock now accepts a lock only with `vc_lo` and
`vc_hi` clear, and otherwise starts calibration from the band search. The bench keeps the case as
"band 7 restored at 3.2 GHz".

## Icarus rejected parts of the first RTL
`iverilog -g2012` (Icarus 13) does not take `inside` expressions, and it asks for a cast where a
conditional expression of two enum values is assigned to an enum. Both were rewritten as plain
comparisons and `if` statements, which Verilator, Icarus and yosys all read.

## yosys elaborated only the d_cosim wrapper
`read_slang rtl/*.sv` elaborates the modules that nothing instantiates, which is `ctrl_cosim` alone,
and flattens `ctrl` into it, so `synth -top ctrl` finds no `ctrl`. Name the top when reading:
`read_slang --top ctrl rtl/*.sv; synth -top ctrl` (the Makefile's `logic-synth`).

## The drain wait lengthened every wake
The first drain-and-arm lowered `arm` and `rx_on` and waited 2 `lclk` even when the line was already
empty, so a wake from standby took 11 `lclk` from the pin to `rx_on` (88 reference cycles against the
plan's wake overhead of 30). A line that has been empty for 2 `lclk` is now changed at once, and a
change without a preset goes straight to arming: 7 `lclk` in the bench, of which 2 are the `stby`
synchroniser.
