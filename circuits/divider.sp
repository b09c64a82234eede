* programmable divider
.subckt divider in fb p0 p1 p2 p3 ext vdd vss

* A word set after fb edge k sets the period that starts at edge k+1.
Xcell1 in co1 mo2 mo1 p0 qb1 vdd vss div23
Xcell2 co1 co2 mo3 mo2 p1 qb2 vdd vss div23
Xcell3 co2 co3 mi3 mo3 p2 qb3 vdd vss div23
Xcell4 ci4 co4 vdd mo4 p3 qb4 vdd vss div23
Xext ext co3 mo1 mo2 mo4 p3 ci4 mi3 qb4 fb vdd vss divext

* wires between cells
Cw_co1 co1 vss {1f*wire_scale}
Cw_co2 co2 vss {1f*wire_scale}
Cw_co3 co3 vss {1f*wire_scale}
Cw_co4 co4 vss {1f*wire_scale}
Cw_ci4 ci4 vss {1f*wire_scale}
Cw_mo1 mo1 vss {1f*wire_scale}
Cw_mo2 mo2 vss {1f*wire_scale}
Cw_mo3 mo3 vss {1f*wire_scale}
Cw_mo4 mo4 vss {1f*wire_scale}
Cw_mi3 mi3 vss {1f*wire_scale}
Cw_qb4 qb4 vss {1f*wire_scale}
.ends divider
