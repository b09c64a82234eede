* phase frequency detector twin
.subckt pfd_ideal ref fb en up upb dn dnb vdd vss
.func hi(x) {0.5*(1 + tanh((x - 0.5*vdd)/10m))}
.func lo(x) {0.5*(1 + tanh((x - 0.25*vdd)/10m))}

* ref flip-flop, master then slave
* The master opens below vdd/4 and the slave at vdd/2, so the two are never open together on a slow edge.
* Keep every latch time constant at 20 ps or more, because with a step over about 1.5 times that the trap rule
* gives the holding latch a second solution, and a retried step can land on it.
Bmu mu_drive vss V = 'vdd*(1 - hi(V(rst)))*(1 - lo(V(ref)) + lo(V(ref))*hi(V(mu)))'
Rmu mu_drive mu 1k
Cmu mu vss 20f
Bup up_drive vss V = 'vdd*(1 - hi(V(rst)))*(hi(V(ref))*hi(V(mu)) + (1 - hi(V(ref)))*hi(V(up)))'
Rup up_drive up 1k
Cup up vss 20f
Bupb upb vss V = 'vdd - V(up)'

* fb flip-flop
Bmd md_drive vss V = 'vdd*(1 - hi(V(rst)))*(1 - lo(V(fb)) + lo(V(fb))*hi(V(md)))'
Rmd md_drive md 1k
Cmd md vss 20f
Bdn dn_drive vss V = 'vdd*(1 - hi(V(rst)))*(hi(V(fb))*hi(V(md)) + (1 - hi(V(fb)))*hi(V(dn)))'
Rdn dn_drive dn 1k
Cdn dn vss 20f
Bdnb dnb vss V = 'vdd - V(dn)'

* reset delay, also held while en is low
* The 38 ps RC and the 20 ps latches give about 40 ps of overlap.
Band both_drive vss V = 'vdd*min(1, hi(V(up))*hi(V(dn)) + 1 - hi(V(en)))'
Rband both_drive both 1k
Cband both vss 38f
Brst rst_drive vss V = 'vdd*hi(V(both))'
Rrst rst_drive rst 1k
Crst rst vss 2f
.ends pfd_ideal
