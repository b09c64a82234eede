* phase frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss

* ref flip-flop
* Every stack node has a path to a rail in reset, so the operating point holds at -40 C.
* The stack nodes are lifted by NMOS followers, because a PMOS that pinned yu_b at vdd
* under an on Nnr2 stopped the transient with time-step failures at -40 C.
Npr1 xu_a ref vdd vdd pmos_rvt l=20n nfin=2 $ precharge of xu while ref is low
Npr2 xu rst xu_a vdd pmos_rvt l=20n nfin=2 $ opens the precharge during reset
Nnr1 xu rst vss vss nmos_slvt l=20n nfin=2 $ clears xu on reset
Npr3 yu xu vdd vdd pmos_slvt l=20n nfin=3 $ restores yu on reset, slvt for the overlap
Nnr2 yu ref yu_b vss nmos_rvt l=20n nfin=2 $ stack that fires on the ref edge
Nnr3 yu_b xu vss vss nmos_rvt l=20n nfin=2 $ armed by the precharged xu
Nnr6 vdd rst yu_b vss nmos_rvt l=20n nfin=1 $ lifts yu_b in reset, minimum size
Npr7 xu_a rst_b vdd vdd pmos_rvt l=20n nfin=1 $ holds xu_a high in reset, minimum size
Npr4 upi yu vdd vdd pmos_rvt l=20n nfin=2 $ internal up
Nnr4 upi yu vss vss nmos_rvt l=20n nfin=2 $ internal up
* Keep yu static through a whole reference period, because leakage at 125 C can fire a floating yu.
Npr5 yu upi vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper, loses to the stack
Nnr5 yu upi vss vss nmos_rvt l=40n nfin=1 $ weak keeper, loses to Npr3

* fb flip-flop
Npf1 xd_a fb vdd vdd pmos_rvt l=20n nfin=2 $ precharge of xd while fb is low
Npf2 xd rst xd_a vdd pmos_rvt l=20n nfin=2 $ opens the precharge during reset
Nnf1 xd rst vss vss nmos_slvt l=20n nfin=2 $ clears xd on reset
Npf3 yd xd vdd vdd pmos_slvt l=20n nfin=3 $ restores yd on reset, slvt for the overlap
Nnf2 yd fb yd_b vss nmos_rvt l=20n nfin=2 $ stack that fires on the fb edge
Nnf3 yd_b xd vss vss nmos_rvt l=20n nfin=2 $ armed by the precharged xd
Nnf6 vdd rst yd_b vss nmos_rvt l=20n nfin=1 $ lifts yd_b in reset, minimum size
Npf7 xd_a rst_b vdd vdd pmos_rvt l=20n nfin=1 $ holds xd_a high in reset, minimum size
Npf4 dni yd vdd vdd pmos_rvt l=20n nfin=2 $ internal dn
Nnf4 dni yd vss vss nmos_rvt l=20n nfin=2 $ internal dn
Npf5 yd dni vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper, loses to the stack
Nnf5 yd dni vss vss nmos_rvt l=40n nfin=1 $ weak keeper, loses to Npf3

* reset, held while en is low
* The reset path uses slvt devices to hold the overlap near 40 ps at tt and under 55 ps at ss.
Npa1 both upi vdd vdd pmos_slvt l=20n nfin=2 $ and of up and dn, drives one gate
Npa2 both dni vdd vdd pmos_slvt l=20n nfin=2 $ and of up and dn, drives one gate
Nna1 both upi and_b vss nmos_slvt l=20n nfin=2 $ and of up and dn, drives one gate
Nna2 and_b dni vss vss nmos_slvt l=20n nfin=2 $ and of up and dn, drives one gate
Npa3 rst_a both vdd vdd pmos_slvt l=20n nfin=1 $ forces reset while en is low
Npa4 rst_a en vdd vdd pmos_slvt l=20n nfin=1 $ forces reset while en is low
Nna3 rst_a both en_b vss nmos_slvt l=20n nfin=1 $ forces reset while en is low
Nna4 en_b en vss vss nmos_slvt l=20n nfin=1 $ forces reset while en is low
Npa5 and_b dni vdd vdd pmos_rvt l=20n nfin=1 $ holds and_b high while dn is low, minimum size
Npa6 en_b en vdd vdd pmos_rvt l=20n nfin=1 $ holds en_b high while en is low, minimum size
* reset delay
Npd1 rst_b rst_a vdd vdd pmos_slvt l=20n nfin=2 $ delay stage, sized with the nand for the overlap
Nnd1 rst_b rst_a vss vss nmos_slvt l=20n nfin=2 $ delay stage, sized with the nand for the overlap
Npd2 rst rst_b vdd vdd pmos_slvt l=20n nfin=2 $ drives six reset gates
Nnd2 rst rst_b vss vss nmos_slvt l=20n nfin=2 $ drives six reset gates

* output pairs
* A pass gate ahead of the up inverter matches the extra inverter of upb, so up and upb switch together.
Npo1 upb upi vdd vdd pmos_rvt l=20n nfin=2 $ upb driver, sized with the up driver
Nno1 upb upi vss vss nmos_rvt l=20n nfin=2 $ upb driver, sized with the up driver
Npo2 yu vss yu_d vdd pmos_rvt l=20n nfin=1 $ always-on pass gate, one inverter of delay
Nno2 yu vdd yu_d vss nmos_rvt l=20n nfin=1 $ always-on pass gate, one inverter of delay
Npo3 up yu_d vdd vdd pmos_rvt l=20n nfin=2 $ up driver, full swing into the pumps
Nno3 up yu_d vss vss nmos_rvt l=20n nfin=2 $ up driver, full swing into the pumps
Npo4 dnb dni vdd vdd pmos_rvt l=20n nfin=2 $ dnb driver, sized with the dn driver
Nno4 dnb dni vss vss nmos_rvt l=20n nfin=2 $ dnb driver, sized with the dn driver
Npo5 yd vss yd_d vdd pmos_rvt l=20n nfin=1 $ always-on pass gate, one inverter of delay
Nno5 yd vdd yd_d vss nmos_rvt l=20n nfin=1 $ always-on pass gate, one inverter of delay
Npo6 dn yd_d vdd vdd pmos_rvt l=20n nfin=2 $ dn driver, full swing into the pumps
Nno6 dn yd_d vss vss nmos_rvt l=20n nfin=2 $ dn driver, full swing into the pumps

* local wires
Cw_xu xu vss {0.15f*wire_scale}
Cw_yu yu vss {0.15f*wire_scale}
Cw_upi upi vss {0.15f*wire_scale}
Cw_xd xd vss {0.15f*wire_scale}
Cw_yd yd vss {0.15f*wire_scale}
Cw_dni dni vss {0.15f*wire_scale}
Cw_both both vss {0.15f*wire_scale}
Cw_rst_a rst_a vss {0.15f*wire_scale}
Cw_rst_b rst_b vss {0.15f*wire_scale}
Cw_rst rst vss {0.15f*wire_scale}
Cw_xu_a xu_a vss {0.15f*wire_scale}
Cw_yu_b yu_b vss {0.15f*wire_scale}
Cw_xd_a xd_a vss {0.15f*wire_scale}
Cw_yd_b yd_b vss {0.15f*wire_scale}
Cw_and_b and_b vss {0.15f*wire_scale}
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_yu_d yu_d vss {0.15f*wire_scale}
Cw_yd_d yd_d vss {0.15f*wire_scale}
.ends pfd
