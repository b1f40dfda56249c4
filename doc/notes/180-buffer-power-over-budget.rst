Buffer power over the 8 mW budget
=================================

With its input bias loop closed over three inverters, vco_buffer drew 8.13 mW at typical in the
vco bench against the 8 mW budget. The clock tree driver and its predriver were larger than the
35 ps edge limit at slow needs.

The fix shrinks the predriver (xthird) from 52/26 um to 46/23 um and the clock tree driver (xout)
from 72/36 um to 64/32 um. clk_out's edges at slow grow by less than 1 ps and stay under 35 ps.

The second stage on the tank_n side was also cut from 36/18 um to 24/12 um, since it drives only
the 12 um divider driver. That gave 7.40 mW, but the tank's swing at slow fell from 0.709 V to
0.700 V. With a lighter load, the first stage on that side has more gain at the carrier, and its
input loads the tank with 1.8 kOhm instead of 2.5 kOhm at slow. The stage was put back to 36/18 um.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before (6266412)
     - Both cuts (615abd1)
     - Drivers only (12e0a0f)
   * - buffer_power_mw, vco bench, typical
     - 8.13
     - 7.40
     - 7.72
   * - edge_clk_out_ps, vco bench, slow
     - 32.0
     - 32.6
     - 32.5
   * - swing_min_v, vco bench, slow
     - 0.709
     - 0.700
     - 0.710
   * - divider_recovery and max_toggle_ghz, divider bench, slow
     - 5 and 7.8
     - 5 and 7.8
     - 5 and 7.8

All runs are on the schematic. The 8.13 mW comes from the run recorded in the pending list, and
the other figures of the first column from runs at 6266412 made for this comparison.

A scratch deck drove the buffer alone from an ideal differential sine source (0.39 V per side
about 0.50 V at slow) with the 100 fF tree and tspc_div2 as loads. It was not committed. With the
drive lowered to 0.37 V per side, the new clk_out path still gave every edge, at 32.9 ps. The old
one also gave every edge, but the phase fit of its rising edges left a residual of 2.6 ps rms,
against 7 fs for the new one. At 0.35 V per side the old path lost edges and the new one gave
100 ps edges, so both failed. The bias resistors are unchanged. At fast with the drive cut to
0.15 V per side, both new sizings gave all 640 edges on clk_out and on clk_div in 100 ns, so the
three-inverter bias loops did not oscillate.

The fix leaves 0.28 mW to the budget at typical. Further savings would have to come from the first
two stages on the tank_p side, where a first stage of 20/10 um already lost clk_out's edges at
slow in the scratch deck.
