* storage array twin

* one cell
.subckt storage_cell_ideal l h a b upc upcb dnc dncb vbp2 vbn2 plo phi vdd vss
* Fade a current out within 30 mV of the rail it drives toward, as the switched mirrors run out of headroom.
.func room(x) {0.5*(1 + tanh((x - 30m)/10m))}
.param gon = 1m
Cs b vss {200f*cscale}

* The l, h, a, upc and dnc lines come from saturated drivers, so their voltage over vdd is used as the logic level.

* hold switches and preset
Bhold vss b I = 'gon*(vdd - V(b))*((1 - V(l)/vdd)*(1 - V(h)/vdd) + V(phi)/vdd) - gon*V(b)*(V(l)*V(h)/(vdd*vdd) + V(plo)/vdd)'

* pump and bleed while l and h differ
* Skip the pump terms of a resting cell, because evaluating them in every cell dominates the run time.
Bpump vss b I = 'abs(V(l) - V(h)) > 20m ? (V(l) - V(h))*(V(l) - V(h))/(vdd*vdd)*((10u*V(vbp2)*V(dnc)/vdd + 8n*(1 - V(a)/vdd))*room(vdd - V(b)) - (10u*V(vbn2)*V(upc)/vdd + 8n*V(a)/vdd)*room(V(b))) : 0'

* threshold inverter
Ba a_drive vss V = 'vdd/2*(1 - tanh((V(b) - vdd/2)/10m))'
Ra a_drive a 1k
Ca a vss 10f
.ends storage_cell_ideal

.subckt storage_array_ideal b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 a31 a32 upc upcb dnc dncb vbp2 vbn2 preset vdd vss

* cells, preset low in 1 to 16 and high in 17 to 32
Xcell1 vdd a2 a1 b1 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell2 a1 a3 a2 b2 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell3 a2 a4 a3 b3 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell4 a3 a5 a4 b4 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell5 a4 a6 a5 b5 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell6 a5 a7 a6 b6 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell7 a6 a8 a7 b7 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell8 a7 a9 a8 b8 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell9 a8 a10 a9 b9 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell10 a9 a11 a10 b10 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell11 a10 a12 a11 b11 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell12 a11 a13 a12 b12 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell13 a12 a14 a13 b13 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell14 a13 a15 a14 b14 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell15 a14 a16 a15 b15 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell16 a15 a17 a16 b16 upc upcb dnc dncb vbp2 vbn2 preset vss vdd vss storage_cell_ideal
Xcell17 a16 a18 a17 b17 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell18 a17 a19 a18 b18 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell19 a18 a20 a19 b19 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell20 a19 a21 a20 b20 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell21 a20 a22 a21 b21 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell22 a21 a23 a22 b22 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell23 a22 a24 a23 b23 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell24 a23 a25 a24 b24 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell25 a24 a26 a25 b25 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell26 a25 a27 a26 b26 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell27 a26 a28 a27 b27 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell28 a27 a29 a28 b28 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell29 a28 a30 a29 b29 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell30 a29 a31 a30 b30 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell31 a30 a32 a31 b31 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
Xcell32 a31 vss a32 b32 upc upcb dnc dncb vbp2 vbn2 vss preset vdd vss storage_cell_ideal
.ends storage_array_ideal
