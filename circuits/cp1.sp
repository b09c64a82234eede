* proportional charge pump
.subckt cp1 up upb dn dnb trim0 trim1 trim2 trim3 ibias prop vdd vss

* prop divider and pole
R1 vdd prop {8k*rscale}
R2 prop vss {8k*rscale}
Cprop prop vss {0.5p*cscale}

* reference diode
* The bias block sinks 10 uA here, so two leg fins carry 1/16 of Icp1 / 4 (0.667 uA).
Npref ibias ibias vdd vdd pmos_rvt l=40n nfin=30 $ 30 fins set the 1/16 step

* trim legs into the nmos diode
* Each switch sits below its leg, so an idle leg node rests at vdd.
* A leg node floating between two off devices stopped the operating point at ff and -40 C.
* Icp1 is (4 + 3 trim) / 16 of nominal, 0.25x to 3.06x, nominal at trim 4: Kprop spreads about
* 6x over the corners, and the slow corner needs about 2.7x to keep 15 % above 2 MHz.
Npleg_base leg_base ibias vdd vdd pmos_rvt l=40n nfin=8 $ fixed quarter scale
Npsw_base vbn vss leg_base vdd pmos_lvt l=20n nfin=4 $ always-on replica of the trim switches
Npleg0 leg0 ibias vdd vdd pmos_rvt l=40n nfin=6 $ trim0, 3/16
Npsw0 vbn trimb0 leg0 vdd pmos_lvt l=20n nfin=3 $ trim0 switch, same current density
Npleg1 leg1 ibias vdd vdd pmos_rvt l=40n nfin=12 $ trim1, 6/16
Npsw1 vbn trimb1 leg1 vdd pmos_lvt l=20n nfin=6 $ trim1 switch, same current density
Npleg2 leg2 ibias vdd vdd pmos_rvt l=40n nfin=24 $ trim2, 12/16
Npsw2 vbn trimb2 leg2 vdd pmos_lvt l=20n nfin=12 $ trim2 switch, same current density
Npleg3 leg3 ibias vdd vdd pmos_rvt l=40n nfin=48 $ trim3, 24/16
Npsw3 vbn trimb3 leg3 vdd pmos_lvt l=20n nfin=24 $ trim3 switch, same current density

* trim inverters
Nptinv0 trimb0 trim0 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nntinv0 trimb0 trim0 vss vss nmos_rvt l=20n nfin=1 $ static
Nptinv1 trimb1 trim1 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nntinv1 trimb1 trim1 vss vss nmos_rvt l=20n nfin=1 $ static
Nptinv2 trimb2 trim2 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nntinv2 trimb2 trim2 vss vss nmos_rvt l=20n nfin=1 $ static
Nptinv3 trimb3 trim3 vdd vdd pmos_rvt l=20n nfin=1 $ static
Nntinv3 trimb3 trim3 vss vss nmos_rvt l=20n nfin=1 $ static

* sink bias
* Both diodes sit near VDD/2, so the pump devices see the same vds as their diodes when prop rests.
Nndio vbn vbn ndio_s vss nmos_rvt l=40n nfin=14 $ Icp1 / 4 at vgs near VDD/2
Nndio_sw ndio_s vdd vss vss nmos_rvt l=20n nfin=2 $ always-on replica of a quarter of the up switch
Cbn vbn vss {100f*cscale}

* source bias
Nnleg vbp vbn nleg_s vss nmos_rvt l=40n nfin=14 $ copy of the nmos diode
Nnleg_sw nleg_s vdd vss vss nmos_rvt l=20n nfin=2 $ always-on replica switch
Npdio vbp vbp pdio_s vdd pmos_rvt l=40n nfin=16 $ Icp1 / 4 at vsg near VDD/2
Npdio_sw pdio_s vss vdd vdd pmos_rvt l=20n nfin=2 $ always-on replica of a quarter of the dn switch
Cbp vbp vdd {100f*cscale}

* sink on up
* upb and dn are left open. Half-size dummy switches on them gave singular-matrix warnings and no gain in charge balance.
Nnout1 prop vbn ns vss nmos_rvt l=40n nfin=14 $ one of four matched copies of the diode
Nnout2 prop vbn ns vss nmos_rvt l=40n nfin=14 $ one of four matched copies of the diode
Nnout3 prop vbn ns vss nmos_rvt l=40n nfin=14 $ one of four matched copies of the diode
Nnout4 prop vbn ns vss nmos_rvt l=40n nfin=14 $ one of four matched copies of the diode
Nnsw ns up vss vss nmos_rvt l=20n nfin=8 $ up switch, four replicas wide

* source on dn
Npout1 prop vbp ps vdd pmos_rvt l=40n nfin=16 $ one of four matched copies of the diode
Npout2 prop vbp ps vdd pmos_rvt l=40n nfin=16 $ one of four matched copies of the diode
Npout3 prop vbp ps vdd pmos_rvt l=40n nfin=16 $ one of four matched copies of the diode
Npout4 prop vbp ps vdd pmos_rvt l=40n nfin=16 $ one of four matched copies of the diode
Npsw ps dnb vdd vdd pmos_rvt l=20n nfin=8 $ dn switch, four replicas wide

* local wires
Cw_prop prop vss {0.15f*wire_scale}
Cw_vbn vbn vss {0.15f*wire_scale}
Cw_vbp vbp vss {0.15f*wire_scale}
Cw_ns ns vss {0.15f*wire_scale}
Cw_ps ps vss {0.15f*wire_scale}
Cw_leg_base leg_base vss {0.15f*wire_scale}
Cw_leg0 leg0 vss {0.15f*wire_scale}
Cw_leg1 leg1 vss {0.15f*wire_scale}
Cw_leg2 leg2 vss {0.15f*wire_scale}
Cw_leg3 leg3 vss {0.15f*wire_scale}
Cw_trimb0 trimb0 vss {0.15f*wire_scale}
Cw_trimb1 trimb1 vss {0.15f*wire_scale}
Cw_trimb2 trimb2 vss {0.15f*wire_scale}
Cw_trimb3 trimb3 vss {0.15f*wire_scale}
Cw_ndio_s ndio_s vss {0.15f*wire_scale}
Cw_nleg_s nleg_s vss {0.15f*wire_scale}
Cw_pdio_s pdio_s vss {0.15f*wire_scale}
.ends cp1
