* 2/3 divider cell
* inputs ci mi p, outputs co mo, qb is the toggle state that divext presets in the fourth cell
.subckt div23 ci co mi mo p qb vdd vss

* Two TSPC registers clocked by ci. The clocked pull-up of each first stage
* sits next to the stage output, so input changes while ci is high cannot
* share charge onto it. The cell reads p on the edge that raises mo and
* holds co high one extra ci period when p is set.

* toggle register, qb' = not(qb or mi.p.mb)
Nq1 aq1 mi vdd vdd pmos_rvt l=20n nfin=2 $ pull-up, swallow term
Nq2 aq1 p vdd vdd pmos_rvt l=20n nfin=2 $ pull-up, swallow term
Nq3 aq1 mb vdd vdd pmos_rvt l=20n nfin=2 $ pull-up, swallow term
Nq4 aq2 qb aq1 vdd pmos_rvt l=20n nfin=2 $ pull-up, toggle
Nq5 aq ci aq2 vdd pmos_rvt l=20n nfin=2 $ clocked pull-up
Nq6 aq qb vss vss nmos_rvt l=20n nfin=2 $ toggle
Nq7 aq mi xq1 vss nmos_rvt l=20n nfin=2 $ swallow stack
Nq8 xq1 p xq2 vss nmos_rvt l=20n nfin=2 $ swallow stack
Nq9 xq2 mb vss vss nmos_rvt l=20n nfin=2 $ swallow stack
Nq10 bq ci vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nq11 bq qb vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper for slow clocks
Nq12 bq aq yq vss nmos_rvt l=20n nfin=2 $ evaluate
Nq13 yq ci vss vss nmos_rvt l=20n nfin=2 $ evaluate clock
Nq14 qb bq vdd vdd pmos_rvt l=20n nfin=2 $ output stage
Nq15 qb ci zq vss nmos_rvt l=20n nfin=2 $ output stage clock
Nq16 zq bq vss vss nmos_rvt l=20n nfin=2 $ output stage
Nq17 qb co vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper, holds a stopped cell
Nq18 qb co vss vss nmos_rvt l=40n nfin=1 $ weak keeper, holds a stopped cell

* mod register, mb' = nand(mi, co, mb)
Nm1 am1 mi vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up
Nm2 am1 co vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up
Nm3 am1 mb vdd vdd pmos_rvt l=20n nfin=1 $ nand pull-up
Nm4 am ci am1 vdd pmos_rvt l=20n nfin=1 $ clocked pull-up
Nm5 am mi xm1 vss nmos_rvt l=20n nfin=2 $ three-high stack
Nm6 xm1 co xm2 vss nmos_rvt l=20n nfin=2 $ three-high stack
Nm7 xm2 mb vss vss nmos_rvt l=20n nfin=2 $ three-high stack
Nm8 bm ci vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Nm9 bm mb vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper for slow clocks
Nm10 bm am ym vss nmos_rvt l=20n nfin=2 $ evaluate
Nm11 ym ci vss vss nmos_rvt l=20n nfin=2 $ evaluate clock
Nm12 mb bm vdd vdd pmos_rvt l=20n nfin=2 $ output stage
Nm13 mb ci zm vss nmos_rvt l=20n nfin=2 $ output stage clock
Nm14 zm bm vss vss nmos_rvt l=20n nfin=2 $ output stage
Nm15 mb mo vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper, holds a stopped cell
Nm16 mb mo vss vss nmos_rvt l=40n nfin=1 $ weak keeper, holds a stopped cell

* output drivers
Nco1 co qb vdd vdd pmos_rvt l=20n nfin=3 $ drives the next cell clock
Nco2 co qb vss vss nmos_rvt l=20n nfin=3 $ drives the next cell clock
Nmo1 mo mb vdd vdd pmos_rvt l=20n nfin=2 $ a cell input, a keeper and the ext clock
Nmo2 mo mb vss vss nmos_rvt l=20n nfin=2 $ a cell input, a keeper and the ext clock

* local wires
Cw_aq1 aq1 vss {0.15f*wire_scale}
Cw_mb mb vss {0.15f*wire_scale}
Cw_aq2 aq2 vss {0.15f*wire_scale}
Cw_qb qb vss {0.15f*wire_scale}
Cw_aq aq vss {0.15f*wire_scale}
Cw_xq1 xq1 vss {0.15f*wire_scale}
Cw_xq2 xq2 vss {0.15f*wire_scale}
Cw_bq bq vss {0.15f*wire_scale}
Cw_yq yq vss {0.15f*wire_scale}
Cw_zq zq vss {0.15f*wire_scale}
Cw_am1 am1 vss {0.15f*wire_scale}
Cw_am am vss {0.15f*wire_scale}
Cw_xm1 xm1 vss {0.15f*wire_scale}
Cw_xm2 xm2 vss {0.15f*wire_scale}
Cw_bm bm vss {0.15f*wire_scale}
Cw_ym ym vss {0.15f*wire_scale}
Cw_zm zm vss {0.15f*wire_scale}
.ends div23
