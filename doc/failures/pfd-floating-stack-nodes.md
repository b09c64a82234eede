# PFD stack nodes floating in reset

At -40 C the operating point of a deck holding pfd, cp1 and cp2 failed at tt_0v70_25c and ff_0v735_m40c ("DC solution failed") with no shunt option. While en is low the PFD is held in reset, and several stack nodes then sat between two off devices: yu_b and yd_b (ref or fb low, xu or xd cleared), xu_a and xd_a (ref or fb high, precharge closed), and_b (up and dn low) and en_b (en low). At -40 C the leakage that defines them is too small for Newton to converge. A global `.option rshunt=1e9` hid the fault but adds about 0.35 nA to every node, which is of the order of the storage cell leakage budget.

Each of these nodes now has a minimum-size device that ties it to a rail in reset. xu_a and xd_a are pulled to vdd by a PMOS on rst_b, and_b by a PMOS on dni, and en_b by a PMOS on en. yu_b and yd_b are lifted by an NMOS follower from vdd on rst. A PMOS on xu was tried first for yu_b, but it pinned yu_b at vdd under an on Nnr2 and the transient then stopped with "timestep too small, trouble with node ref" at -40 C. The PFD grew from 44 to 50 transistors.

After the change the pfd, cp1 and cp2 deck (three PFDs with 100 ps lead, 100 ps lag and zero offset, trap, 2 ps maximum step, no rshunt) passed its operating point and transient at tt_0v70_25c at -40 C and 25 C. At ff_0v735_m40c at -40 C the operating point passed but the transient stopped with a time-step failure on the lag case when cp1 was present. The original PFD with rshunt fails the same deck in the same way, and the deck without cp1 passes, so that failure is not caused by the PFD.

The pump bench at ff_0v735_m40c, -40 C, now passes its operating point, but its nominal transient still stops at 16.64 ns with "trouble with node ref". Changing the maximum step (100 ps to 500 ps), the tolerances, itl4 or gmin did not move the failure, while a 2 ps maximum step passed at 78 s of CPU for one run. This failure is still open.
