* test ring for the replica loop: a split source, a renamed switch and a capacitor on vcell
.subckt ring b1 b2 prop iband vcell out vdd vss
Nstage1p n2 n1 iband vdd pmos_slvt l=40n nfin=800
Nstage1n n2 n1 vss vss nmos_slvt l=40n nfin=800
Nprop iband prop vdd vdd pmos_slvt l=40n nfin=36
Nswitch1 cm1 b1 vdd vdd pmos_lvt l=40n nfin=24 $ comment
Nsource1 iband vcell cm1 vdd pmos_slvt l=40n nfin=8
Nhead2 cm2 b2 vdd vdd pmos_lvt l=40n nfin=24
Nsource2_1 iband vcell cm2 vdd pmos_slvt l=40n
+ nfin=4
Nsource2_2 iband vcell cm2 vdd pmos_slvt l=40n nfin=4
Cvcell_ring vcell vdd {1f*cscale}
Crail iband vss {1p*cscale}
Cw_cm1 cm1 vss {0.15f*wire_scale}
Cw_cm2 cm2 vss {0.15f*wire_scale}
Cw_n1 n1 vss {0.15f*wire_scale}
.ends ring
