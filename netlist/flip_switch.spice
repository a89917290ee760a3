.subckt flip_switch CAP OUT EN VDD VSS

* ENABLE COPIES
XBAR_P EN_BAR EN VDD VDD sky130_fd_pr__pfet_01v8 w=${bar_p_width_um} l=${length_um}
XBAR_N EN_BAR EN VSS VSS sky130_fd_pr__nfet_01v8 w=${bar_n_width_um} l=${length_um}
XSLOW_P EN_SLOW EN_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${delay_p_width_um} l=${off_pfet_length_um}
XSLOW_N EN_SLOW EN_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${delay_n_width_um} l=${length_um}
XDELAY EN_SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=${delay_cap_side_um} l=${delay_cap_side_um}
XLATE_P EN_BAR_LATE EN_SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=${late_p_width_um} l=${length_um}
XLATE_N EN_BAR_LATE EN_SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=${late_n_width_um} l=${length_um}
XCOPY_P EN_COPY EN_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${copy_p_width_um} l=${off_pfet_length_um}
XCOPY_N EN_COPY EN_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${copy_n_width_um} l=${length_um}
XSHORT_P EN_BAR_SHORT EN_COPY VDD VDD sky130_fd_pr__pfet_01v8 w=${short_p_width_um} l=${length_um}
XSHORT_N EN_BAR_SHORT EN_COPY VSS VSS sky130_fd_pr__nfet_01v8 w=${short_n_width_um} l=${length_um}

* HOLD PULSE
* XHOLD_ENABLE passes EN straight to HOLD while EN_BAR_LATE is high, so that
* XHOLD is on before XPASS opens, and the NOR's pfets finish the rise to VDD.
* XHOLD_RELEASE is weak, so that HOLD falls slowly once EN_SLOW rises and the
* boost bottom is let go while the gate finishes charging.
* EN_SLOW takes the pfet at VDD, so that the middle node sits at HOLD and not
* above VDD when EN_BAR rises at turn-off.
XHOLD_PA HOLD_MID EN_SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=${hold_p_width_um} l=${length_um}
XHOLD_PB HOLD EN_BAR HOLD_MID VDD sky130_fd_pr__pfet_01v8 w=${hold_p_width_um} l=${off_pfet_length_um}
XHOLD_ENABLE HOLD EN_BAR_LATE EN VSS sky130_fd_pr__nfet_01v8 w=${hold_enable_width_um} l=${length_um}
XHOLD_RELEASE HOLD EN_SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=${hold_release_width_um} l=${length_um}

* MAIN SWITCH
XSWITCH OUT GATE CAP VSS sky130_fd_pr__nfet_01v8 w=${switch_width_um} l=${length_um} nf=${switch_fingers}

* BOOST CAPACITOR AND ITS BOTTOM PLATE
XBOOST BOOST_TOP BOOST_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=${boost_cap_side_um} l=${boost_cap_side_um}
XTRACK BOOST_BOTTOM GATE CAP VSS sky130_fd_pr__nfet_01v8 w=${track_width_um} l=${length_um}
XCLEAR BOOST_BOTTOM EN_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${bottom_clear_width_um} l=${length_um}
XHOLD BOOST_BOTTOM HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=${bottom_hold_width_um} l=${length_um} nf=${bottom_hold_fingers}

* BOOST TOP, IN ITS OWN WELL
XCHARGE BOOST_TOP GATE VDD BOOST_TOP sky130_fd_pr__pfet_01v8 w=${top_charge_width_um} l=${length_um} nf=${top_charge_fingers}
XPASS GATE PASS_GATE BOOST_TOP BOOST_TOP sky130_fd_pr__pfet_01v8 w=${top_pass_width_um} l=${off_pfet_length_um} nf=${top_pass_fingers}

* PASS PFET GATE
XOFF_ENABLE PASS_MID EN VDD VDD sky130_fd_pr__pfet_01v8 w=${pass_off_width_um} l=${length_um}
XOFF_LATE PASS_GATE EN_SLOW PASS_MID VDD sky130_fd_pr__pfet_01v8 w=${pass_off_width_um} l=${length_um}
XON PASS_GATE EN BOOST_BOTTOM VSS sky130_fd_pr__nfet_01v8 w=${pass_on_width_um} l=${length_um}
XFOLLOW PASS_GATE GATE BOOST_BOTTOM VSS sky130_fd_pr__nfet_01v8 w=${pass_track_width_um} l=${length_um}
XCOUPLE PASS_GATE BOOST_BOTTOM sky130_fd_pr__cap_mim_m3_1 w=${couple_cap_side_um} l=${couple_cap_side_um}

* GATE PULL-DOWN STACK
XCASCODE GATE VDD STACK_UPPER VSS sky130_fd_pr__nfet_01v8 w=${stack_width_um} l=${length_um} nf=${stack_fingers}
XRELEASE STACK_UPPER EN_BAR_SHORT STACK_LOWER VSS sky130_fd_pr__nfet_01v8 w=${stack_width_um} l=${length_um} nf=${stack_fingers}
XENGAGE STACK_LOWER EN_BAR_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${stack_width_um} l=${length_um} nf=${stack_fingers}

.ends
