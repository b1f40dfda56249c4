Steering gates broke before they made
=====================================

The first transmission-gate pump took up and upb straight from the detector. At the crossing of the
two signals, near half of vdd, all four halves of the on and off gates were off, because the common
nodes sit near vctl. Each edge then pushed the common nodes by up to 0.18 V. A scratch transient of
the detector and pump at the fast corner gave 5.7 fC per cycle at zero phase offset and a detector
gain 1.6 times the pump current within 30 ps of zero.

The detector now makes upb as the NOR of its flip-flop output and up, so the low pulse of upb starts
before up rises and ends after up falls. The p halves are driven by up and upb directly, and the n
halves by inverters inside the pump: the on gate from upb and the off gate from up. Both kinds of
half then make before they break. The same run gave 1.2 fC at zero offset and a gain 1.3 times the
pump current near zero. With the final sizes the same run gives 0.94 fC and a gain 1.03 times the
pump current.
