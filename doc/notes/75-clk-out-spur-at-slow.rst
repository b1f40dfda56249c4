Supply spur on clk_out at the slow corner
=========================================

At the slow corner the ripple bench measured -22.1 dBc on the clk_out edges, while the tank's
own zero crossings in the same run gave -40.0 dBc. At typical and fast the two agree within
1.1 dB. The extra phase modulation on clk_out (157 mrad peak against about 20 mrad on the tank)
is added between the tank and clk_out, in vco_buffer, whose supply carries no ripple. The tank's
swing and common-mode level both move with the tail current at 50 MHz, and the buffer's
self-biased first stage at slow, where its edges are slowest and the tank swings least, turns
either of them into a delay change.

Which of the two it is has not been run yet. A run of the ripple transient at slow that saves
the tank common mode, the tank swing and the first buffer stage's output would separate them.
Until then the slow corner misses supply_spur_bench by 17.9 dB on clk_out. The run is
``signoff sim signoff/pll.toml ripple --corner slow`` on the schematic.

The cause and the fix are in the note on the buffer's offset gain.
