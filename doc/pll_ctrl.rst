Control logic (pll_ctrl)
========================

pll_ctrl is not built yet. This page is its description, and the logic bench will be written
against it. It is listed on the pending list under the key ``logic``.

pll_ctrl starts the bias and the oscillator, picks the capacitor band by a binary search, releases
the loop and watches the lock. It runs on clk (clk_logic, 100 MHz from refbuf) and keeps a small
part in the fb domain (200 MHz, asynchronous to clk during the search). Reset is asynchronous and
active low.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk, rst_n
     - in
     - 100 MHz clock, reset
   * - fb
     - in
     - 200 MHz feedback clock from div8
   * - phase[3:0]
     - in
     - Johnson state of div8
   * - tune_low, tune_high
     - in
     - tune voltage below 0.35 V or above 0.80 V
   * - band[3:0], hold, en
     - out
     - bank code, tune hold, bias and oscillator enable
   * - lock, cal_fail
     - out
     - lock flag, calibration failed
   * - reg_addr[3:0], reg_wdata[7:0], reg_write, reg_rdata[7:0]
     - in, in, in, out
     - register port

Sequence
--------

After reset, en is asserted and the sequencer waits 0.5 us for the bias and the oscillator. The
bench startup measures that start time at every corner and must stay within this wait. The band
search then runs with hold asserted, one bit per 1 us window of 100 clocks, and a fifth window
compares the final band with its neighbour and keeps the nearer. hold is released, the loop
acquires for 1.5 us, and lock is asserted after two windows in a row that pass the lock test below.

Frequency windows
-----------------

phase[3:0] is sampled through two-stage synchronizers. Between samples the state advances 16 steps
at 6.4 GHz, so each sample gives a signed wrapped step from -4 to 3, and the sum of steps over a
window is the offset from 6.4 GHz in 4 MHz counts. A 3-bit Gray count of fb cycles, kept in the fb
domain and sampled with the Johnson state, gives the window's fb count (200 at 6.4 GHz).

The fb count changes one fb-domain flip-flop delay after fb, and clk samples it at nearly the same
moment in lock. A window can therefore read 199 or 201 on a locked loop. The fb count test accepts
200 plus or minus 1. A stopped or half-rate divider is off by 100 or more, and the offset sum gives
the fine accuracy.

Lock test
---------

A window passes when its offset is within one count and its fb count is within 200 plus or minus 1.

Loss of lock
------------

In lock the offsets are summed. Lock is cleared, the sticky loss-of-lock bit is set and, with auto
recalibration enabled, a new search is started, when either of these happens:

- the summed drift passes 4 counts (a cycle slip is 8)
- a window's fb count differs from 200 by more than 1

The second condition is needed because a stopped oscillator or TSPC stage freezes the Johnson
state, so every step reads zero and the drift never grows. The logic bench holds cases with the
divider stopped and at half rate, both during the search and after lock.

A reference watchdog in the fb domain clears lock asynchronously and sets a sticky reference-lost
bit when clk has not toggled for 16 fb cycles.

Calibration failure
-------------------

cal_fail is asserted when the search ends on band 0 or 15 and the offset still points beyond it,
when a search window's fb count lies outside the bands' span, or when lock is not reached 4 us
after hold is released.
