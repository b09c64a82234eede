* proportional pump twin
.subckt cp1_ideal up upb dn dnb trim0 trim1 trim2 trim3 ibias prop vdd vss
.func hi(x) {0.5*(1 + tanh((x - 0.5*vdd)/10m))}

* Scale the pump by 1/rscale, because its reference is a resistor of the same kind as R1 and R2.
.param ipump = {42.5u/rscale}

* pump, sinking on up
* Scale the current by the up and dn levels, not by their thresholds, so the charge stays exact with coarse steps.
Bpump prop vss I = 'ipump*(8 + hi(V(trim0)) + 2*hi(V(trim1)) + 4*hi(V(trim2)) + 8*hi(V(trim3)))/16*(V(up) - V(dn))/vdd'

* divider at VDD/2 and the fixed pole
R1 vdd prop {8k*rscale}
R2 prop vss {8k*rscale}
Cprop prop vss {0.5p*cscale}

* bias input load
Ribias ibias vss 10k
.ends cp1_ideal
