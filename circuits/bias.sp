* ring and pump bias
.subckt bias band0 band1 band2 band3 preset iband vcell icp1 icp2 vdd vss

* gate-source referenced core, 19.4 uA
* Nref1 runs near 5 uA a fin, where the rail current holds within 0.3 % from -40 to 125 C
* at tt and 0.7 % at ff. At ss it rises by 4.7 % from cold to hot, which offsets part of
* the ring's own slowing there.
Nref1_1 b a vss vss nmos_slvt l=80n nfin=1 $ four units, a = 0.35 V, so 12 mV on one moves the current 1.7 %
Nref1_2 b a vss vss nmos_slvt l=80n nfin=1
Nref1_3 b a vss vss nmos_slvt l=80n nfin=1
Nref1_4 b a vss vss nmos_slvt l=80n nfin=1
Rref a vss {18k*rscale} $ Icp times R does not follow the resistor spread

* pass units into Rref, on the gate line g
* Every PMOS on g sits on its own 0.15 V source resistor, so 12 mV on one unit moves its
* current by about 5 % instead of 18 %. A pass device that is not a diode leaves that
* headroom at ss_0v665_125c: it keeps 0.16 V between a and its source resistor.
Rpass1 vdd spass1 {60k*rscale}
Rpass2 vdd spass2 {60k*rscale}
Rpass3 vdd spass3 {60k*rscale}
Rpass4 vdd spass4 {60k*rscale}
Rpass5 vdd spass5 {60k*rscale}
Rpass6 vdd spass6 {60k*rscale}
Rpass7 vdd spass7 {60k*rscale}
Rpass8 vdd spass8 {60k*rscale}
Npass1 a g spass1 vdd pmos_slvt l=80n nfin=2 $ eight units at 1.25 uA a fin
Npass2 a g spass2 vdd pmos_slvt l=80n nfin=2
Npass3 a g spass3 vdd pmos_slvt l=80n nfin=2
Npass4 a g spass4 vdd pmos_slvt l=80n nfin=2
Npass5 a g spass5 vdd pmos_slvt l=80n nfin=2
Npass6 a g spass6 vdd pmos_slvt l=80n nfin=2
Npass7 a g spass7 vdd pmos_slvt l=80n nfin=2
Npass8 a g spass8 vdd pmos_slvt l=80n nfin=2
Rcomp1 vdd scomp1 {30k*rscale}
Rcomp2 vdd scomp2 {30k*rscale}
Rcomp3 vdd scomp3 {30k*rscale}
Rcomp4 vdd scomp4 {30k*rscale}
Ncomp1 b g scomp1 vdd pmos_slvt l=80n nfin=4 $ copy into Nref1 inside the loop, where an offset counts about a quarter
Ncomp2 b g scomp2 vdd pmos_slvt l=80n nfin=4
Ncomp3 b g scomp3 vdd pmos_slvt l=80n nfin=4
Ncomp4 b g scomp4 vdd pmos_slvt l=80n nfin=4

* gate line driver
Rgate vdd sgate {60k*rscale}
Ngate g g sgate vdd pmos_slvt l=80n nfin=2 $ diode at the pass units' density
Ninv g b vss vss nmos_slvt l=80n nfin=2 $ inverts b, so the loop through Nref1 is negative
Cb b vss {1p*cscale} $ dominant pole of the core's loop

* start-up
Rstart vdd kick {1Meg*rscale} $ under 1 uA while the core runs
Nstart1 kick a vss vss nmos_slvt l=40n nfin=2 $ pulls kick low once a is up
Nstart2 g kick vss vss nmos_rvt l=40n nfin=1 $ rvt, so it is off with kick near ground

* m line, 39 uA
* Nref6 and every NMOS copy of mf sit on 0.1 V source resistors at 2.5 uA a fin, which cuts
* the effect of 12 mV from 18 % to about 7 % a unit and leaves each sink 0.2 V or more.
Rmsrc1 vdd smsrc1 {30k*rscale}
Rmsrc2 vdd smsrc2 {30k*rscale}
Rmsrc3 vdd smsrc3 {30k*rscale}
Rmsrc4 vdd smsrc4 {30k*rscale}
Rmsrc5 vdd smsrc5 {30k*rscale}
Rmsrc6 vdd smsrc6 {30k*rscale}
Rmsrc7 vdd smsrc7 {30k*rscale}
Rmsrc8 vdd smsrc8 {30k*rscale}
Nmsrc1 m g smsrc1 vdd pmos_slvt l=80n nfin=4 $ twice the core current in eight units, which also charges Cfilt in PRESET
Nmsrc2 m g smsrc2 vdd pmos_slvt l=80n nfin=4
Nmsrc3 m g smsrc3 vdd pmos_slvt l=80n nfin=4
Nmsrc4 m g smsrc4 vdd pmos_slvt l=80n nfin=4
Nmsrc5 m g smsrc5 vdd pmos_slvt l=80n nfin=4
Nmsrc6 m g smsrc6 vdd pmos_slvt l=80n nfin=4
Nmsrc7 m g smsrc7 vdd pmos_slvt l=80n nfin=4
Nmsrc8 m g smsrc8 vdd pmos_slvt l=80n nfin=4
Rref6_1 sref6_1 vss {20k*rscale}
Rref6_2 sref6_2 vss {20k*rscale}
Rref6_3 sref6_3 vss {20k*rscale}
Rref6_4 sref6_4 vss {20k*rscale}
Rref6_5 sref6_5 vss {20k*rscale}
Rref6_6 sref6_6 vss {20k*rscale}
Rref6_7 sref6_7 vss {20k*rscale}
Rref6_8 sref6_8 vss {20k*rscale}
Nref6_1 m m sref6_1 vss nmos_slvt l=80n nfin=2 $ eight diode units for the NMOS outputs
Nref6_2 m m sref6_2 vss nmos_slvt l=80n nfin=2
Nref6_3 m m sref6_3 vss nmos_slvt l=80n nfin=2
Nref6_4 m m sref6_4 vss nmos_slvt l=80n nfin=2
Nref6_5 m m sref6_5 vss nmos_slvt l=80n nfin=2
Nref6_6 m m sref6_6 vss nmos_slvt l=80n nfin=2
Nref6_7 m m sref6_7 vss nmos_slvt l=80n nfin=2
Nref6_8 m m sref6_8 vss nmos_slvt l=80n nfin=2

* m filter
* m moves with neither the band nor the supply correction, and every rail current is a copy
* of it, so the core's noise is cut here. The resistor's own noise on mf falls as
* 4kT / (R (2 pi f C)^2) above the corner, so R is large and C modest.
* The bypass is closed in PRESET, which lasts until mf has settled.
Rfilt m mf {4meg*rscale} $ corner near 2.5 kHz with Cfilt, its noise about 0.2 ps after the loop
Cfilt mf vss {16p*cscale} $ NMOS gate line, so it returns to vss
Nbypass m preset mf vss nmos_lvt l=20n nfin=4 $ a few kOhm when preset is high

* pump references
Ricp1_1 sicp1_1 vss {40k*rscale}
Ricp1_2 sicp1_2 vss {40k*rscale}
Ricp1_3 sicp1_3 vss {40k*rscale}
Ricp1_4 sicp1_4 vss {40k*rscale}
Nicp1_1 icp1 mf sicp1_1 vss nmos_slvt l=80n nfin=1 $ 10 uA in four units
Nicp1_2 icp1 mf sicp1_2 vss nmos_slvt l=80n nfin=1
Nicp1_3 icp1 mf sicp1_3 vss nmos_slvt l=80n nfin=1
Nicp1_4 icp1 mf sicp1_4 vss nmos_slvt l=80n nfin=1
Ricp2_1 sicp2_1 vss {40k*rscale}
Ricp2_2 sicp2_2 vss {40k*rscale}
Ricp2_3 sicp2_3 vss {40k*rscale}
Ricp2_4 sicp2_4 vss {40k*rscale}
Nicp2_1 icp2 mf sicp2_1 vss nmos_slvt l=80n nfin=1
Nicp2_2 icp2 mf sicp2_2 vss nmos_slvt l=80n nfin=1
Nicp2_3 icp2 mf sicp2_3 vss nmos_slvt l=80n nfin=1
Nicp2_4 icp2 mf sicp2_4 vss nmos_slvt l=80n nfin=1

* band replica held at the rail
* The replica is a band branch's stack, switch and source, and an amplifier moves vband until
* the replica's drain sits at the rail, so every source unit carries the replica's current a
* unit whatever the supply and the rail do. The replica's current noise reaches the rail times
* the mirror ratio, so it runs near four fifths of the band current at band 11.
Rvbsink1 svbsink1 vss {555.6*rscale}
Rvbsink2 svbsink2 vss {555.6*rscale}
Rvbsink3 svbsink3 vss {555.6*rscale}
Rvbsink4 svbsink4 vss {555.6*rscale}
Rvbsink5 svbsink5 vss {555.6*rscale}
Rvbsink6 svbsink6 vss {555.6*rscale}
Rvbsink7 svbsink7 vss {555.6*rscale}
Rvbsink8 svbsink8 vss {555.6*rscale}
Rvbsink9 svbsink9 vss {555.6*rscale}
Rvbsink10 svbsink10 vss {555.6*rscale}
Rvbsink11 svbsink11 vss {555.6*rscale}
Rvbsink12 svbsink12 vss {555.6*rscale}
Rvbsink13 svbsink13 vss {555.6*rscale}
Rvbsink14 svbsink14 vss {555.6*rscale}
Rvbsink15 svbsink15 vss {555.6*rscale}
Rvbsink16 svbsink16 vss {555.6*rscale}
Nvbsink1 vbrep mf svbsink1 vss nmos_slvt l=80n nfin=72 $ 2.88 mA in 16 units, mirror ratio to the rail 1.29 at band 11
Nvbsink2 vbrep mf svbsink2 vss nmos_slvt l=80n nfin=72
Nvbsink3 vbrep mf svbsink3 vss nmos_slvt l=80n nfin=72
Nvbsink4 vbrep mf svbsink4 vss nmos_slvt l=80n nfin=72
Nvbsink5 vbrep mf svbsink5 vss nmos_slvt l=80n nfin=72
Nvbsink6 vbrep mf svbsink6 vss nmos_slvt l=80n nfin=72
Nvbsink7 vbrep mf svbsink7 vss nmos_slvt l=80n nfin=72
Nvbsink8 vbrep mf svbsink8 vss nmos_slvt l=80n nfin=72
Nvbsink9 vbrep mf svbsink9 vss nmos_slvt l=80n nfin=72
Nvbsink10 vbrep mf svbsink10 vss nmos_slvt l=80n nfin=72
Nvbsink11 vbrep mf svbsink11 vss nmos_slvt l=80n nfin=72
Nvbsink12 vbrep mf svbsink12 vss nmos_slvt l=80n nfin=72
Nvbsink13 vbrep mf svbsink13 vss nmos_slvt l=80n nfin=72
Nvbsink14 vbrep mf svbsink14 vss nmos_slvt l=80n nfin=72
Nvbsink15 vbrep mf svbsink15 vss nmos_slvt l=80n nfin=72
Nvbsink16 vbrep mf svbsink16 vss nmos_slvt l=80n nfin=72
Nvbswitch vbmid vss vdd vdd pmos_lvt l=40n nfin=1120 $ on-state copy of the branch switches
Nvbsource1 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80 $ 14 units of the 80-fin source unit
Nvbsource2 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource3 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource4 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource5 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource6 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource7 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource8 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource9 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource10 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource11 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource12 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource13 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Nvbsource14 vbrep vband vbmid vdd pmos_slvt l=40n nfin=80
Rvbtail svbtail vss {833*rscale}
Nvbtail vbtail mf svbtail vss nmos_slvt l=80n nfin=48 $ 120 uA
Nvbin1 vbd vbrep vbtail vss nmos_slvt l=40n nfin=48 $ input pair, vbrep above the rail raises vband
Nvbin2 vband iband vbtail vss nmos_slvt l=40n nfin=48 $ input pair, senses the rail
Nvbld vbd vbd vdd vdd pmos_slvt l=40n nfin=48 $ mirror load
Nvblo vband vbd vdd vdd pmos_slvt l=40n nfin=48 $ mirror load, output
Cvband vband vdd {12p*cscale} $ PMOS gate line, so it returns to VDD; sets the amplifier's dominant pole

* cell replica held at the rail, 22.5 uA more replica current a band step
* The cell current grows by half its band-0 value every three bands, so the step stays near
* 16 MHz at 4 GHz at the corners' locked bands.
Rvcsink1 svcsink1 vss {2222*rscale}
Rvcsink2 svcsink2 vss {2222*rscale}
Rvcsink3 svcsink3 vss {2222*rscale}
Rvcsink4 svcsink4 vss {2222*rscale}
Nvcsink1 vcrep mf svcsink1 vss nmos_slvt l=80n nfin=18 $ 180 uA at band 0, eighteen cell currents
Nvcsink2 vcrep mf svcsink2 vss nmos_slvt l=80n nfin=18
Nvcsink3 vcrep mf svcsink3 vss nmos_slvt l=80n nfin=18
Nvcsink4 vcrep mf svcsink4 vss nmos_slvt l=80n nfin=18
Nvcbit0 vcrep mf vcs0 vss nmos_slvt l=80n nfin=9 $ 22.5 uA, one band step
Rvcbit0 vcs0 vcr0 {4444*rscale}
Nvcsw0 vcr0 band0 vss vss nmos_lvt l=40n nfin=18 $ switch, far into triode when on
Nvcbit1 vcrep mf vcs1 vss nmos_slvt l=80n nfin=18
Rvcbit1 vcs1 vcr1 {2222*rscale}
Nvcsw1 vcr1 band1 vss vss nmos_lvt l=40n nfin=36
Nvcbit2 vcrep mf vcs2 vss nmos_slvt l=80n nfin=36
Rvcbit2 vcs2 vcr2 {1111*rscale}
Nvcsw2 vcr2 band2 vss vss nmos_lvt l=40n nfin=72
Nvcbit3 vcrep mf vcs3 vss nmos_slvt l=80n nfin=72
Rvcbit3 vcs3 vcr3 {555.6*rscale}
Nvcsw3 vcr3 band3 vss vss nmos_lvt l=40n nfin=144
Nvcswitch vcmid vss vdd vdd pmos_lvt l=40n nfin=432 $ on-state copy of eighteen cell switches
Nvcsource1 vcrep vcell vcmid vdd pmos_slvt l=40n nfin=36 $ eighteen cell sources in four units
Nvcsource2 vcrep vcell vcmid vdd pmos_slvt l=40n nfin=36
Nvcsource3 vcrep vcell vcmid vdd pmos_slvt l=40n nfin=36
Nvcsource4 vcrep vcell vcmid vdd pmos_slvt l=40n nfin=36
Rvctail svctail vss {3.33k*rscale}
Nvctail vctail mf svctail vss nmos_slvt l=80n nfin=12 $ 30 uA
Nvcin1 vcd vcrep vctail vss nmos_slvt l=40n nfin=12 $ input pair, vcrep above the rail raises vcell
Nvcin2 vcell iband vctail vss nmos_slvt l=40n nfin=12 $ input pair, senses the rail
Nvcld vcd vcd vdd vdd pmos_slvt l=40n nfin=12 $ mirror load
Nvclo vcell vcd vdd vdd pmos_slvt l=40n nfin=12 $ mirror load, output
Cvcell vcell vdd {2p*cscale} $ PMOS gate line, so it returns to VDD; sets the amplifier's dominant pole

* band code inverters
Nbandinv0p bandb0 band0 vdd vdd pmos_rvt l=20n nfin=1 $ static, minimum size
Nbandinv0n bandb0 band0 vss vss nmos_rvt l=20n nfin=1
Nbandinv1p bandb1 band1 vdd vdd pmos_rvt l=20n nfin=1
Nbandinv1n bandb1 band1 vss vss nmos_rvt l=20n nfin=1
Nbandinv2p bandb2 band2 vdd vdd pmos_rvt l=20n nfin=1
Nbandinv2n bandb2 band2 vss vss nmos_rvt l=20n nfin=1
Nbandinv3p bandb3 band3 vdd vdd pmos_rvt l=20n nfin=1
Nbandinv3n bandb3 band3 vss vss nmos_rvt l=20n nfin=1

* base branch, band 0 at code 0
Nbaseswitch bmid0 vss vdd vdd pmos_lvt l=40n nfin=560 $ on-state switch, as in the replica
Nbasesource1 iband vband bmid0 vdd pmos_slvt l=40n nfin=80 $ seven units put band 0 at 3.33 GHz at ff, 0.735 V and 125 C, 7 % under 3.6 GHz for the mismatch spread
Nbasesource2 iband vband bmid0 vdd pmos_slvt l=40n nfin=80
Nbasesource3 iband vband bmid0 vdd pmos_slvt l=40n nfin=80
Nbasesource4 iband vband bmid0 vdd pmos_slvt l=40n nfin=80
Nbasesource5 iband vband bmid0 vdd pmos_slvt l=40n nfin=80
Nbasesource6 iband vband bmid0 vdd pmos_slvt l=40n nfin=80
Nbasesource7 iband vband bmid0 vdd pmos_slvt l=40n nfin=80

* binary band branches
Nbandswitch0 bmid1 bandb0 vdd vdd pmos_lvt l=40n nfin=80 $ one unit a step puts band 15 at 4.75 GHz at ss, 8 % over 4.4 GHz
Nbandsource0_1 iband vband bmid1 vdd pmos_slvt l=40n nfin=80
Nbandswitch1 bmid2 bandb1 vdd vdd pmos_lvt l=40n nfin=160
Nbandsource1_1 iband vband bmid2 vdd pmos_slvt l=40n nfin=80
Nbandsource1_2 iband vband bmid2 vdd pmos_slvt l=40n nfin=80
Nbandswitch2 bmid3 bandb2 vdd vdd pmos_lvt l=40n nfin=320
Nbandsource2_1 iband vband bmid3 vdd pmos_slvt l=40n nfin=80
Nbandsource2_2 iband vband bmid3 vdd pmos_slvt l=40n nfin=80
Nbandsource2_3 iband vband bmid3 vdd pmos_slvt l=40n nfin=80
Nbandsource2_4 iband vband bmid3 vdd pmos_slvt l=40n nfin=80
Nbandswitch3 bmid4 bandb3 vdd vdd pmos_lvt l=40n nfin=640
Nbandsource3_1 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_2 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_3 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_4 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_5 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_6 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_7 iband vband bmid4 vdd pmos_slvt l=40n nfin=80
Nbandsource3_8 iband vband bmid4 vdd pmos_slvt l=40n nfin=80

* wire loads
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_g g vss {0.15f*wire_scale}
Cw_m m vss {0.15f*wire_scale}
Cw_kick kick vss {0.15f*wire_scale}
Cw_vcmid vcmid vss {0.15f*wire_scale}
Cw_mf mf vss {0.15f*wire_scale}
Cw_vbrep vbrep vss {0.15f*wire_scale}
Cw_vbtail vbtail vss {0.15f*wire_scale}
Cw_vbd vbd vss {0.15f*wire_scale}
Cw_vcrep vcrep vss {0.15f*wire_scale}
Cw_vctail vctail vss {0.15f*wire_scale}
Cw_vcd vcd vss {0.15f*wire_scale}
Cw_vband vband vss {0.15f*wire_scale}
Cw_vbmid vbmid vss {0.15f*wire_scale}
Cw_vcs0 vcs0 vss {0.15f*wire_scale}
Cw_vcs1 vcs1 vss {0.15f*wire_scale}
Cw_vcs2 vcs2 vss {0.15f*wire_scale}
Cw_vcs3 vcs3 vss {0.15f*wire_scale}
Cw_vcr0 vcr0 vss {0.15f*wire_scale}
Cw_vcr1 vcr1 vss {0.15f*wire_scale}
Cw_vcr2 vcr2 vss {0.15f*wire_scale}
Cw_vcr3 vcr3 vss {0.15f*wire_scale}
Cw_bandb0 bandb0 vss {0.15f*wire_scale}
Cw_bandb1 bandb1 vss {0.15f*wire_scale}
Cw_bandb2 bandb2 vss {0.15f*wire_scale}
Cw_bandb3 bandb3 vss {0.15f*wire_scale}
Cw_bmid0 bmid0 vss {0.15f*wire_scale}
Cw_bmid1 bmid1 vss {0.15f*wire_scale}
Cw_bmid2 bmid2 vss {0.15f*wire_scale}
Cw_bmid3 bmid3 vss {0.15f*wire_scale}
Cw_bmid4 bmid4 vss {0.15f*wire_scale}
.ends bias
