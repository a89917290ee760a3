.subckt adiabatic_channel VDD VSS OUTP OUTN PH PL NH NL S1P S2P S3P S4P S1N S2N S3N S4N

* NON-OVERLAP CELLS
XLATE_PH PH PH_LATE VDD VSS nonoverlap_cell
XLATE_PL PL PL_LATE VDD VSS nonoverlap_cell
XLATE_NH NH NH_LATE VDD VSS nonoverlap_cell
XLATE_NL NL NL_LATE VDD VSS nonoverlap_cell
XLATE_S1P S1P S1P_LATE VDD VSS nonoverlap_cell
XLATE_S2P S2P S2P_LATE VDD VSS nonoverlap_cell
XLATE_S3P S3P S3P_LATE VDD VSS nonoverlap_cell
XLATE_S4P S4P S4P_LATE VDD VSS nonoverlap_cell
XLATE_S1N S1N S1N_LATE VDD VSS nonoverlap_cell
XLATE_S2N S2N S2N_LATE VDD VSS nonoverlap_cell
XLATE_S3N S3N S3N_LATE VDD VSS nonoverlap_cell
XLATE_S4N S4N S4N_LATE VDD VSS nonoverlap_cell

* HIGH SIDE
* One inverter turns each pfet on while its phase is high.
XPH_DRIVE_P PH_GATE PH_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=${high_driver_p_width_um} l=${pfet_length_um}
XPH_DRIVE_N PH_GATE PH_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${high_driver_n_width_um} l=${length_um}
XPH OUTP PH_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=${high_side_width_um} l=${pfet_length_um} nf=${high_side_fingers}
XNH_DRIVE_P NH_GATE NH_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=${high_driver_p_width_um} l=${pfet_length_um}
XNH_DRIVE_N NH_GATE NH_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${high_driver_n_width_um} l=${length_um}
XNH OUTN NH_GATE VDD VDD sky130_fd_pr__pfet_01v8 w=${high_side_width_um} l=${pfet_length_um} nf=${high_side_fingers}

* LOW SIDE
XPL_BUFFER_P PL_BAR PL_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=${low_buffer_p_width_um} l=${pfet_length_um}
XPL_BUFFER_N PL_BAR PL_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${low_buffer_n_width_um} l=${length_um}
XPL_DRIVE_P PL_GATE PL_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${low_driver_p_width_um} l=${pfet_length_um}
XPL_DRIVE_N PL_GATE PL_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${low_driver_n_width_um} l=${length_um}
XPL OUTP PL_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=${low_side_width_um} l=${length_um} nf=${low_side_fingers}
XNL_BUFFER_P NL_BAR NL_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=${low_buffer_p_width_um} l=${pfet_length_um}
XNL_BUFFER_N NL_BAR NL_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${low_buffer_n_width_um} l=${length_um}
XNL_DRIVE_P NL_GATE NL_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${low_driver_p_width_um} l=${pfet_length_um}
XNL_DRIVE_N NL_GATE NL_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${low_driver_n_width_um} l=${length_um}
XNL OUTN NL_GATE VSS VSS sky130_fd_pr__nfet_01v8 w=${low_side_width_um} l=${length_um} nf=${low_side_fingers}

* FLIPPING CAPACITORS
* Top plates first, bottom plates on VSS.
XCAPACITOR_1 TOP_1 VSS sky130_fd_pr__cap_mim_m3_1 w=${flip_capacitor_unit_um} l=${flip_capacitor_unit_um} m=${flip_capacitor_1_units}
XCAPACITOR_2 TOP_2 VSS sky130_fd_pr__cap_mim_m3_1 w=${flip_capacitor_unit_um} l=${flip_capacitor_unit_um} m=${flip_capacitor_2_units}
XCAPACITOR_3 TOP_3 VSS sky130_fd_pr__cap_mim_m3_1 w=${flip_capacitor_unit_um} l=${flip_capacitor_unit_um} m=${flip_capacitor_3_units}
XCAPACITOR_4 TOP_4 VSS sky130_fd_pr__cap_mim_m3_1 w=${flip_capacitor_unit_um} l=${flip_capacitor_unit_um} m=${flip_capacitor_4_units}

* BOOTSTRAPPED SWITCHES OF CAPACITORS 1 TO 3
XS1P TOP_1 OUTP S1P_LATE VDD VSS flip_switch
XS1N TOP_1 OUTN S1N_LATE VDD VSS flip_switch
XS2P TOP_2 OUTP S2P_LATE VDD VSS flip_switch
XS2N TOP_2 OUTN S2N_LATE VDD VSS flip_switch
XS3P TOP_3 OUTP S3P_LATE VDD VSS flip_switch
XS3N TOP_3 OUTN S3N_LATE VDD VSS flip_switch

* CAPACITOR 4, NFET SWITCHES
* Capacitor 4 stays between 0.17 and 0.33 VDD, where an nfet alone conducts.
XS4P_BUFFER_P S4P_BAR S4P_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=${last_buffer_p_width_um} l=${pfet_length_um}
XS4P_BUFFER_N S4P_BAR S4P_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${last_buffer_n_width_um} l=${length_um}
XS4P_DRIVE_P S4P_GATE S4P_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${last_driver_p_width_um} l=${pfet_length_um}
XS4P_DRIVE_N S4P_GATE S4P_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${last_driver_n_width_um} l=${length_um}
XS4P OUTP S4P_GATE TOP_4 VSS sky130_fd_pr__nfet_01v8 w=${last_switch_width_um} l=${length_um} nf=${last_switch_fingers}
XS4N_BUFFER_P S4N_BAR S4N_LATE VDD VDD sky130_fd_pr__pfet_01v8 w=${last_buffer_p_width_um} l=${pfet_length_um}
XS4N_BUFFER_N S4N_BAR S4N_LATE VSS VSS sky130_fd_pr__nfet_01v8 w=${last_buffer_n_width_um} l=${length_um}
XS4N_DRIVE_P S4N_GATE S4N_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${last_driver_p_width_um} l=${pfet_length_um}
XS4N_DRIVE_N S4N_GATE S4N_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${last_driver_n_width_um} l=${length_um}
XS4N OUTN S4N_GATE TOP_4 VSS sky130_fd_pr__nfet_01v8 w=${last_switch_width_um} l=${length_um} nf=${last_switch_fingers}

.ends
