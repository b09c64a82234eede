* phase frequency detector
.subckt pfd ref fb en up upb dn dnb vdd vss
* inputs ref fb en, outputs up upb dn dnb

* ref arming latch
* arm_ref is high once ref has been low since the last reset.
* A series node that can sit between two off devices has a minimum device that ties it to a
* rail, so the operating point does not depend on leakage at -40 C.
Narm_ref_pmos1 arm_ref ref vdd vdd pmos_rvt l=20n nfin=1
Narm_ref_pmos2 arm_ref arm_ref_b vdd vdd pmos_rvt l=20n nfin=1
Narm_ref_nmos1 arm_ref ref arm_ref_stack vss nmos_rvt l=20n nfin=1
Narm_ref_nmos2 arm_ref_stack arm_ref_b vss vss nmos_rvt l=20n nfin=1
Narm_ref_tie arm_ref_stack arm_ref_b vdd vdd pmos_rvt l=20n nfin=1
Narm_ref_b_reset arm_ref_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Narm_ref_b_pmos arm_ref_b arm_ref vdd vdd pmos_rvt l=20n nfin=1
Narm_ref_b_nmos arm_ref_b arm_ref reset_foot_ref vss nmos_rvt l=20n nfin=1

* ref output latch
Nlatch_ref_reset latch_ref_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Nlatch_ref_set_pmos1 latch_ref_b ref hold_ref vdd pmos_rvt l=20n nfin=1
Nlatch_ref_set_pmos2 latch_ref_b arm_ref hold_ref vdd pmos_rvt l=20n nfin=1
Nlatch_ref_hold_pmos hold_ref latch_ref vdd vdd pmos_rvt l=20n nfin=1
Nlatch_ref_tie hold_ref latch_ref vss vss nmos_rvt l=20n nfin=1
Nlatch_ref_hold_nmos latch_ref_b latch_ref reset_foot_ref vss nmos_rvt l=20n nfin=1
Nlatch_ref_set_nmos1 latch_ref_b arm_ref set_ref_stack vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast ref edge
Nlatch_ref_set_nmos2 set_ref_stack ref reset_foot_ref vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast ref edge
Nreset_foot_ref reset_foot_ref reset_b vss vss nmos_rvt l=20n nfin=2 $ two fins, shared by the arming and output latches
Nreset_foot_ref_tie reset_foot_ref reset_b vdd vdd pmos_rvt l=20n nfin=1
Nlatch_ref_pmos latch_ref latch_ref_b vdd vdd pmos_slvt l=20n nfin=2 $ slvt so upb follows up within a few ps
Nlatch_ref_nmos latch_ref latch_ref_b vss vss nmos_slvt l=20n nfin=2 $ slvt so upb follows up within a few ps

* fb arming latch
Narm_fb_pmos1 arm_fb fb vdd vdd pmos_rvt l=20n nfin=1
Narm_fb_pmos2 arm_fb arm_fb_b vdd vdd pmos_rvt l=20n nfin=1
Narm_fb_nmos1 arm_fb fb arm_fb_stack vss nmos_rvt l=20n nfin=1
Narm_fb_nmos2 arm_fb_stack arm_fb_b vss vss nmos_rvt l=20n nfin=1
Narm_fb_tie arm_fb_stack arm_fb_b vdd vdd pmos_rvt l=20n nfin=1
Narm_fb_b_reset arm_fb_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Narm_fb_b_pmos arm_fb_b arm_fb vdd vdd pmos_rvt l=20n nfin=1
Narm_fb_b_nmos arm_fb_b arm_fb reset_foot_fb vss nmos_rvt l=20n nfin=1

* fb output latch
Nlatch_fb_reset latch_fb_b reset_b vdd vdd pmos_rvt l=20n nfin=1
Nlatch_fb_set_pmos1 latch_fb_b fb hold_fb vdd pmos_rvt l=20n nfin=1
Nlatch_fb_set_pmos2 latch_fb_b arm_fb hold_fb vdd pmos_rvt l=20n nfin=1
Nlatch_fb_hold_pmos hold_fb latch_fb vdd vdd pmos_rvt l=20n nfin=1
Nlatch_fb_tie hold_fb latch_fb vss vss nmos_rvt l=20n nfin=1
Nlatch_fb_hold_nmos latch_fb_b latch_fb reset_foot_fb vss nmos_rvt l=20n nfin=1
Nlatch_fb_set_nmos1 latch_fb_b arm_fb set_fb_stack vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast fb edge
Nlatch_fb_set_nmos2 set_fb_stack fb reset_foot_fb vss nmos_rvt l=20n nfin=2 $ set stack, two fins for a fast fb edge
Nreset_foot_fb reset_foot_fb reset_b vss vss nmos_rvt l=20n nfin=2 $ two fins, shared by the arming and output latches
Nreset_foot_fb_tie reset_foot_fb reset_b vdd vdd pmos_rvt l=20n nfin=1
Nlatch_fb_pmos latch_fb latch_fb_b vdd vdd pmos_slvt l=20n nfin=2 $ slvt so dnb follows dn within a few ps
Nlatch_fb_nmos latch_fb latch_fb_b vss vss nmos_slvt l=20n nfin=2 $ slvt so dnb follows dn within a few ps

* reset, asserted when both latches are set or en is low
* reset_gate and the slvt inverter pair after it set the overlap (38 ps at tt, 52 ps at ss).
Nen_inverter_pmos en_b en vdd vdd pmos_rvt l=20n nfin=1
Nen_inverter_nmos en_b en vss vss nmos_rvt l=20n nfin=1
Nreset_release_ref reset_release latch_ref vdd vdd pmos_rvt l=20n nfin=1
Nreset_release_fb reset_release latch_fb vdd vdd pmos_rvt l=20n nfin=1
Nreset_release_en reset_gate en_b reset_release vdd pmos_rvt l=20n nfin=1
Nreset_set_ref reset_gate latch_ref reset_stack vss nmos_slvt l=20n nfin=2 $ asserts reset, slvt for the overlap
Nreset_set_fb reset_stack latch_fb vss vss nmos_slvt l=20n nfin=2 $ asserts reset, slvt for the overlap
Nreset_stack_tie reset_stack latch_fb vdd vdd pmos_rvt l=20n nfin=1
Nreset_hold_en reset_gate en_b vss vss nmos_rvt l=20n nfin=1 $ holds reset while en is low
Nreset_delay_pmos reset_delay reset_gate vdd vdd pmos_slvt l=20n nfin=1 $ delay stage, sized for the overlap
Nreset_delay_nmos reset_delay reset_gate vss vss nmos_slvt l=20n nfin=1 $ delay stage, sized for the overlap
Nreset_driver_pmos reset_b reset_delay vdd vdd pmos_slvt l=20n nfin=2 $ drives eight reset gates
Nreset_driver_nmos reset_b reset_delay vss vss nmos_slvt l=20n nfin=2 $ drives eight reset gates

* output drivers
* up and dnb switch cp1 and cp2 and carry the load, so they are wider and must reach the rail
* within the overlap at ss. upb and dn only see wire load.
Nupb_pmos upb latch_ref vdd vdd pmos_slvt l=20n nfin=2 $ upb driver, aligned with up
Nupb_nmos upb latch_ref vss vss nmos_slvt l=20n nfin=2 $ upb driver, aligned with up
Nup_pmos up latch_ref_b vdd vdd pmos_slvt l=20n nfin=3 $ up rise into the cp1 and cp2 gates
Nup_nmos up latch_ref_b vss vss nmos_slvt l=20n nfin=2 $ up fall, sized for equal up and dnb widths
Ndnb_pmos dnb latch_fb vdd vdd pmos_slvt l=20n nfin=2 $ dnb rise, sized for equal up and dnb widths
Ndnb_nmos dnb latch_fb vss vss nmos_slvt l=20n nfin=3 $ dnb fall into the cp1 and cp2 gates
Ndn_pmos dn latch_fb_b vdd vdd pmos_rvt l=20n nfin=1 $ dn driver, slow to stay aligned with dnb
Ndn_nmos dn latch_fb_b vss vss nmos_rvt l=20n nfin=1 $ dn driver, slow to stay aligned with dnb

* local wires
Cw_arm_ref arm_ref vss {0.15f*wire_scale}
Cw_arm_ref_b arm_ref_b vss {0.15f*wire_scale}
Cw_arm_ref_stack arm_ref_stack vss {0.15f*wire_scale}
Cw_reset_foot_ref reset_foot_ref vss {0.15f*wire_scale}
Cw_latch_ref_b latch_ref_b vss {0.15f*wire_scale}
Cw_hold_ref hold_ref vss {0.15f*wire_scale}
Cw_set_ref_stack set_ref_stack vss {0.15f*wire_scale}
Cw_latch_ref latch_ref vss {0.15f*wire_scale}
Cw_arm_fb arm_fb vss {0.15f*wire_scale}
Cw_arm_fb_b arm_fb_b vss {0.15f*wire_scale}
Cw_arm_fb_stack arm_fb_stack vss {0.15f*wire_scale}
Cw_reset_foot_fb reset_foot_fb vss {0.15f*wire_scale}
Cw_latch_fb_b latch_fb_b vss {0.15f*wire_scale}
Cw_hold_fb hold_fb vss {0.15f*wire_scale}
Cw_set_fb_stack set_fb_stack vss {0.15f*wire_scale}
Cw_latch_fb latch_fb vss {0.15f*wire_scale}
Cw_en_b en_b vss {0.15f*wire_scale}
Cw_reset_release reset_release vss {0.15f*wire_scale}
Cw_reset_stack reset_stack vss {0.15f*wire_scale}
Cw_reset_gate reset_gate vss {0.15f*wire_scale}
Cw_reset_delay reset_delay vss {0.15f*wire_scale}
Cw_reset_b reset_b vss {0.15f*wire_scale}
.ends pfd
