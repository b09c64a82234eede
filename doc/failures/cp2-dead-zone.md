# cp2 net-pulse dead zone

The first cp2 formed the net pulses with a rvt NAND and NOR driven straight from the PFD outputs. In the pump bench at tt_0v70_25c, 25 C (schematic transient, nominal devices), no net pulse reached the cells for offsets up to about 25 ps in either direction, and the static phase error was about 30 ps before mismatch. The PFD outputs rise in about 25 ps, so a window of 10 to 20 ps between up and dn only brought upc to about 0.2 V on its 11 fF line.

The logic now sharpens up and dnb with small slvt inverters, forms the pulses in a slvt NOR and NAND with wide series pairs, and drives each line through a tapered pair of inverters. Up and dnb are used because they leave the PFD together, which removed a 3 ps skew that upb had added to the up side. In the same bench the static offsets became +8.5 ps and -14.5 ps, of which about 2 ps is the PFD's own asymmetry.
