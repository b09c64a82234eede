* storage pump twin
.subckt cp2_ideal up upb dn dnb trim0 trim1 trim2 trim3 ibias upc upcb dnc dncb vbp2 vbn2 vdd vss
.func hi(x) {0.5*(1 + tanh((x - 0.5*vdd)/10m))}

* Scale the cell current by 1/rscale like cp1, since both come from the resistor-referenced bias.
.param icell = {3.6u/rscale}

* net pulses
Bupc upc_drive vss V = 'vdd*hi(V(up))*(1 - hi(V(dn)))'
Rupc upc_drive upc 1k
Cupc upc vss 10f
Bupcb upcb vss V = 'vdd - V(upc)'
Bdnc dnc_drive vss V = 'vdd*hi(V(dn))*(1 - hi(V(up)))'
Rdnc dnc_drive dnc 1k
Cdnc dnc vss 10f
Bdncb dncb vss V = 'vdd - V(dnc)'

* cell currents
* vbn2 and vbp2 carry the trimmed up and down currents of one cell at 1 V per 10 uA.
Bvbn2 vbn2 vss V = 'icell/10u*(8 + hi(V(trim0)) + 2*hi(V(trim1)) + 4*hi(V(trim2)) + 8*hi(V(trim3)))/16'
Bvbp2 vbp2 vss V = 'V(vbn2)'

* bias input load
Ribias ibias vss 10k
.ends cp2_ideal
