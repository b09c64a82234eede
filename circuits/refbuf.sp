* reference buffer
.subckt refbuf in out vdd vss
Np1 mid in vdd vdd pmos_rvt l=20n nfin=2 $ light load on the pad
Nn1 mid in vss vss nmos_rvt l=20n nfin=2 $ light load on the pad
Np2 out mid vdd vdd pmos_rvt l=20n nfin=4 $ drives the pfd and the logic clock pin
Nn2 out mid vss vss nmos_rvt l=20n nfin=4 $ drives the pfd and the logic clock pin
Cw_mid mid vss {0.15f*wire_scale}
.ends refbuf
