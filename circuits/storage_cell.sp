* storage cell
.subckt storage_cell l h a b upc dncb vbp2 vbn2 plo phi vdd vss

* Storage capacitor, 196 fF plus about 4 fF of gate and b-line wire
Cs b vss {196f*cscale}

* Hold to VDD when l and h are low
Nhp1 y l vdd vdd pmos_rvt l=40n nfin=1 $ long channel keeps off-state leakage into b low when hot
Nhp2 b h y vdd pmos_rvt l=20n nfin=2 $ on while the cell is active and passes the down current, wide for headroom

* Hold to ground when l and h are high
Nhn1 b l x vss nmos_rvt l=20n nfin=2 $ on while the cell is active and passes the up current, wide for headroom
Nhn2 x h vss vss nmos_rvt l=40n nfin=1 $ long channel keeps off-state leakage out of b low when hot

* Up switch and sink mirror, two in series by two in parallel
Nup x upc sink vss nmos_rvt l=20n nfin=2 $ wide enough to leave the mirror 0.1 V at b = 0.15 V
Nsink1 sink vbn2 sinkmid vss nmos_slvt l=80n nfin=1 $ mirror unit, 2x2 averages the threshold offsets
Nsink2 sink vbn2 sinkmid vss nmos_slvt l=80n nfin=1 $ mirror unit
Nsink3 sinkmid vbn2 vss vss nmos_slvt l=80n nfin=1 $ mirror unit
Nsink4 sinkmid vbn2 vss vss nmos_slvt l=80n nfin=1 $ mirror unit

* Down switch and source mirror, two in series by two in parallel
Ndn y dncb source vdd pmos_rvt l=20n nfin=2 $ wide enough to leave the mirror 0.1 V at b = 0.55 V
Nsource1 source vbp2 sourcemid vdd pmos_slvt l=80n nfin=1 $ mirror unit, 2x2 averages the threshold offsets
Nsource2 source vbp2 sourcemid vdd pmos_slvt l=80n nfin=1 $ mirror unit
Nsource3 sourcemid vbp2 vdd vdd pmos_slvt l=80n nfin=1 $ mirror unit
Nsource4 sourcemid vbp2 vdd vdd pmos_slvt l=80n nfin=1 $ mirror unit

* Bleed toward the rail on the side of the threshold that a reports
Nbleedn b a bleedn vss nmos_rvt l=40n nfin=1 $ switch, on while b is below the threshold
Nbleedn1 bleedn vbn2 vss vss nmos_rvt l=3u nfin=1 $ rvt at the slvt mirror bias gives about 8 nA at 25 C
Nbleedp b a bleedp vdd pmos_rvt l=40n nfin=1 $ switch, on while b is above the threshold
Nbleedp1 bleedp vbp2 vdd vdd pmos_rvt l=8u nfin=1 $ rvt at the slvt mirror bias gives about 8 nA at 25 C

* Threshold inverter
Nthp a b vdd vdd pmos_rvt l=40n nfin=1 $ balanced with the NMOS for a threshold near VDD/2, long to cut crowbar current at mid-swing
Nthn a b vss vss nmos_rvt l=40n nfin=1 $ balanced with the PMOS

* Preset
Nplo b plo vss vss nmos_rvt l=20n nfin=2 $ overrides a hold PMOS pair that may start on
Nphiinvp phib phi vdd vdd pmos_rvt l=20n nfin=1 $ minimum inverter, preset is slow
Nphiinvn phib phi vss vss nmos_rvt l=20n nfin=1 $ minimum inverter
Nphi b phib vdd vdd pmos_rvt l=20n nfin=2 $ overrides a hold NMOS pair that may start on

* Local wire loads
Cw_y y vss {0.15f*wire_scale}
Cw_x x vss {0.15f*wire_scale}
Cw_sink sink vss {0.15f*wire_scale}
Cw_sinkmid sinkmid vss {0.15f*wire_scale}
Cw_source source vss {0.15f*wire_scale}
Cw_sourcemid sourcemid vss {0.15f*wire_scale}
Cw_bleedn bleedn vss {0.15f*wire_scale}
Cw_bleedp bleedp vss {0.15f*wire_scale}
Cw_a a vss {0.15f*wire_scale}
Cw_phib phib vss {0.15f*wire_scale}
.ends storage_cell
