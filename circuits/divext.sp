* divider range extension
.subckt divext ext co3 mo1 mo2 mo4 ci4 mi3 fb vdd vss

* ext is read on the rise of mo2, two input periods before fb. co3 is low
* then in both modes, so the gate on ci4 never cuts a clock pulse short.
* While run is low the fourth cell gets no clock and rests with co4 low and
* mo4 high, the state that ends a four-cell cycle. The held cell has not read
* p3, so a modulus of 24 or more right after one below 16 counts 8 short.

* ext register, run' = not ext
Ne1 ae1 ext vdd vdd pmos_rvt l=20n nfin=1 $ input
Ne2 ae mo2 ae1 vdd pmos_rvt l=20n nfin=1 $ clocked pull-up
Ne3 ae ext vss vss nmos_rvt l=20n nfin=1 $ input
Ne4 be mo2 vdd vdd pmos_rvt l=20n nfin=1 $ precharge
Ne5 be run vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper
Ne6 be ae ye vss nmos_rvt l=20n nfin=2 $ evaluate
Ne7 ye mo2 vss vss nmos_rvt l=20n nfin=2 $ evaluate clock
Ne8 run be vdd vdd pmos_rvt l=20n nfin=2 $ output stage
Ne9 run mo2 ze vss nmos_rvt l=20n nfin=2 $ output stage clock
Ne10 ze be vss vss nmos_rvt l=20n nfin=2 $ output stage

* keep run static, mo2 is low for most of a cycle
Ne11 runb run vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Ne12 runb run vss vss nmos_rvt l=20n nfin=1 $ minimum
Ne13 run runb vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper
Ne14 run runb vss vss nmos_rvt l=40n nfin=1 $ weak keeper

* clock gate, ci4 = co3 and run
Ng1 gb co3 vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Ng2 gb run vdd vdd pmos_rvt l=20n nfin=2 $ nand pull-up
Ng3 gb co3 xg vss nmos_rvt l=20n nfin=2 $ nand stack
Ng4 xg run vss vss nmos_rvt l=20n nfin=2 $ nand stack
Ng5 ci4 gb vdd vdd pmos_rvt l=20n nfin=3 $ drives the fourth cell clock
Ng6 ci4 gb vss vss nmos_rvt l=20n nfin=3 $ drives the fourth cell clock

* mod into the third cell, mi3 = mo4 or runb
Nk1 mi3b mo4 vss vss nmos_rvt l=20n nfin=1 $ nor pull-down
Nk2 mi3b runb xk vdd pmos_rvt l=20n nfin=1 $ nor pull-up
Nk3 xk mo4 vdd vdd pmos_rvt l=20n nfin=1 $ nor pull-up
Nk4 mi3b runb vss vss nmos_rvt l=20n nfin=1 $ nor pull-down
Nk5 mi3 mi3b vdd vdd pmos_rvt l=20n nfin=1 $ minimum
Nk6 mi3 mi3b vss vss nmos_rvt l=20n nfin=1 $ minimum

* output, fb = not mo1
Nf1 fb mo1 vdd vdd pmos_rvt l=20n nfin=4 $ drives the PFD and div_clk
Nf2 fb mo1 vss vss nmos_rvt l=20n nfin=4 $ drives the PFD and div_clk

* local wires
Cw_ae1 ae1 vss {0.15f*wire_scale}
Cw_ae ae vss {0.15f*wire_scale}
Cw_be be vss {0.15f*wire_scale}
Cw_run run vss {0.15f*wire_scale}
Cw_ye ye vss {0.15f*wire_scale}
Cw_ze ze vss {0.15f*wire_scale}
Cw_runb runb vss {0.15f*wire_scale}
Cw_gb gb vss {0.15f*wire_scale}
Cw_xg xg vss {0.15f*wire_scale}
Cw_mi3b mi3b vss {0.15f*wire_scale}
Cw_xk xk vss {0.15f*wire_scale}
.ends divext
