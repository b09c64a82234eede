* ring and pump bias
.subckt bias band0 band1 band2 band3 preset iband vcell icp1 icp2 vdd vss

* gate-source referenced core, 10 uA
* Nref1 runs at the density where the rail current holds within 1.5 % from -40 to 125 C.
* The ring at a fixed current slows by about 4 % over that range at the slow models and
* speeds up by about 4 % at the fast ones, so a current that rose or fell with temperature
* would help one corner's hold room at the other's cost.
Nref1 b a vss vss nmos_slvt l=80n nfin=3 $ 3.3 uA a fin
Rref a vss {32k*rscale} $ 10 uA at tt, and Icp times R does not follow the resistor spread
Nref2 p b a vss nmos_slvt l=80n nfin=64 $ wide follower keeps b low, so Nref4p has headroom at 0.665 V
Nref3p p p vdd vdd pmos_slvt l=80n nfin=8 $ mirror diode
Nref4p b p vdd vdd pmos_slvt l=80n nfin=8 $ matched to Nref3p

* start-up
Rstart vdd kick {1Meg*rscale} $ under 1 uA while the core runs
Nstart1 kick a vss vss nmos_slvt l=40n nfin=2 $ pulls kick low once a is up
Nstart2 p kick a vss nmos_rvt l=40n nfin=1 $ rvt, so it is off with kick near ground

* copy of the Rref current
* The outputs mirror the PMOS side, which carries a/R, and never gate a itself, whose
* few millivolts of supply drift would be amplified exponentially.
Nref5p m p vdd vdd pmos_slvt l=80n nfin=8 $ matched to Nref3p
Nref6 m m vss vss nmos_slvt l=80n nfin=4 $ diode for the NMOS outputs

* m filter
* m moves with neither the band nor the supply correction, and every rail current is a copy
* of it at about 14 mA/V a mA, so the core's noise is cut here. The resistor's own noise on
* mf falls as 4kT / (R (2 pi f C)^2) above the corner, so R is large and C modest.
* The bypass is closed in PRESET, which lasts until mf has settled.
Rfilt m mf {4meg*rscale} $ corner near 2.5 kHz with Cfilt, its noise about 0.2 ps after the loop
Cfilt mf vss {16p*cscale} $ NMOS gate line, so it returns to vss
Nbypass m preset mf vss nmos_lvt l=20n nfin=4 $ a few kOhm when preset is high, settles mf in about 1 us

* pump references
Nicp1 icp1 mf vss vss nmos_slvt l=80n nfin=4 $ one to one with Nref6
Nicp2 icp2 mf vss vss nmos_slvt l=80n nfin=4 $ one to one with Nref6

* band replica held at the rail
* Headroom at ss_0v665_125c, band 12, rail 0.42 V: each band switch drops 36 mV and each
* source keeps 0.21 V from its drain at the rail; the replica's drain vbrep sits 7 mV below
* the rail; the amplifier's tail node is at 0.21 V, so its input pair has 0.21 V of VGS and
* its output side 0.14 V of VDS with vband at 0.35 V (0.13 V with vcell at 0.34 V at band 15).
* The replica is a band branch's stack, switch and source, and an amplifier moves vband until
* the replica's drain sits at the rail, so every source fin carries the replica's current a
* fin whatever the supply and the rail do. The replica's current noise reaches the rail times
* the mirror ratio, so it runs at three quarters of the band current at band 11, which
* keeps the bias group of the jitter estimate under 1 ps at every corner.
Nvbsink vbrep mf vss vss nmos_slvt l=80n nfin=1152 $ 2.88 mA, mirror ratio to the rail 1.33 at band 11
Nvbswitch vbmid vss vdd vdd pmos_lvt l=40n nfin=1152 $ on-state copy of the branch switch
Nvbsource vbrep vband vbmid vdd pmos_slvt l=40n nfin=1152 $ same device and density as the sources
Nvbtail vbtail mf vss vss nmos_slvt l=80n nfin=48 $ 120 uA, scaled with the replica and Cvband, so the loop keeps its poles
Nvbin1 vbd vbrep vbtail vss nmos_slvt l=40n nfin=48 $ input pair, vbrep above the rail raises vband
Nvbin2 vband iband vbtail vss nmos_slvt l=40n nfin=48 $ input pair, senses the rail
Nvbld vbd vbd vdd vdd pmos_slvt l=40n nfin=48 $ mirror load
Nvblo vband vbd vdd vdd pmos_slvt l=40n nfin=48 $ mirror load, output
Cvband vband vdd {12p*cscale} $ PMOS gate line, so it returns to VDD; sets the amplifier's dominant pole

* cell replica held at the rail, 22.5 uA more replica current a band step
* The cell current grows by half its band-0 value every three bands, so the step stays near
* 16 MHz at 4 GHz at the corners' locked bands, while band 0, where a fixed current gives the
* largest step in percent, keeps its 10 uA.
Nvcsink vcrep mf vss vss nmos_slvt l=80n nfin=72 $ 180 uA at band 0, eighteen cell currents, for its noise
Nvcbit0 vcrep mf vcs0 vss nmos_slvt l=80n nfin=9 $ 22.5 uA, one band step
Nvcsw0 vcs0 band0 vss vss nmos_lvt l=40n nfin=18 $ switch, far into triode when on
Nvcbit1 vcrep mf vcs1 vss nmos_slvt l=80n nfin=18
Nvcsw1 vcs1 band1 vss vss nmos_lvt l=40n nfin=36
Nvcbit2 vcrep mf vcs2 vss nmos_slvt l=80n nfin=36
Nvcsw2 vcs2 band2 vss vss nmos_lvt l=40n nfin=72
Nvcbit3 vcrep mf vcs3 vss nmos_slvt l=80n nfin=72
Nvcsw3 vcs3 band3 vss vss nmos_lvt l=40n nfin=144
Nvcswitch vcmid vss vdd vdd pmos_lvt l=40n nfin=432 $ on-state copy of eighteen cell switches
Nvcsource vcrep vcell vcmid vdd pmos_slvt l=40n nfin=144 $ eighteen cell sources, 180 uA at band 0
Nvctail vctail mf vss vss nmos_slvt l=80n nfin=12 $ 30 uA
Nvcin1 vcd vcrep vctail vss nmos_slvt l=40n nfin=12 $ input pair, vcrep above the rail raises vcell
Nvcin2 vcell iband vctail vss nmos_slvt l=40n nfin=12 $ input pair, senses the rail
Nvcld vcd vcd vdd vdd pmos_slvt l=40n nfin=12 $ mirror load
Nvclo vcell vcd vdd vdd pmos_slvt l=40n nfin=12 $ mirror load, output
Cvcell vcell vdd {1.5p*cscale} $ PMOS gate line, so it returns to VDD; sets the amplifier's dominant pole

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
Nbaseswitch bmid0 vss vdd vdd pmos_lvt l=40n nfin=650 $ on-state switch, as in the replica
Nbasesource iband vband bmid0 vdd pmos_slvt l=40n nfin=650 $ 1.6 mA with the prop and cell currents makes band 0 start near 3.45 GHz at ff

* binary band branches, 22 cell currents a step
Nbandswitch0 bmid1 bandb0 vdd vdd pmos_lvt l=40n nfin=64 $ same fin count as its source
Nbandsource0 iband vband bmid1 vdd pmos_slvt l=40n nfin=64 $ 160 uA, the least step that still reaches 4.4 GHz at ss
Nbandswitch1 bmid2 bandb1 vdd vdd pmos_lvt l=40n nfin=128
Nbandsource1 iband vband bmid2 vdd pmos_slvt l=40n nfin=128 $ 320 uA
Nbandswitch2 bmid3 bandb2 vdd vdd pmos_lvt l=40n nfin=256
Nbandsource2 iband vband bmid3 vdd pmos_slvt l=40n nfin=256 $ 640 uA
Nbandswitch3 bmid4 bandb3 vdd vdd pmos_lvt l=40n nfin=512
Nbandsource3 iband vband bmid4 vdd pmos_slvt l=40n nfin=512 $ 1.28 mA

* wire loads
Cw_a a vss {0.15f*wire_scale}
Cw_b b vss {0.15f*wire_scale}
Cw_p p vss {0.15f*wire_scale}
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
