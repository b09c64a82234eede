* test cell for the held-cell gate loads: one device of each kind on each shared line
.subckt storage_cell l h a b upc dncb vbp2 vbn2 plo phi vdd vss
Cs b vss 196f
Nup x upc sink vss nmos_rvt l=20n nfin=2
Nsink sink vbn2 vss vss nmos_slvt l=80n nfin=1
Nbleed bleedn vbn2 vss vss nmos_rvt l=3u nfin=1
Ndn y dncb source vdd pmos_rvt l=20n
+ nfin=3
Nsource source vbp2 vdd vdd pmos_slvt l=40n nfin=2
Nthn a b vss vss nmos_rvt l=40n nfin=1
.ends storage_cell
