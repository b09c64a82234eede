* phase frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref arming latch, mu high once ref has been low since the last reset
* A series node that can sit between two off devices has a minimum device that ties it to a
* rail, so the operating point does not depend on leakage at -40 C.
Npua1 mu ref vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up, minimum size
Npua2 mu mbu vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up, minimum size
Nnua1 mu ref ma vss nmos_rvt l=20n nfin=1 $ nand pull-down, minimum size
Nnua2 ma mbu vss vss nmos_rvt l=20n nfin=1 $ nand pull-down, minimum size
Npua3 ma mbu vdd vdd pmos_rvt l=20n nfin=1 $ ties ma high while armed, minimum size
Npub1 mbu rstb vdd vdd pmos_rvt l=20n nfin=1 $ disarms on reset, minimum size
Npub2 mbu mu vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up, minimum size
Nnub1 mbu mu xu vss nmos_rvt l=20n nfin=1 $ shares the reset foot of the output latch

* ref output latch, qbu low from the armed ref edge until reset
Npuq1 qbu rstb vdd vdd pmos_rvt l=20n nfin=1 $ clears the latch on reset
Npuq2 qbu ref qp vdd pmos_rvt l=20n nfin=1 $ set branch dual, minimum size
Npuq3 qbu mu qp vdd pmos_rvt l=20n nfin=1 $ set branch dual, minimum size
Npuq4 qp qu vdd vdd pmos_rvt l=20n nfin=1 $ hold branch dual, minimum size
Nnuq1 qp qu vss vss nmos_rvt l=20n nfin=1 $ ties qp low while set, minimum size
Nnuq2 qbu qu xu vss nmos_rvt l=20n nfin=1 $ holds the set state
Nnuq3 qbu mu qs vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast ref edge
Nnuq4 qs ref xu vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast ref edge
Nnuq5 xu rstb vss vss nmos_rvt l=20n nfin=2 $ reset foot of both latches
Npuq5 xu rstb vdd vdd pmos_rvt l=20n nfin=1 $ ties xu high in reset, minimum size
Npui qu qbu vdd vdd pmos_slvt l=20n nfin=2 $ slvt so upb follows up within a few ps
Nnui qu qbu vss vss nmos_slvt l=20n nfin=2 $ slvt so upb follows up within a few ps

* fb arming latch
Npda1 md fb vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up, minimum size
Npda2 md mbd vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up, minimum size
Nnda1 md fb mda vss nmos_rvt l=20n nfin=1 $ nand pull-down, minimum size
Nnda2 mda mbd vss vss nmos_rvt l=20n nfin=1 $ nand pull-down, minimum size
Npda3 mda mbd vdd vdd pmos_rvt l=20n nfin=1 $ ties mda high while armed, minimum size
Npdb1 mbd rstb vdd vdd pmos_rvt l=20n nfin=1 $ disarms on reset, minimum size
Npdb2 mbd md vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up, minimum size
Nndb1 mbd md xd vss nmos_rvt l=20n nfin=1 $ shares the reset foot of the output latch

* fb output latch
Npdq1 qbd rstb vdd vdd pmos_rvt l=20n nfin=1 $ clears the latch on reset
Npdq2 qbd fb qdp vdd pmos_rvt l=20n nfin=1 $ set branch dual, minimum size
Npdq3 qbd md qdp vdd pmos_rvt l=20n nfin=1 $ set branch dual, minimum size
Npdq4 qdp qd vdd vdd pmos_rvt l=20n nfin=1 $ hold branch dual, minimum size
Nndq1 qdp qd vss vss nmos_rvt l=20n nfin=1 $ ties qdp low while set, minimum size
Nndq2 qbd qd xd vss nmos_rvt l=20n nfin=1 $ holds the set state
Nndq3 qbd md qds vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast fb edge
Nndq4 qds fb xd vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast fb edge
Nndq5 xd rstb vss vss nmos_rvt l=20n nfin=2 $ reset foot of both latches
Npdq5 xd rstb vdd vdd pmos_rvt l=20n nfin=1 $ ties xd high in reset, minimum size
Npdi qd qbd vdd vdd pmos_slvt l=20n nfin=2 $ slvt so dnb follows dn within a few ps
Nndi qd qbd vss vss nmos_slvt l=20n nfin=2 $ slvt so dnb follows dn within a few ps

* reset, asserted when both latches are set or en is low
* The rsta gate and the slvt inverter pair after it set the overlap (38 ps at tt, 52 ps at ss).
Npe1 enb en vdd vdd pmos_rvt l=20n nfin=1 $ en inverter, minimum size
Nne1 enb en vss vss nmos_rvt l=20n nfin=1 $ en inverter, minimum size
Npr1 rp qu vdd vdd pmos_rvt l=20n nfin=1 $ releases reset, minimum size
Npr2 rp qd vdd vdd pmos_rvt l=20n nfin=1 $ releases reset, minimum size
Npr3 rsta enb rp vdd pmos_rvt l=20n nfin=1 $ releases reset, minimum size
Nnr1 rsta qu rn vss nmos_slvt l=20n nfin=2 $ asserts reset, slvt for the overlap
Nnr2 rn qd vss vss nmos_slvt l=20n nfin=2 $ asserts reset, slvt for the overlap
Npr4 rn qd vdd vdd pmos_rvt l=20n nfin=1 $ ties rn high while dn is idle, minimum size
Nnr3 rsta enb vss vss nmos_rvt l=20n nfin=1 $ holds reset while en is low
Npr5 rstd rsta vdd vdd pmos_slvt l=20n nfin=1 $ delay stage, sized for the overlap
Nnr5 rstd rsta vss vss nmos_slvt l=20n nfin=1 $ delay stage, sized for the overlap
Npr6 rstb rstd vdd vdd pmos_slvt l=20n nfin=2 $ drives eight reset gates
Nnr6 rstb rstd vss vss nmos_slvt l=20n nfin=2 $ drives eight reset gates

* output drivers
* up and dnb switch cp1 and cp2 and carry the load, so they are wider and must reach the rail
* within the overlap at ss. upb and dn only see wire load.
Npo1 upb qu vdd vdd pmos_slvt l=20n nfin=2 $ upb driver, aligned with up
Nno1 upb qu vss vss nmos_slvt l=20n nfin=2 $ upb driver, aligned with up
Npo3 up qbu vdd vdd pmos_slvt l=20n nfin=3 $ up rise into the cp1 and cp2 gates
Nno3 up qbu vss vss nmos_slvt l=20n nfin=2 $ up fall, sized for equal up and dnb widths
Npo4 dnb qd vdd vdd pmos_slvt l=20n nfin=2 $ dnb rise, sized for equal up and dnb widths
Nno4 dnb qd vss vss nmos_slvt l=20n nfin=3 $ dnb fall into the cp1 and cp2 gates
Npo6 dn qbd vdd vdd pmos_rvt l=20n nfin=1 $ dn driver, slow to stay aligned with dnb
Nno6 dn qbd vss vss nmos_rvt l=20n nfin=1 $ dn driver, slow to stay aligned with dnb

* local wires
Cw_mu mu vss {0.15f*wire_scale}
Cw_mbu mbu vss {0.15f*wire_scale}
Cw_ma ma vss {0.15f*wire_scale}
Cw_xu xu vss {0.15f*wire_scale}
Cw_qbu qbu vss {0.15f*wire_scale}
Cw_qp qp vss {0.15f*wire_scale}
Cw_qs qs vss {0.15f*wire_scale}
Cw_qu qu vss {0.15f*wire_scale}
Cw_md md vss {0.15f*wire_scale}
Cw_mbd mbd vss {0.15f*wire_scale}
Cw_mda mda vss {0.15f*wire_scale}
Cw_xd xd vss {0.15f*wire_scale}
Cw_qbd qbd vss {0.15f*wire_scale}
Cw_qdp qdp vss {0.15f*wire_scale}
Cw_qds qds vss {0.15f*wire_scale}
Cw_qd qd vss {0.15f*wire_scale}
Cw_enb enb vss {0.15f*wire_scale}
Cw_rp rp vss {0.15f*wire_scale}
Cw_rn rn vss {0.15f*wire_scale}
Cw_rsta rsta vss {0.15f*wire_scale}
Cw_rstd rstd vss {0.15f*wire_scale}
Cw_rstb rstb vss {0.15f*wire_scale}
.ends pfd
