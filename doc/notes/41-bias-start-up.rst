Slow start and overshoot of the bias core
=========================================

The first start-up circuit sensed nbias with an NMOS against a weak PMOS pull-up and fed a kick
device from that node. It let go when the core carried about a tenth of its final current, and the
core then crept up at a rate set by its own small currents. A hand transient of the schematic
from discharged nodes took 162 ns to 90% and 227 ns to 99% of the final output current at the slow
corner. A full-swing kick from pbias to nbias started the core within 30 ns but drove the outputs
to 7.5 times their final current for about 20 ns at fast transistors with slow passives, and a
300 to 1 oscillator tail mirror would pass that surge on.

The core is now sensed by a PMOS copy of twice its current against a fixed 1.2 uA sink, and that
node drives a current-limited PMOS kick into nbias, so the kick fades as the core comes up. The p
mirror devices were shrunk to W/L of 2 to lighten pbias, and the cascode bias is fed at twice the
core current because the output mirror gate otherwise charged ahead of the cascode gate and
overshot by 1.6 to 1.8 times at fast. Hand transients of the present schematic reach 90% of the
final current within 48 ns and 99% within 84 ns of en at every corner and crossing, with at most
1.34 times overshoot.
