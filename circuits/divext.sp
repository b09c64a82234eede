* divider range extension
* inputs ext co3 mo1 mo2 mo4 p3, outputs ci4 mi3 fb, qb4 drives the fourth cell's toggle state
.subckt divext ext co3 mo1 mo2 mo4 p3 ci4 mi3 qb4 fb vdd vss

* ext is sampled on the rise of mo2, two input periods before fb. co3 is high
* then whenever the coming word sets p2, so the sample reaches the clock gate
* through a latch that is open only while co3 is low.
* The stopped fourth cell rests at the end of its cycle with mo4 high. Its toggle
* state is preset to the coming p3, which it would otherwise have read at the
* end of the last four-cell period.

* ext register, arm = not ext on the rise of mo2
Narm_input_up arm_feed ext vdd vdd pmos_rvt l=20n nfin=1
Narm_clock_up arm_sample mo2 arm_feed vdd pmos_rvt l=20n nfin=1
Narm_input_down arm_sample ext vss vss nmos_rvt l=20n nfin=1
Narm_precharge arm_charge mo2 vdd vdd pmos_rvt l=20n nfin=1
Narm_charge_keeper arm_charge arm vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper
Narm_evaluate arm_charge arm_sample arm_foot vss nmos_rvt l=20n nfin=2 $ stack must beat the keeper
Narm_evaluate_clock arm_foot mo2 vss vss nmos_rvt l=20n nfin=2 $ stack must beat the keeper
Narm_output_up arm arm_charge vdd vdd pmos_rvt l=20n nfin=2 $ must beat the arm keeper
Narm_output_clock arm mo2 arm_output_foot vss nmos_rvt l=20n nfin=2 $ stack must beat the arm keeper
Narm_output_down arm_output_foot arm_charge vss vss nmos_rvt l=20n nfin=2 $ stack must beat the arm keeper

* keep arm static, mo2 is low for most of a cycle
Narm_invert_up arm_b arm vdd vdd pmos_rvt l=20n nfin=1
Narm_invert_down arm_b arm vss vss nmos_rvt l=20n nfin=1
Narm_keeper_up arm arm_b vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper
Narm_keeper_down arm arm_b vss vss nmos_rvt l=40n nfin=1 $ weak keeper

* run latch, follows arm while co3 is low
Nco3_invert_up co3_b co3 vdd vdd pmos_rvt l=20n nfin=1
Nco3_invert_down co3_b co3 vss vss nmos_rvt l=20n nfin=1
Nrun_latch_up_data run_latch_up arm vdd vdd pmos_rvt l=20n nfin=2 $ stack must beat the run keeper
Nrun_latch_up_clock run_b co3 run_latch_up vdd pmos_rvt l=20n nfin=2 $ stack must beat the run keeper
Nrun_latch_down_clock run_b co3_b run_latch_down vss nmos_rvt l=20n nfin=2 $ stack must beat the run keeper
Nrun_latch_down_data run_latch_down arm vss vss nmos_rvt l=20n nfin=2 $ stack must beat the run keeper
Nrun_invert_up run run_b vdd vdd pmos_rvt l=20n nfin=1
Nrun_invert_down run run_b vss vss nmos_rvt l=20n nfin=1
Nrun_keeper_up run_b run vdd vdd pmos_rvt l=40n nfin=1 $ weak keeper
Nrun_keeper_down run_b run vss vss nmos_rvt l=40n nfin=1 $ weak keeper

* clock gate, ci4 = co3 and run
Ngate_co3_up gate_b co3 vdd vdd pmos_rvt l=20n nfin=2 $ sharp ci4 edge
Ngate_run_up gate_b run vdd vdd pmos_rvt l=20n nfin=2 $ sharp ci4 edge
Ngate_co3_down gate_b co3 gate_foot vss nmos_rvt l=20n nfin=2 $ sharp ci4 edge from a stack
Ngate_run_down gate_foot run vss vss nmos_rvt l=20n nfin=2 $ sharp ci4 edge from a stack
Ngate_output_up ci4 gate_b vdd vdd pmos_rvt l=20n nfin=3 $ drives the fourth cell clock
Ngate_output_down ci4 gate_b vss vss nmos_rvt l=20n nfin=3 $ drives the fourth cell clock

* mod into the third cell, mi3 = mo4 or not run
Nmod_mo4_down mod_b mo4 vss vss nmos_rvt l=20n nfin=1
Nmod_run_up mod_b run_b mod_up vdd pmos_rvt l=20n nfin=1
Nmod_mo4_up mod_up mo4 vdd vdd pmos_rvt l=20n nfin=1
Nmod_run_down mod_b run_b vss vss nmos_rvt l=20n nfin=1
Nmod_output_up mi3 mod_b vdd vdd pmos_rvt l=20n nfin=1
Nmod_output_down mi3 mod_b vss vss nmos_rvt l=20n nfin=1

* preset of the stopped cell, qb4 = not p3 while arm is low
Npreset_up_data preset_up p3 vdd vdd pmos_rvt l=20n nfin=2 $ stack must beat the cell's qb keeper
Npreset_up_enable qb4 arm preset_up vdd pmos_rvt l=20n nfin=2 $ stack must beat the cell's qb keeper
Npreset_down_enable qb4 arm_b preset_down vss nmos_rvt l=20n nfin=2 $ stack must beat the cell's qb keeper
Npreset_down_data preset_down p3 vss vss nmos_rvt l=20n nfin=2 $ stack must beat the cell's qb keeper

* output, fb = not mo1
Nfb_up fb mo1 vdd vdd pmos_rvt l=20n nfin=4 $ drives the PFD and div_clk
Nfb_down fb mo1 vss vss nmos_rvt l=20n nfin=4 $ drives the PFD and div_clk

* local wires
Cw_arm_feed arm_feed vss {0.15f*wire_scale}
Cw_arm_sample arm_sample vss {0.15f*wire_scale}
Cw_arm_charge arm_charge vss {0.15f*wire_scale}
Cw_arm_foot arm_foot vss {0.15f*wire_scale}
Cw_arm_output_foot arm_output_foot vss {0.15f*wire_scale}
Cw_arm arm vss {0.15f*wire_scale}
Cw_arm_b arm_b vss {0.15f*wire_scale}
Cw_co3_b co3_b vss {0.15f*wire_scale}
Cw_run_latch_up run_latch_up vss {0.15f*wire_scale}
Cw_run_latch_down run_latch_down vss {0.15f*wire_scale}
Cw_run_b run_b vss {0.15f*wire_scale}
Cw_run run vss {0.15f*wire_scale}
Cw_gate_b gate_b vss {0.15f*wire_scale}
Cw_gate_foot gate_foot vss {0.15f*wire_scale}
Cw_mod_b mod_b vss {0.15f*wire_scale}
Cw_mod_up mod_up vss {0.15f*wire_scale}
Cw_preset_up preset_up vss {0.15f*wire_scale}
Cw_preset_down preset_down vss {0.15f*wire_scale}
.ends divext
