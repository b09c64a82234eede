* sdpll top level
.subckt sdpll ref_in en preset band0 band1 band2 band3 trim1_0 trim1_1 trim1_2 trim1_3 trim2_0 trim2_1 trim2_2 trim2_3
+ p0 p1 p2 p3 ext clk_out fb a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 vdd vss

* reference path
xrefbuf ref_in ref vdd vss refbuf
xpfd ref fb en up upb dn dnb vdd vss pfd

* proportional path
xcp1 up upb dn dnb trim1_0 trim1_1 trim1_2 trim1_3 icp1 prop vdd vss cp1

* integral path
xcp2 up upb dn dnb trim2_0 trim2_1 trim2_2 trim2_3 icp2 upc dncb vbp2 vbn2 vdd vss cp2
xarray b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 upc dncb vbp2 vbn2 preset vdd vss storage_array

* oscillator and bias
xbias band0 band1 band2 band3 preset iband vcell icp1 icp2 vdd vss bias
xring b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 prop iband vcell out vdd vss ring

* feedback and output
xdivider out fb p0 p1 p2 p3 ext vdd vss divider
xoutbuf out clk_out vdd vss outbuf

* wire loads between blocks
Cw_ref ref vss {1f*wire_scale}
Cw_up up vss {1f*wire_scale}
Cw_upb upb vss {1f*wire_scale}
Cw_dn dn vss {1f*wire_scale}
Cw_dnb dnb vss {1f*wire_scale}
Cw_prop prop vss {1f*wire_scale}
Cw_icp1 icp1 vss {1f*wire_scale}
Cw_icp2 icp2 vss {1f*wire_scale}
Cw_iband iband vss {1f*wire_scale}
Cw_vcell vcell vss {1f*wire_scale}
Cw_out out vss {1f*wire_scale}
Cw_fb fb vss {1f*wire_scale}
.ends sdpll
