Starting the transistor loop in lock
====================================

The ten-cycle run on transistors takes the reference's delay from a short open-loop run (the
detector held) and expects fb to come at the same time in the closed-loop run. Three versions of
the start failed before the present one.

With the oscillator bench's small kick of the tank, fb of the closed-loop run came 470 ps away
from the open-loop run's, and the cycle counts read 31 and 33. The dividers counted runt cycles
of the growing tank, and how many depended on the time grid, which the reference and hold sources
of the two runs set differently. Forcing fb low at the start gave a short first cycle, because
that state disagreed with the counter's own.

Setting the tank to the full settled swing in the operating point fixed the typical corner but
failed at the slow corner: the operating point drives the forced difference through the coil's
4 Ohm, so the coil started with about ten times the settled peak current, the tank swung from
-0.7 V to 1.5 V, and the counter gave a single fb edge in 14 ns.

The kick is now a difference of 1/Q of the settled differential peak (Q of 10), which starts the
coil at about the settled peak current, and the reference is aligned to the first fb edge that
ends a low phase of half a reference period within 5%. In the bench runs at typical and slow the
closed-loop run then meets fb within 0.1 ps. A miss of 1.25 ns in one hand run came from cells
that were edited between its two runs, so hand runs use a copy of the cells taken at their
start.
