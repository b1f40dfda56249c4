CPU time of the loop bench
==========================

The loop bench has a budget of 22 CPU minutes a corner. The bench at typical, from the preset level
with a 3 us settling run, used the times below. The ten-cycle part comes from a hand run of the
bench's own functions on the same block figures, because the bench run, started outside the
project's Python environment, stopped at its plot.

=========================================  ==========
Step                                       CPU (s)
=========================================  ==========
band search, five runs                     54
tuning curve, pushing and input step       104
gain with the pin driven                   24
PPV, 25 kicks 100 periods apart            1245
divider and reference buffer timing        79
pump current and node loads                1
macromodel check                           3
settling run with the macromodel, 3 us     1062
two held runs on the whole deck            295
third held run at the lock voltage         about 150
sixteen reference cycles on the deck       about 370
=========================================  ==========

The settling run costs about 0.35 s a nanosecond, because its transistor blocks (detector, pump,
bias, preset, monitor and refbuf) hold the time step near its 20 ps limit, and the whole deck costs
about 5.4 s a nanosecond. At typical the phase error settled within 1% of the initial error at
0.81 us, so the settling run now stops at 2 us, which saves about 350 s.

Even with the PPV taken from the shared kick run, which is to take under 6 minutes for both pins,
the bench comes to about 35 minutes a corner, so the budget is not met. The deck runs cannot be
shortened without losing what they show: each held run must last as long as the cycles before the
step, and the ten cycles after the step are the comparison with the model.
