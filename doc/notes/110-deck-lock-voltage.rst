Lock voltage of the whole transistor deck
=========================================

The ten reference cycles on transistors were started at the lock voltage that the block runs read
from the oscillator bench, with ref aligned to fb. Before the reference step, fb moved against ref
by about 4 ps a cycle at typical, 4 to 8 ps at slow and 1 ps at fast, so the correction ratio mixed
that drift with the response to the step.

Cause
-----

Three effects added up.

- The whole deck does not run at the oscillator bench's frequency. It carries the whole divider
  chain, the pump's real bias load and the refbuf, and its core bias is still settling during the
  first cycles. In a hand run of the bench's own functions at typical (band 7), the deck ran
  3.4 MHz fast at the lock voltage that the block runs gave.
- The tank's start lifts vctl about 12 mV above C1 within 2 ns, through the varactor's charge on
  vtune. vctl then falls back through R1 with a time constant of about 15 ns, which swept the
  frequency by about 2 MHz across the cycles before the step.
- While hold was high the preset was connected to vctl and pulled it toward 0.48 vdd through about
  11 kOhm, so vctl was still moving when the detector was released.

Three first attempts failed on the way. Held runs that carried reference edges from 3 ns on put fb
1.9 ns away from where the closed-loop run found it, because the count of the dividers' first
runt cycles depends on the time grid. Placing ref at a guessed zero-charge offset left the pump
correcting that offset, and fb drifted by 0.35 ps a cycle. At slow, the two held runs, started
21 mV apart, found fb in order from 5.80 ns and from 4.55 ns, two quarter-rate cycles apart, so
the time of fb could not be read between them.

Fix
---

The bench now finds the lock voltage on the whole deck. Two held runs (detector held, no reference
edge until the end, vctl floating on C1) measure the frequency and the mean of vctl over the
cycles before the step, and the lock voltage is read from the line through the two points. The
first run also measures the lift of vctl, and the second run and the ten-cycle run start vctl that
far below C1. The preset's hold pin is tied low in these runs, as it is in lock, and only the
detector waits for hold. The reference is placed at the offset at which the settling run locked,
which is the pump's zero-charge offset.

The pump's first pulse after the detector is released has no tail of an earlier pulse before it
and carries about 0.4 fC more down charge than the later pulses, so fb moves by about 1 ps in that
cycle. The trend is therefore read from the second edge on.

In that hand run the drift before the step fell to 0.11 ps a cycle. With the block figures of the
loop bench at typical (band 8) and the offset of its settling run (3.45 ps), the held runs found the
deck 2.96 MHz slow at the block runs' lock voltage of 0.659 V, and put its lock voltage at 0.684 V
with a gain of 166 MHz/V. The ten-cycle run then drifted by -0.05 ps a cycle from the second edge
to the step, fb moved by 0.40 ps in the first cycle, and the correction ratio was 0.87.
