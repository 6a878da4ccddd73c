# gastrel design notes

Each note records a design failure with its cause and fix, or the attempts at a row that is still open.

## Receiver

- [Receiver second cut: a trim stage that keeps the clock](rx-second-cut.md)
- [Receiver trim: range, steps at the carries, and the code that did nothing](rx-trim-range-and-carries.md)
- [Receiver trim: range short at ff, and wider at ss than at ff](rx-trim-corner-spread.md)
- [Receiver: three short ckr pulses at ff in the band-change case](rx-glitch-gate-runts.md)
- [Step caps of the receiver benches](step-caps.md)

## Delay line and bias

- [dl_stage: the first pulse after an idle line shrank and died](dl_stage-first-pulse.md)
- [dline: second cut of the stage and the bias](dline-second-cut.md)
- [The line's third cut: choosing the stage](line-stage-choice.md)
- [dline: too little control range at ss, bands leave gaps](dline-ss-range.md)
- [dline bench: a fixed 1.6 GHz clock lost the slow bands' first pulse; the op needed a shunt](dline-bench-clock.md)
- [dline bench: band 7 outlasted its run at ss −40 °C](dline-bench-cold-run.md)
- [Line with the passives at the opposite spread](dline-passives.md)
- [Duty spreads along the line when the clock entering it is far from 50 %](line-duty-spread.md)
- [bias: vctrl -> vbp response too slow for the loop](bias-pole.md)
- [bias: its noise on vbn and vbp dominated the random jitter](bias-noise.md)

## Phase detector, pump and samplers

- [PFD, pump and samplers: runs and open faults](pdcp-first-run.md)
- [Charge pump: charge sharing, matching and the replica-biased pump](cp-charge-sharing.md)
- [Charge-pump bench: operating point and bias-source slips](cp-bench-convergence.md)
- [Pump clamps with up or dn held on, and the PFD's stopped-clock leaks](cp-clamp-hold.md)
- [pdcp at ff: the transients' operating point fails after the clamp change](pdcp-ff-operating-point.md)
- [The pump fault on the model bench](pump-fault.md)
- [Window samplers: Δ spreads over the corners](samp-delta-spread.md)
- [Window monitor: the NMOS comparators tripped 7–10 mV late](vmon-latch-hysteresis.md)
- [div, samp and pdcp benches: no operating point at −40 °C](cold-operating-point.md)

## Regenerator and strikes

- [Regenerator (regen): design record and failures of the first cut](regen.md)
- [Strike campaign: node peaks without junctions, and the clamp the bench adds](strike-junctions.md)
- [Strike bench: a floating NAND node not settled before the next strike at ff](strike-settling.md)

## Duty detector

- [dd bench: the duty was judged at the source, not at the detector's inputs](dd-bench-output-duty.md)
- [Receiver and duty-detector bench: what failed on the way](rxdd.md)

## Control logic and its flow

- [Control logic: failures met while building it](logic.md)
- [Standby: a wake with the line moved by 100 ps searches again](standby-line-drift.md)
- [The flow bench read a route count that the flow does not write](flow-unrouted-count.md)

## Model and whole loop

- [model: behavioural loop, phase detector and time step](model.md)
- [Loop gain: a microamp pump does not close the loop](loop-gain-units.md)
- [Fit decks in one transient](fit-decks.md)
- [Time step of the whole-loop runs](loop-time-step.md)
- [Loop bench: a pulse from the operating point reached the PFD after arm](loop-wake-pulse.md)
- [Loop deck with no operating point on KLU](loop-klu-operating-point.md)
- [Loop and agree stop in the model's fit on the second cuts](loop-model-fit-second-cuts.md)
- [Loop and agree at ss: the model's delay cell, line period, regenerator and trim](loop-model-ss-duty-and-agreement.md)
- [Loop: the model's DCC code misses the outputs' duty on transistors](loop-model-dcc-code.md)
- [Loop at 1.6 GHz: the outputs' duty from the model's code](loop-1g6-duty.md)
- [Loop at 1.6 GHz: the line loses a pulse as vctrl rises](loop-1g6-lost-pulse.md)
- [Leakage on vctrl in the model's standby](relock-leakage.md)
- [Step control of the model's standby](relock-step-control.md)
- [Agreement inside the loop bench](loop-agreement-step.md)
- [Agreement in one transistor run](agree-one-run.md)

## Mismatch, noise and margins

- [Quadrature under threshold mismatch](quad.md)
- [The mismatch bench in one transient a seed](quad-one-transient.md)
- [Noise bench: run time, kick size, per-device .noise and the bias's folded noise](noise-bench.md)
- [Margins: what failed at the crossings and with the wire loads doubled](margins.md)
- [Sizing tables: failures met while building them](sizing-tables.md)
- [Bench times over the plan's 12 minutes a corner](bench-times.md)
