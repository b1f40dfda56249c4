CI CPU with the drawn bank
==========================

The run of .ci/run on a clean clone of 29227d1 (fresh HOME, 8 cores) exited 0 with capbank
SIGNOFF PASS and pll SIGNOFF OPEN, but make test took 178.0 CPU minutes and 48.5 minutes of wall
time, against 154.7 and 42.2 in the run on a0a07c7 and the budget of 170 CPU minutes. Every bench
ran longer:

=================  ======================  ======================  ==========
Bench              a0a07c7 (s, t/s/f)      29227d1 (s, t/s/f)      bank in it
=================  ======================  ======================  ==========
loop               1102 / 1066 / 1044      1278 / 1193 / 1190      yes
model              about 551 to 575        629 / 621 / 654         yes
model, fault       about 544 to 570        671 / 645 / 622         yes
ripple             about 350 to 390        423 / 409 / 436         yes
vco                about 204 to 224        232 / 222 / 243         yes
divider            47 / 46 / 58            50 / 48 / 63            no
=================  ======================  ======================  ==========

The extracted bank itself costs little. The vco bench's band 7 deck of that run, run alone with
ngspice 45 on one thread, took 13.69 s of CPU with the extracted bank, 13.29 s with the
schematic's bank and 13.44 s with the extraction less its resistor bodies and its capacitors under
0.01 fF, so the bank adds about 3% to an oscillator run. The divider bench, which does not
simulate the bank, also took 5 to 9% longer than on a0a07c7, and the loop bench at typical took
1023 s in a run of its own on the extracted bank (913c730) with two other benches beside it. So
most of the rise in the CI run is not the bank, and this run alone can't tell how much of it is
the machine. The whole-run budget is therefore listed as missed in signoff/pending with this run's
figure, next to the loop bench's 15 minute budget, which it already missed.

A second run of .ci/run on a clean clone of 3c288f7, whose netlist differs from 29227d1's only in
the order of its capacitors, printed every figure of both configurations as 29227d1 did, but took
214.9 CPU minutes and 58.0 minutes of wall time, with the machine otherwise idle. Its benches ran
20 to 35% longer than on 29227d1, the divider bench too (61, 55 and 75 s against 50, 48 and 63 s),
and the loop bench at typical took 1707 s. The same code thus moved by 21% in CPU between two runs
of this machine, more than the bank's own cost.
