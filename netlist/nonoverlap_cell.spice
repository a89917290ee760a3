.subckt nonoverlap_cell IN OUT VDD VSS

* RC DELAY
XRESISTOR IN SLOW VSS sky130_fd_pr__res_xhigh_po w=${resistor_width_um} l=${resistor_length_um}
XDELAY SLOW VSS sky130_fd_pr__cap_mim_m3_1 w=${delay_cap_side_um} l=${delay_cap_side_um}

* INVERTER PAIR
XSENSE_P SLOW_BAR SLOW VDD VDD sky130_fd_pr__pfet_01v8 w=${sense_p_width_um} l=${sense_length_um}
XSENSE_N SLOW_BAR SLOW VSS VSS sky130_fd_pr__nfet_01v8 w=${sense_n_width_um} l=${sense_length_um}
XRESTORE_P DELAYED SLOW_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${restore_p_width_um} l=${length_um}
XRESTORE_N DELAYED SLOW_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${restore_n_width_um} l=${length_um}

* AND WITH THE UNDELAYED INPUT
* DELAYED arrives last on a rising edge, so its nfet sits next to the output.
XGATE_PA OUT_BAR IN VDD VDD sky130_fd_pr__pfet_01v8 w=${gate_input_p_width_um} l=${length_um}
XGATE_PB OUT_BAR DELAYED VDD VDD sky130_fd_pr__pfet_01v8 w=${gate_delayed_p_width_um} l=${length_um}
XGATE_NB OUT_BAR DELAYED GATE_MID VSS sky130_fd_pr__nfet_01v8 w=${gate_n_width_um} l=${length_um}
XGATE_NA GATE_MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=${gate_n_width_um} l=${length_um}
XDRIVE_P OUT OUT_BAR VDD VDD sky130_fd_pr__pfet_01v8 w=${drive_p_width_um} l=${drive_p_length_um}
XDRIVE_N OUT OUT_BAR VSS VSS sky130_fd_pr__nfet_01v8 w=${drive_n_width_um} l=${length_um}

.ends
