# cp1 operating point fails at ff with idle trim legs

The first cp1 placed each trim switch between vdd and its mirror leg. At ff_0v735_m40c the operating point of the cp1 DC check failed for every trim code with a leg turned off, and ngspice reported NaN on every node. At -40 C an idle leg node sat between an off switch and the leg device, so it was held by almost no conductance.

The switches were moved below the legs, between each leg drain and vbn. An idle leg node now rests at vdd through its own mirror device. After the change the cp1 DC check converges at tt_0v70_25c and ss_0v665_125c with no gmin or source stepping, and at ff_0v735_m40c for every point except trim 8 with up asserted at prop = VDD/2, which still fails.

A transient deck that holds pfd and cp1 also fails its initial operating point at ff_0v735_m40c, because the stack nodes of the PFD float while it is held in reset. It converges with `.option rshunt=1e9`, which was used for the ff runs of the PFD check and of the cp1 sign deck.
