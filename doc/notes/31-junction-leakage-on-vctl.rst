Junction leakage of PMOS switches on vctl
=========================================

The first pump steered the up current with PMOS switches whose n-well sat at vdd. A DC run of the
schematic at the slow corner with the pump off put 0.65 nA onto vctl at 0.30 V, six times the
budget of the whole node. The leakage is the p+ drain junction of the 8 um switch on vctl. The
kit's junction model gives about 0.1 nS per um of gate width for each drain or source junction
at ss and 125 C, nearly linear in the reverse bias, and it does not depend on the gate voltage.
NMOS drains on vctl leak about a hundred times less.

Each pump switch is now a transmission gate, and the p halves sit in their own n-well, which a
small follower holds at vctl. Their junctions on vctl then see only the follower's offset. The
PMOS inputs of the amplifiers that sense vctl were also cut to 4 um2 to 8 um2 of gate, because gate
tunnelling in the kit's model gives about 0.8 pA per um2 at 0.45 V. The preset's switch uses the
same idea with its well on the middle node of the T-switch. With both changes the pump and the
preset together put at most 24 pA onto vctl between 0.30 V and 0.85 V at slow.
