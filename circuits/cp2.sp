* storage pump cp2
.subckt cp2 up upb dn dnb trim0 trim1 trim2 trim3 ibias upc dncb vbp2 vbn2 vdd vss
* in: up upb dn dnb trim0 to trim3, ibias (sinks the reference); out: upc dncb vbp2 vbn2

* Sharpen the PFD edges, from up and dnb, which leave the PFD together
Nupbfp upbfast up vdd vdd pmos_slvt l=20n nfin=3 $ light load on the PFD
Nupbfn upbfast up vss vss nmos_slvt l=20n nfin=3 $ light load on the PFD
Ndnfp dnfast dnb vdd vdd pmos_slvt l=20n nfin=3 $ light load on the PFD
Ndnfn dnfast dnb vss vss nmos_slvt l=20n nfin=3 $ light load on the PFD

* Net up pulse, upc = up and not dn
Nupnorp1 upcint upbfast upnor vdd pmos_slvt l=20n nfin=6 $ series pair, fast rise passes pulses near 10 ps
Nupnorp2 upnor dnfast vdd vdd pmos_slvt l=20n nfin=6 $ series pair
Nupnorn1 upcint upbfast vss vss nmos_slvt l=20n nfin=3 $ NOR pull-down
Nupnorn2 upcint dnfast vss vss nmos_slvt l=20n nfin=3 $ NOR pull-down
Nupbufp upcbint upcint vdd vdd pmos_slvt l=20n nfin=6 $ taper to the line driver
Nupbufn upcbint upcint vss vss nmos_slvt l=20n nfin=6 $ taper to the line driver
Nupdrvp upc upcbint vdd vdd pmos_slvt l=20n nfin=20 $ drives 32 switch gates and the 8 fF line
Nupdrvn upc upcbint vss vss nmos_slvt l=20n nfin=20 $ matched to the pull-up

* Net down pulse, dncb = not (dn and not up)
Ndnnandp1 dncint dnfast vdd vdd pmos_slvt l=20n nfin=3 $ NAND pull-up
Ndnnandp2 dncint upbfast vdd vdd pmos_slvt l=20n nfin=3 $ NAND pull-up
Ndnnandn1 dncint dnfast dnnand vss nmos_slvt l=20n nfin=6 $ series pair, fast fall passes pulses near 10 ps
Ndnnandn2 dnnand upbfast vss vss nmos_slvt l=20n nfin=6 $ series pair
Ndnbufp dncbint dncint vdd vdd pmos_slvt l=20n nfin=6 $ taper to the line driver
Ndnbufn dncbint dncint vss vss nmos_slvt l=20n nfin=6 $ taper to the line driver
Ndndrvp dncb dncbint vdd vdd pmos_slvt l=20n nfin=20 $ drives 32 switch gates and the 8 fF line
Ndndrvn dncb dncbint vss vss nmos_slvt l=20n nfin=20 $ matched to the pull-up

* Reference diode for the 10 uA sunk at ibias
Nref1 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref2 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref3 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref4 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref5 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref6 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref7 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref8 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref9 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref10 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref11 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref12 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref13 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref14 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref15 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA
Nref16 ibias ibias vdd vdd pmos_rvt l=80n nfin=1 $ reference unit, 16 fins carry 10 uA

* Trim mirror, (2 + trim) of 16 fins: 0.125x to 1.06x, nominal at trim 14
* Ki swings about tenfold over the cell's travel, so the trim must reach far below nominal.
Ntrimfix vbn2 ibias vdd vdd pmos_rvt l=80n nfin=2 $ fixed eighth of the nominal current
Ntrim0 trimd0 ibias vdd vdd pmos_rvt l=80n nfin=1 $ weight 1 of 16
Ntrim1 trimd1 ibias vdd vdd pmos_rvt l=80n nfin=2 $ weight 2 of 16
Ntrim2 trimd2 ibias vdd vdd pmos_rvt l=80n nfin=4 $ weight 4 of 16
Ntrim3 trimd3 ibias vdd vdd pmos_rvt l=80n nfin=8 $ weight 8 of 16
Ntrimsw0 trimd0 trim0 vbn2 vss nmos_lvt l=20n nfin=2 $ switch, Vgs near 0.4 V is ample for 5 uA
Ntrimsw1 trimd1 trim1 vbn2 vss nmos_lvt l=20n nfin=2 $ switch, Vgs near 0.4 V is ample for 5 uA
Ntrimsw2 trimd2 trim2 vbn2 vss nmos_lvt l=20n nfin=2 $ switch, Vgs near 0.4 V is ample for 5 uA
Ntrimsw3 trimd3 trim3 vbn2 vss nmos_lvt l=20n nfin=2 $ switch, Vgs near 0.4 V is ample for 5 uA

* Diode for vbn2
Nbn1 vbn2 vbn2 bn vss nmos_slvt l=160n nfin=10 $ 10 fins set 3.6 uA in a cell mirror at trim 14
Nbn2 bn vbn2 vss vss nmos_slvt l=160n nfin=10 $ diode stack

* Copy into the diode for vbp2
Ncp1 vbp2 vbn2 cp vss nmos_slvt l=160n nfin=10 $ same stack as the vbn2 diode
Ncp2 cp vbn2 vss vss nmos_slvt l=160n nfin=10 $ copy stack
Nbp1 vbp2 vbp2 bp vdd pmos_slvt l=160n nfin=10 $ 10 fins set 3.6 uA in a cell mirror at trim 14
Nbp2 bp vbp2 vdd vdd pmos_slvt l=160n nfin=10 $ diode stack

* Bias decoupling against the switch kicks of 32 cells
Cdecn vbn2 vss {100f*cscale}
Cdecp vbp2 vdd {100f*cscale}

* Local wire loads
Cw_upbfast upbfast vss {0.15f*wire_scale}
Cw_dnfast dnfast vss {0.15f*wire_scale}
Cw_upcint upcint vss {0.15f*wire_scale}
Cw_upnor upnor vss {0.15f*wire_scale}
Cw_upcbint upcbint vss {0.15f*wire_scale}
Cw_dncint dncint vss {0.15f*wire_scale}
Cw_dnnand dnnand vss {0.15f*wire_scale}
Cw_dncbint dncbint vss {0.15f*wire_scale}
Cw_trimd0 trimd0 vss {0.15f*wire_scale}
Cw_trimd1 trimd1 vss {0.15f*wire_scale}
Cw_trimd2 trimd2 vss {0.15f*wire_scale}
Cw_trimd3 trimd3 vss {0.15f*wire_scale}
Cw_bn bn vss {0.15f*wire_scale}
Cw_cp cp vss {0.15f*wire_scale}
Cw_bp bp vss {0.15f*wire_scale}
Cw_ibias ibias vss {0.15f*wire_scale}
.ends cp2
