* output buffer
.subckt outbuf in out vdd vss
* Taper by about three a stage so the ring node sees only the first two fins.
Np1 s1 in vdd vdd pmos_rvt l=20n nfin=1 $ light load on the ring
Nn1 s1 in vss vss nmos_rvt l=20n nfin=1 $ light load on the ring
Np2 s2 s1 vdd vdd pmos_rvt l=20n nfin=3 $ taper of three
Nn2 s2 s1 vss vss nmos_rvt l=20n nfin=3 $ taper of three
Np3 s3 s2 vdd vdd pmos_rvt l=20n nfin=9 $ taper of three
Nn3 s3 s2 vss vss nmos_rvt l=20n nfin=9 $ taper of three
Np4 out s3 vdd vdd pmos_rvt l=20n nfin=27 $ drives 20 fF of PHY load
Nn4 out s3 vss vss nmos_rvt l=20n nfin=27 $ drives 20 fF of PHY load
Cw_s1 s1 vss {0.15f*wire_scale}
Cw_s2 s2 vss {0.15f*wire_scale}
Cw_s3 s3 vss {0.15f*wire_scale}
.ends outbuf
