Oscillator start held back by the tail filter
=============================================

The first run of the start-up bench at the typical corner measured 0.79 us from en to 90% of the
final tank swing, against the 0.5 us that the sequencer waits. The bias reached 90% of its current
32 ns after en, but the tank only began to oscillate after 0.30 us and then grew for another half
microsecond.

At that time vco_core filtered its tail gate with 50 kOhm and 2 pF to vdd_vco. The supply ramp
pulled the tail gate up to vdd through that capacitor, and the 10 uA from bias then had to pull
about 4.7 pF (the filter and the gate of the 300-finger tail device) down by 0.5 V, which takes
about 0.24 us even without the resistor. A hand run of the same bench with the filter resistor cut
to 10 kOhm gave 0.34 us, still limited by that slew.

vco_core now drives its tail gate straight from the diode, with a tail device of 0.3 um length. The
start-up bench on the schematics then gives 70 ns at typical, 83 ns at slow and 64 ns at fast. Any
filter or capacitance added to the tail gate later must be checked with this bench, because the
bias current sets how fast it can be charged.
