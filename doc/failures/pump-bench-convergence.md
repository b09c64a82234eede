# Pump bench time-step failures

With the trapezoidal method and a maximum step of 10 to 100 ps, the pump bench stopped with "timestep too small, trouble with node ref" at a PFD edge in about one run in three, with and without threshold offsets. The PFD alone showed the same failure, while a maximum step of 1 ps passed but cost about 4 s for each reference cycle.

The bench now uses Gear integration with chgtol=1e-16, abstol=1e-10 and reltol=2e-3 at a 500 ps maximum step. Against a 1 ps trapezoidal run of the same deck (tt_0v70_25c, 25 C, seed 1), the change of b per cycle agreed within 0.04 mV, which is below 1 ps of static offset.
