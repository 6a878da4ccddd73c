# The flow bench read a route count that the flow does not write

**Seen.** The first run of the bench `flow` (`signoff sim signoff/gastrel.toml flow --out build/flow15/run1`)
routed the logic cleanly and timed both corners (54.9 ps and 18.7 ps of slack), and then stopped with
"finish__timing__drv__floating__nets is not in 6_report.json". The three rows were not measured.

**Cause.** The bench took the count of unrouted nets from a metric of the flow's final report. The flow as
installed writes no such metric. Its own check of unrouted nets (`design_is_routed` after detailed routing)
stops the flow when one is left, and prints no count.

**Fix.** The timing session of the slow corner now counts, in the final database, the signal nets of two
or more pins that have no routed wire, and prints `unrouted_nets`. The DRC and antenna counts come from the
detailed router's metrics, and the antenna count must also appear in the router's log. A missing count
still fails the bench. The next run (`--out build/flow15/run2`) printed 0, 0 and 0.
