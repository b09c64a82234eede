* ring oscillator
.subckt ring b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 b15 b16 b17 b18 b19 b20 b21 b22 b23 b24 b25 b26 b27 b28 b29 b30 b31 b32 prop iband vcell out vdd vss

* current-fed stages
* The rail is the iband port itself, fed by bias, the cell branches and Nprop.
Nstage1p n2 n1 iband vdd pmos_slvt l=40n nfin=800 $ slvt keeps the rail near 0.37 V at 4 GHz, so the branches above it have headroom
Nstage1n n2 n1 vss vss nmos_slvt l=40n nfin=800 $ 3 mA at 4 GHz for the phase-noise budget
Nstage2p n3 n2 iband vdd pmos_slvt l=40n nfin=800
Nstage2n n3 n2 vss vss nmos_slvt l=40n nfin=800
Nstage3p n4 n3 iband vdd pmos_slvt l=40n nfin=800
Nstage3n n4 n3 vss vss nmos_slvt l=40n nfin=800
Nstage4p n5 n4 iband vdd pmos_slvt l=40n nfin=800
Nstage4n n5 n4 vss vss nmos_slvt l=40n nfin=800
Nstage5p n1 n5 iband vdd pmos_slvt l=40n nfin=800
Nstage5n n1 n5 vss vss nmos_slvt l=40n nfin=800

* stage loads
* Explicit load sets 4 GHz near 3 mA and keeps each wire load under 0.1 % of its node.
Cst1 n1 vss {250f*cscale}
Cst2 n2 vss {250f*cscale}
Cst3 n3 vss {250f*cscale}
Cst4 n4 vss {250f*cscale}
Cst5 n5 vss {250f*cscale}
Crail iband vss {1p*cscale} $ rail pole near 5 GHz, far above the loop

* proportional path
Nprop iband prop vdd vdd pmos_slvt l=40n nfin=36 $ about 1.7 mS at prop = VDD/2 for Kprop near 1.5 GHz/V

* cell branches
Nswitch1 cm1 b1 vdd vdd pmos_lvt l=40n nfin=24 $ lvt is off above b = 0.55 V, and 24 fins keep its drop from starving the source below 0.15 V
Nsource1 iband vcell cm1 vdd pmos_slvt l=40n nfin=8 $ 10 uA in band 0; 8 fins keep vcell above 0.3 V at the top band, where the branch carries 35 uA
Nswitch2 cm2 b2 vdd vdd pmos_lvt l=40n nfin=24
Nsource2 iband vcell cm2 vdd pmos_slvt l=40n nfin=8
Nswitch3 cm3 b3 vdd vdd pmos_lvt l=40n nfin=24
Nsource3 iband vcell cm3 vdd pmos_slvt l=40n nfin=8
Nswitch4 cm4 b4 vdd vdd pmos_lvt l=40n nfin=24
Nsource4 iband vcell cm4 vdd pmos_slvt l=40n nfin=8
Nswitch5 cm5 b5 vdd vdd pmos_lvt l=40n nfin=24
Nsource5 iband vcell cm5 vdd pmos_slvt l=40n nfin=8
Nswitch6 cm6 b6 vdd vdd pmos_lvt l=40n nfin=24
Nsource6 iband vcell cm6 vdd pmos_slvt l=40n nfin=8
Nswitch7 cm7 b7 vdd vdd pmos_lvt l=40n nfin=24
Nsource7 iband vcell cm7 vdd pmos_slvt l=40n nfin=8
Nswitch8 cm8 b8 vdd vdd pmos_lvt l=40n nfin=24
Nsource8 iband vcell cm8 vdd pmos_slvt l=40n nfin=8
Nswitch9 cm9 b9 vdd vdd pmos_lvt l=40n nfin=24
Nsource9 iband vcell cm9 vdd pmos_slvt l=40n nfin=8
Nswitch10 cm10 b10 vdd vdd pmos_lvt l=40n nfin=24
Nsource10 iband vcell cm10 vdd pmos_slvt l=40n nfin=8
Nswitch11 cm11 b11 vdd vdd pmos_lvt l=40n nfin=24
Nsource11 iband vcell cm11 vdd pmos_slvt l=40n nfin=8
Nswitch12 cm12 b12 vdd vdd pmos_lvt l=40n nfin=24
Nsource12 iband vcell cm12 vdd pmos_slvt l=40n nfin=8
Nswitch13 cm13 b13 vdd vdd pmos_lvt l=40n nfin=24
Nsource13 iband vcell cm13 vdd pmos_slvt l=40n nfin=8
Nswitch14 cm14 b14 vdd vdd pmos_lvt l=40n nfin=24
Nsource14 iband vcell cm14 vdd pmos_slvt l=40n nfin=8
Nswitch15 cm15 b15 vdd vdd pmos_lvt l=40n nfin=24
Nsource15 iband vcell cm15 vdd pmos_slvt l=40n nfin=8
Nswitch16 cm16 b16 vdd vdd pmos_lvt l=40n nfin=24
Nsource16 iband vcell cm16 vdd pmos_slvt l=40n nfin=8
Nswitch17 cm17 b17 vdd vdd pmos_lvt l=40n nfin=24
Nsource17 iband vcell cm17 vdd pmos_slvt l=40n nfin=8
Nswitch18 cm18 b18 vdd vdd pmos_lvt l=40n nfin=24
Nsource18 iband vcell cm18 vdd pmos_slvt l=40n nfin=8
Nswitch19 cm19 b19 vdd vdd pmos_lvt l=40n nfin=24
Nsource19 iband vcell cm19 vdd pmos_slvt l=40n nfin=8
Nswitch20 cm20 b20 vdd vdd pmos_lvt l=40n nfin=24
Nsource20 iband vcell cm20 vdd pmos_slvt l=40n nfin=8
Nswitch21 cm21 b21 vdd vdd pmos_lvt l=40n nfin=24
Nsource21 iband vcell cm21 vdd pmos_slvt l=40n nfin=8
Nswitch22 cm22 b22 vdd vdd pmos_lvt l=40n nfin=24
Nsource22 iband vcell cm22 vdd pmos_slvt l=40n nfin=8
Nswitch23 cm23 b23 vdd vdd pmos_lvt l=40n nfin=24
Nsource23 iband vcell cm23 vdd pmos_slvt l=40n nfin=8
Nswitch24 cm24 b24 vdd vdd pmos_lvt l=40n nfin=24
Nsource24 iband vcell cm24 vdd pmos_slvt l=40n nfin=8
Nswitch25 cm25 b25 vdd vdd pmos_lvt l=40n nfin=24
Nsource25 iband vcell cm25 vdd pmos_slvt l=40n nfin=8
Nswitch26 cm26 b26 vdd vdd pmos_lvt l=40n nfin=24
Nsource26 iband vcell cm26 vdd pmos_slvt l=40n nfin=8
Nswitch27 cm27 b27 vdd vdd pmos_lvt l=40n nfin=24
Nsource27 iband vcell cm27 vdd pmos_slvt l=40n nfin=8
Nswitch28 cm28 b28 vdd vdd pmos_lvt l=40n nfin=24
Nsource28 iband vcell cm28 vdd pmos_slvt l=40n nfin=8
Nswitch29 cm29 b29 vdd vdd pmos_lvt l=40n nfin=24
Nsource29 iband vcell cm29 vdd pmos_slvt l=40n nfin=8
Nswitch30 cm30 b30 vdd vdd pmos_lvt l=40n nfin=24
Nsource30 iband vcell cm30 vdd pmos_slvt l=40n nfin=8
Nswitch31 cm31 b31 vdd vdd pmos_lvt l=40n nfin=24
Nsource31 iband vcell cm31 vdd pmos_slvt l=40n nfin=8
Nswitch32 cm32 b32 vdd vdd pmos_lvt l=40n nfin=24
Nsource32 iband vcell cm32 vdd pmos_slvt l=40n nfin=8

* restoring stage
* The first inverter is ac-coupled and held at its own trip point by Rfb, so it restores
* the 0.3 to 0.5 V ring swing whatever the rail voltage of the band.
Ccpl n1 rin {10f*cscale} $ large against the 0.3 fF input, corner near 300 MHz with Rfb
Rfb rout rin {50k*rscale}
Nrestore1p rout rin vdd vdd pmos_lvt l=20n nfin=4 $ minimum length for speed up to 7 GHz
Nrestore1n rout rin vss vss nmos_lvt l=20n nfin=4
Nrestore2p out rout vdd vdd pmos_lvt l=20n nfin=8 $ drives the divider's first cell and outbuf
Nrestore2n out rout vss vss nmos_lvt l=20n nfin=8

* wire loads
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}
Cw_n4 n4 vss {0.15f*wire_scale}
Cw_n5 n5 vss {0.15f*wire_scale}
Cw_iband iband vss {0.15f*wire_scale}
Cw_rin rin vss {0.15f*wire_scale}
Cw_rout rout vss {0.15f*wire_scale}
Cw_cm1 cm1 vss {0.15f*wire_scale}
Cw_cm2 cm2 vss {0.15f*wire_scale}
Cw_cm3 cm3 vss {0.15f*wire_scale}
Cw_cm4 cm4 vss {0.15f*wire_scale}
Cw_cm5 cm5 vss {0.15f*wire_scale}
Cw_cm6 cm6 vss {0.15f*wire_scale}
Cw_cm7 cm7 vss {0.15f*wire_scale}
Cw_cm8 cm8 vss {0.15f*wire_scale}
Cw_cm9 cm9 vss {0.15f*wire_scale}
Cw_cm10 cm10 vss {0.15f*wire_scale}
Cw_cm11 cm11 vss {0.15f*wire_scale}
Cw_cm12 cm12 vss {0.15f*wire_scale}
Cw_cm13 cm13 vss {0.15f*wire_scale}
Cw_cm14 cm14 vss {0.15f*wire_scale}
Cw_cm15 cm15 vss {0.15f*wire_scale}
Cw_cm16 cm16 vss {0.15f*wire_scale}
Cw_cm17 cm17 vss {0.15f*wire_scale}
Cw_cm18 cm18 vss {0.15f*wire_scale}
Cw_cm19 cm19 vss {0.15f*wire_scale}
Cw_cm20 cm20 vss {0.15f*wire_scale}
Cw_cm21 cm21 vss {0.15f*wire_scale}
Cw_cm22 cm22 vss {0.15f*wire_scale}
Cw_cm23 cm23 vss {0.15f*wire_scale}
Cw_cm24 cm24 vss {0.15f*wire_scale}
Cw_cm25 cm25 vss {0.15f*wire_scale}
Cw_cm26 cm26 vss {0.15f*wire_scale}
Cw_cm27 cm27 vss {0.15f*wire_scale}
Cw_cm28 cm28 vss {0.15f*wire_scale}
Cw_cm29 cm29 vss {0.15f*wire_scale}
Cw_cm30 cm30 vss {0.15f*wire_scale}
Cw_cm31 cm31 vss {0.15f*wire_scale}
Cw_cm32 cm32 vss {0.15f*wire_scale}
.ends ring
