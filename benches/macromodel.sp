* PPV macromodel of oscillator and dividers
.subckt macromodel vtune vdd_vco fb vss params:
+ fnominal=6.4e9 ratio=32 vlock=0.576 vsupply=1.2
+ fstatic=6.4e9 gain1=170e6 gain2=0 gain3=0 pushing=30e6
+ tune_cos1=0 tune_sin1=0 tune_cos2=0 tune_sin2=0 tune_cos3=0 tune_sin3=0
+ tune_cos4=0 tune_sin4=0 tune_cos5=0 tune_sin5=0 tune_cos6=0 tune_sin6=0
+ supply_cos1=0 supply_sin1=0 supply_cos2=0 supply_sin2=0 supply_cos3=0 supply_sin3=0
+ supply_cos4=0 supply_sin4=0 supply_cos5=0 supply_sin5=0 supply_cos6=0 supply_sin6=0
+ latency=200p phase0=0 cin=150f rise=25p high=1.2 rsource=1k

* varactor input load
cin vtune vss {cin}

* static curve and pushing, offset from fnominal
.param w = {2*3.141592653589793}
bfrequency offset vss v = {fstatic - fnominal}
+ + {gain1}*(v(vtune)-{vlock}) + {gain2}*(v(vtune)-{vlock})^2 + {gain3}*(v(vtune)-{vlock})^3
+ + {pushing}*(v(vdd_vco)-{vsupply})

* integrate the excess phase in cycles
* The node holds the phase against fnominal, never the total phase, because a node at thousands
* of cycles would lose the fraction of a cycle to the relative tolerance.
bintegrate vss excess i = 1e-9*v(offset)
cintegrate excess vss 1n
rhold excess vss 1e15

* add the periodic part of each PPV by its integral
* Each harmonic enters as the input deviation times the primitive of its PPV term, exact to first
* order while the input moves slowly against one oscillator cycle, so no time step has to resolve
* the 6.4 GHz terms.
bwobble wobble vss v = (v(vtune)-{vlock})/({w}*{fnominal})*(
+   {tune_cos1}*sin(1*{w}*v(theta)) - {tune_sin1}*cos(1*{w}*v(theta))
+ + ({tune_cos2}*sin(2*{w}*v(theta)) - {tune_sin2}*cos(2*{w}*v(theta)))/2
+ + ({tune_cos3}*sin(3*{w}*v(theta)) - {tune_sin3}*cos(3*{w}*v(theta)))/3
+ + ({tune_cos4}*sin(4*{w}*v(theta)) - {tune_sin4}*cos(4*{w}*v(theta)))/4
+ + ({tune_cos5}*sin(5*{w}*v(theta)) - {tune_sin5}*cos(5*{w}*v(theta)))/5
+ + ({tune_cos6}*sin(6*{w}*v(theta)) - {tune_sin6}*cos(6*{w}*v(theta)))/6)
+ + (v(vdd_vco)-{vsupply})/({w}*{fnominal})*(
+   {supply_cos1}*sin(1*{w}*v(theta)) - {supply_sin1}*cos(1*{w}*v(theta))
+ + ({supply_cos2}*sin(2*{w}*v(theta)) - {supply_sin2}*cos(2*{w}*v(theta)))/2
+ + ({supply_cos3}*sin(3*{w}*v(theta)) - {supply_sin3}*cos(3*{w}*v(theta)))/3
+ + ({supply_cos4}*sin(4*{w}*v(theta)) - {supply_sin4}*cos(4*{w}*v(theta)))/4
+ + ({supply_cos5}*sin(5*{w}*v(theta)) - {supply_sin5}*cos(5*{w}*v(theta)))/5
+ + ({supply_cos6}*sin(6*{w}*v(theta)) - {supply_sin6}*cos(6*{w}*v(theta)))/6)

* oscillator phase within its cycle
btheta theta vss v = {fnominal}*time - floor({fnominal}*time) + v(excess)

* rebuild the divided edge after the dividers' latency
* The excess phase is taken back by the latency through its own rate, which is exact to first order
* because that rate moves over tens of nanoseconds, against a latency under one.
bedge edge vss v = {high}/2*(1 + tanh({1.386/(w*fnominal/ratio*rise)}*
+ sin({w}*(({fnominal}*(time-{latency}) + v(excess) - {latency}*v(offset) + v(wobble))/{ratio} + {phase0}))))
rsource edge fb {rsource}
.ends macromodel
