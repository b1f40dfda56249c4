Replica amplifier lost its p pair at the fast corner
====================================================

In the first replica amplifier the p input pair drove vbp through a plain NMOS mirror, with the
output device of the pair tied to vbp. At the fast corner vbp sits at 0.79 V, above the source of
the p pair when vctl is 0.30 V, so that pair could not act. A DC sweep of the schematic at fast
left the replica node 34 mV above vctl and the up current 1.3% above the down current at 0.30 V.

The p half now folds its current: both pair drains go into equal NMOS diodes, one mirror sinks from
vbp and the other turns through a PMOS mirror to source into vbp. The pair's drains no longer see
vbp. The same sweep then gave a mismatch under 0.03% from 0.30 V to 0.85 V at every corner.
