Logic flow: density rules and power
===================================

pll_ctrl went through the stock OpenROAD flow on its first try with no routing or DRC violation
and positive slack at both corners, but two figures of the first run missed what the plan had
assumed. Both come from the flow bench on commit c81b5a1 and again, unchanged, in the two-core CI
run of 6c2e69f (routed layout, ``signoff sim signoff/pll.toml flow``).

Density rules
-------------

The kit's KLayout deck, run with its density rules, reported 7 violations: the global minimum
density of Activ (22.9% against 35%), GatPoly (14.1% against 15%) and Metal1 to Metal5 (13.8 to
33.1% against 35%). Cause: these rules measure the density over the whole die, and the flow's die
is pll_ctrl alone, a block placed at 45% utilization with the platform's fill. On
the chip the block sits among the analog cells and the chip's own fill, where the rule applies.
Fix: the bench runs the deck twice, once with ``--no_density``, whose count is drc_violations
and is judged by row flow_drc (0), and once with ``--density_only``, whose count is printed as
drc_density_violations and judged by no row. The item stands as logic-density in signoff/pending.
A lower utilization would lower the density further, so it was not tried as a fix. A run at 35%
utilization saved only 10 s of routing and lost slack, so 45% was kept.

Power
-----

OpenSTA's power report on the routed block, with the typical Liberty (1.20 V, 25 C), the flow's
SPEF and its default activity (0.1 toggles a clock cycle on every input), gives 2.79 mW against
the 0.5 mW that the plan gave the logic. About half is the internal power of the 170 registers
and the clock tree at 100 and 200 MHz, which no activity setting removes. The estimate was not
checked against a simulated activity. The whole PLL then draws about 15.2 mW at typical with the
analog blocks' 12.41 mW, well under the 35 mW of the specification, whose power row judges the
analog blocks alone. The missed budget stands as budget-logic-power in signoff/pending; clock
gating of the registers that hold between windows is the likely fix and was not tried.
