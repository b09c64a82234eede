* test bias for the replica loop: split input devices, a continuation line and a drain on the sensed node
.subckt bias band0 band1 band2 band3 preset iband vcell icp1 icp2 vdd vss
Nvcsource vcrep vcell vcmid vdd pmos_slvt l=40n nfin=144
Nvcsink vcrep mf vss vss nmos_slvt l=80n nfin=72
Rtail_1 vctail vctail_1 {50*rscale}
Nvcin1_1 vcd vcrep vctail_1 vss nmos_slvt l=40n nfin=6
Nvcin1_2 vcd vcrep vctail vss nmos_slvt l=40n
+ nfin=6
Nvcin2 vcell iband vctail vss nmos_slvt l=40n nfin=12
Cvcell_1 vcell vdd {0.75p*cscale}
Cvcell_2 vdd vcell {0.75p*cscale}
Cw_vcrep vcrep vss {0.15f*wire_scale}
.ends bias

* a vcrep node outside the bias stays as it is
.subckt other vcrep vdd
Nother vdd vcrep vdd vdd pmos_slvt l=40n nfin=1
Cother vcrep vdd 1f
.ends other
