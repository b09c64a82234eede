* two blocks and a top-level device
.subckt inv a y vdd vss
Np y a vdd vdd pmos_slvt l=20n nfin=2 $ pull-up
Nn y a vss vss nmos_slvt l=20n
+ nfin=2
C1 y vss 1f
.ends inv
.subckt mirror d g vss
Nunit1 d g vss vss nmos_slvt l=80n nfin=1
Nunit2 d g vss vss nmos_slvt l=80n nfin=1
Nunit3 d g vss vss nmos_slvt l=80n nfin=1
R1 g vss 1k
.ends mirror
Ntop x y 0 0 nmos_rvt l=20n nfin=1
