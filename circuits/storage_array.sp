* storage array
.subckt storage_array b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16
+ b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32
+ a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16
+ a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32
+ upc dncb vbp2 vbn2 preset vdd vss
* in: upc dncb vbp2 vbn2 preset; out: b1 to b32 (to the ring), a1 to a32 (to the logic)

* Cells, preset low in 1 to 16 and high in 17 to 32
Xcell1 vdd a2 a1 b1 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell2 a1 a3 a2 b2 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell3 a2 a4 a3 b3 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell4 a3 a5 a4 b4 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell5 a4 a6 a5 b5 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell6 a5 a7 a6 b6 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell7 a6 a8 a7 b7 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell8 a7 a9 a8 b8 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell9 a8 a10 a9 b9 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell10 a9 a11 a10 b10 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell11 a10 a12 a11 b11 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell12 a11 a13 a12 b12 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell13 a12 a14 a13 b13 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell14 a13 a15 a14 b14 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell15 a14 a16 a15 b15 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell16 a15 a17 a16 b16 upc dncb vbp2 vbn2 preset vss vdd vss storage_cell
Xcell17 a16 a18 a17 b17 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell18 a17 a19 a18 b18 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell19 a18 a20 a19 b19 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell20 a19 a21 a20 b20 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell21 a20 a22 a21 b21 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell22 a21 a23 a22 b22 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell23 a22 a24 a23 b23 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell24 a23 a25 a24 b24 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell25 a24 a26 a25 b25 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell26 a25 a27 a26 b26 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell27 a26 a28 a27 b27 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell28 a27 a29 a28 b28 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell29 a28 a30 a29 b29 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell30 a29 a31 a30 b30 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell31 a30 a32 a31 b31 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell
Xcell32 a31 vss a32 b32 upc dncb vbp2 vbn2 vss preset vdd vss storage_cell

* Lines along the array
Cw_upc upc vss {8f*wire_scale}
Cw_dncb dncb vss {8f*wire_scale}
Cw_vbp2 vbp2 vss {8f*wire_scale}
Cw_vbn2 vbn2 vss {8f*wire_scale}
Cw_preset preset vss {8f*wire_scale}

* Storage lines to the ring
Cw_b1 b1 vss {2f*wire_scale}
Cw_b2 b2 vss {2f*wire_scale}
Cw_b3 b3 vss {2f*wire_scale}
Cw_b4 b4 vss {2f*wire_scale}
Cw_b5 b5 vss {2f*wire_scale}
Cw_b6 b6 vss {2f*wire_scale}
Cw_b7 b7 vss {2f*wire_scale}
Cw_b8 b8 vss {2f*wire_scale}
Cw_b9 b9 vss {2f*wire_scale}
Cw_b10 b10 vss {2f*wire_scale}
Cw_b11 b11 vss {2f*wire_scale}
Cw_b12 b12 vss {2f*wire_scale}
Cw_b13 b13 vss {2f*wire_scale}
Cw_b14 b14 vss {2f*wire_scale}
Cw_b15 b15 vss {2f*wire_scale}
Cw_b16 b16 vss {2f*wire_scale}
Cw_b17 b17 vss {2f*wire_scale}
Cw_b18 b18 vss {2f*wire_scale}
Cw_b19 b19 vss {2f*wire_scale}
Cw_b20 b20 vss {2f*wire_scale}
Cw_b21 b21 vss {2f*wire_scale}
Cw_b22 b22 vss {2f*wire_scale}
Cw_b23 b23 vss {2f*wire_scale}
Cw_b24 b24 vss {2f*wire_scale}
Cw_b25 b25 vss {2f*wire_scale}
Cw_b26 b26 vss {2f*wire_scale}
Cw_b27 b27 vss {2f*wire_scale}
Cw_b28 b28 vss {2f*wire_scale}
Cw_b29 b29 vss {2f*wire_scale}
Cw_b30 b30 vss {2f*wire_scale}
Cw_b31 b31 vss {2f*wire_scale}
Cw_b32 b32 vss {2f*wire_scale}

* Thermometer lines, to the neighbours and out to the logic
Cw_a1 a1 vss {1f*wire_scale}
Cw_a2 a2 vss {1f*wire_scale}
Cw_a3 a3 vss {1f*wire_scale}
Cw_a4 a4 vss {1f*wire_scale}
Cw_a5 a5 vss {1f*wire_scale}
Cw_a6 a6 vss {1f*wire_scale}
Cw_a7 a7 vss {1f*wire_scale}
Cw_a8 a8 vss {1f*wire_scale}
Cw_a9 a9 vss {1f*wire_scale}
Cw_a10 a10 vss {1f*wire_scale}
Cw_a11 a11 vss {1f*wire_scale}
Cw_a12 a12 vss {1f*wire_scale}
Cw_a13 a13 vss {1f*wire_scale}
Cw_a14 a14 vss {1f*wire_scale}
Cw_a15 a15 vss {1f*wire_scale}
Cw_a16 a16 vss {1f*wire_scale}
Cw_a17 a17 vss {1f*wire_scale}
Cw_a18 a18 vss {1f*wire_scale}
Cw_a19 a19 vss {1f*wire_scale}
Cw_a20 a20 vss {1f*wire_scale}
Cw_a21 a21 vss {1f*wire_scale}
Cw_a22 a22 vss {1f*wire_scale}
Cw_a23 a23 vss {1f*wire_scale}
Cw_a24 a24 vss {1f*wire_scale}
Cw_a25 a25 vss {1f*wire_scale}
Cw_a26 a26 vss {1f*wire_scale}
Cw_a27 a27 vss {1f*wire_scale}
Cw_a28 a28 vss {1f*wire_scale}
Cw_a29 a29 vss {1f*wire_scale}
Cw_a30 a30 vss {1f*wire_scale}
Cw_a31 a31 vss {1f*wire_scale}
Cw_a32 a32 vss {1f*wire_scale}
.ends storage_array
