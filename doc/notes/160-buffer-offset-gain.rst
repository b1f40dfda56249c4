Buffer offset gain and the clk_out spur at slow
===============================================

At the slow corner the ripple bench put -11.3 dBc on clk_out against -30.9 dBc on the tank's own
zero crossings (534 mrad peak against 57 mrad, band 5, schematic). In that run the tank common mode
moved by 2.8 mV peak at 50 MHz and the differential half swing by 16.2 mV peak.

The two were separated with a scratch deck that drove vco_buffer alone from sine sources on tank_p
and tank_n, 0.39 V per side about 0.50 V as at slow, with the 100 fF tree and tspc_div2 as loads.
A 50 MHz common-mode ripple moved the rising clk_out edges by 3.7 ps per mV, and a swing ripple by
0.19 ps per mV, so common mode was the larger part by far. The edge timing was read at every node
of the clk_out path for 3 mV of common mode.

.. list-table::
   :header-rows: 1

   * - Node
     - Edge modulation (fs peak)
   * - in_p
     - 91
   * - first_p
     - 640
   * - second_p
     - 2700
   * - third_p
     - 8800
   * - clk_out
     - 11100

Rising and falling edges moved in opposite directions, so this is a duty-cycle change. The small
offset that passes the 0.49 pF coupling cap is amplified by the low-frequency gain of each
inverter, about four times more than the carrier that the stages barely restore at slow. The
first stage's own 21 kOhm feedback could not hold it, because at 50 MHz it lies above that loop's
corner.

The fix takes each bias resistor from the third inverter instead of the first (third_p to in_p,
clk_div to in_n), so the loop gain of three stages holds the mean at third_p. In the same deck the
common-mode sensitivity fell to 0.27 ps per mV and the swing sensitivity to 0.066 ps per mV. The
ripple bench at slow then gave -27.2 dBc on clk_out against -32.3 dBc on the tank (87 mrad against
48 mrad, band 4, schematic). clk_out still adds 5.1 dB at slow. What remains is the chain's delay,
which shrinks as the swing grows, and the residual common mode that the loop does not remove.
