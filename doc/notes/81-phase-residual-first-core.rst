Phase residual of the first-cut core
====================================

The kick set on the first-cut vco_core at typical, band 8 and 0.576 V, left 10.9% of a vtune step
and 7.3% of a vdd_vco step still to come when the next kick would arrive, against at most 2%. At
slow they were 3.5% and 13.4%, and the supply PPV's mean came out 14.3% under the static pushing. In
an earlier run at typical with a probe of 192 cycles, after a vdd_vco kick the phase still to come
swings from -8 fs to +7 fs within 9 ns and then decays over the following 20 ns, on a mean step of
112 fs. After a vtune kick it decays from 6 fs to nothing over 25 ns, on a mean step of 41 fs.

Both creeps come from the varactor bias. A kick moves the varactor gates through their own
capacitance, and they recover through the 4.9 kOhm gate resistors into the replica node. A supply
kick also reaches the replica's center node through the 5.2 kOhm divider, and that node settles
with 2.5 kOhm and 6 pF, or about 15 ns. A PPV has no memory, so it cannot predict the response of
either pin at frequencies where these paths have not settled.

The kick spacing does not hide this. The residual is read after the probe kick of each pin, so a
core with a slow node fails the figure whatever the spacing of the other kicks. The fix lies in
the core, where every path from vdd_vco and vtune to the varactor gates must settle within a few
oscillator cycles. At typical the PPV means still agree with the static figures within 2%,
because the fit takes the creep as part of each kick's lasting step. At slow the supply path is
slower than the exponentials of the fit can follow, and the supply mean misses.
