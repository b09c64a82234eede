# vcell taken from the reference core settled slowly

To drop one mirror stage from the supply path, the ring branches were biased directly from the PMOS diode of the reference core (10 uA). The gate capacitance of about 5000 fins of sources then sat on a node driven by 10 uA, and the ring frequency settled with a time constant of about 4 ns after power-up and after each supply step (tt, band 4 code 20, supply steps of 35 mV). The measured supply drift doubled to 200 MHz because nothing had settled. The change was withdrawn, and vcell comes again from its own 20 uA diode, fed by an NMOS mirror of the core current.
