Start-up runt counted as a counter clock
========================================

With the TSPC stages started from some of their illegal node states, the second stage's output
made a runt pulse in the first 0.4 ns that crossed vdd/2 but turned back at about 0.5 V. The
divider bench counted it as a counter clock although div8 did not move, and printed 6 recovery
cycles at the slow corner for a start from which the counter took 5 real clocks.

The bench now counts only full-swing edges, which run from beyond 20% of vdd to beyond 80% (or
back), and times each at its vdd/2 crossing. A runt that makes the counter misbehave still shows
as an undecided or illegal state, so the count cannot hide a real fault.
