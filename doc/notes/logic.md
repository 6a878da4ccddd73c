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

## A detector offset hid loss of lock and held the duty code still
Seen in the logic bench (model) with new cases for the DCC tracking and the mode changes, run on the
logic as it stood: 25 failed checks in 12 cases. The lock detector skipped every window that held a
trim step, so a line stepped to two periods during the DCC search, or while tracking dithered, was not
flagged. Tracking stepped only when the plain and chopped decisions at the applied code agreed, so a
+0.7 % duty step inside the ±0.8 % offset moved no code. A load with a standby write right after it
ended in standby with `cg`, `arm` and `rx_on` high. After `load|stby` then 0 the load's drain left `arm`
low, so the relock timed out and the logic searched from band 0 again. A start written in standby was dropped. The detector now masks only the window
samplers' samples after a trim change, tracking follows the plain and the chopped crossing at their own
codes, and the sequencer redirects a load's drain on a standby change and keeps a start for the wake.

## The tracking trial was one lclk longer than counted
The first pacing, a trial every 64 `lclk`, gave 65 `lclk` between trials and 10.5 % of `lclk` at a
crossing's code in the bench, against the 6 of 64 expected. A decision is taken on the `lclk` after the
wait, as in the search, so a trial holds its code for 7 `lclk`. The spacing now subtracts those 7, and
the trials come every 128 `lclk` (5.5 %).

## A few step times understated the tracking time
Sixteen duty steps 8 `lclk` apart gave 430 `lclk` at worst. Each crossing's code dithers over four of
its decisions, 512 `lclk`, so the step's position in that cycle matters; over 512 consecutive step
times the worst is 771 `lclk`. The bench sweeps all 512 and the guide states 1024 `lclk`.

## Tracking with no offset seldom changes the code
A check that tracking changes the trim code in most windows failed with detector offsets of 0 and
0.05 %. With the two crossings at one code the mean is that code, so a trial changes the outputs only
while one crossing's code sits on the other side of it (11 changes in 3000 `lclk`). The tracking cases
now check that the code changes at all, and a case with an input step during the DCC search, which
changes the code every 7 `lclk`, shows the masking.

## The reset test could not see an unreset state register
With the sequencer's state left out of the reset, every output still reads its reset value while
`rst_n` is low, since each output comes from a flop that is reset. The wrong state shows only after the
release, when no band search starts. The reset test now also checks the outputs over the first 24
`lclk` after each release against the cold start's first drain and arm.

## Names and casts that the tools refused
`cross` is a SystemVerilog keyword (covergroups), and Verilator stopped on it as a function argument.
Icarus again asked for a cast where a conditional of two enum values is assigned to a state, in the
sequencer's load and the tracking trials. Both were rewritten.

## A done pulse from the request before
Found in review, not by a failing run. Drain and arm pulses `done` at the end of a request. When the
sequencer issued a new request in that same `lclk` (a load arriving as standby's drain completes), it saw
the old pulse in its next state and moved on before the new drain had run. The sequencer now ignores
`done` in the `lclk` in which drain and arm takes a new request.

## The drain waited one lclk more than stated
Seen in the logic bench (model) with the long-standby case, which prints the entry's times: `arm` fell 4
`lclk` after the pin rose, `rx_on` at 5 and `cg` at 8, so the line stood empty 3 `lclk` before the change
where the control logic guide gives 2 under Drain and arm. The countdown in drain and arm started from
`DRAIN_LCLK` − 1 and the step into the change took one more `lclk`. It now starts from `DRAIN_LCLK` − 2,
and `cg` falls at 7. Every drain of a running line is one `lclk` shorter, and the tracking time over 512
step times moved from 771 to 770 `lclk` at worst (`signoff sim` of commit 9162f1e). The wake and the start
after reset skip this wait and are unchanged.
