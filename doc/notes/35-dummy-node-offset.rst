Dummy buffer offset moved the zero-charge point
===============================================

The first buffer that holds the dummy node at vctl was a pair of five-transistor followers. Its
systematic offset ran from +11 mV at 0.30 V to -17 mV at 0.85 V at the slow corner, because the
two devices of each input pair saw different drain voltages. Each edge moves the pump's common
nodes (about 110 fF together) from the dummy voltage to vctl and back, so every mV of offset
shifts the charge per cycle by 0.11 fC, or about 1.1 ps of phase. The zero-charge offset of the
detector and pump then ranged from -28 ps at 0.30 V to +17 ps at 0.85 V in scratch transients of
the schematic at slow. With an ideal follower in place of the buffer the same runs gave -5 ps to
+8 ps.

The buffer is now a symmetrical complementary amplifier: both drains of each input pair go into
equal diodes, and 1:2 mirrors drive the dummy node. Its offset is +2 mV to -6 mV over the window
at slow, and the zero-charge offset -4 ps to +10 ps. Mirrors of 2 um length lowered the offset
further but put the mirror poles near the buffer's unity-gain frequency, and a 10 mV step then
rang for 100 ns, so 1 um was kept.
