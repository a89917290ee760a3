set here [file dirname [file normalize [info script]]]
source [file join $here .. .. .. layout devices.tcl]
if {[info exists ::env(LAYOUT_PROBE_OUT)]} {
    set out $::env(LAYOUT_PROBE_OUT)
} else {
    set out [file join [pwd] build layout_probe]
}

devices::start layout_probe

# DEVICES

set nfet [devices::nfet XM1 0 0 -w 4 -l 0.15 -nf 2]
set pfet [devices::pfet XM2 0 8 -w 2 -l 0.15 -nf 1 -topc 0]
set cap [devices::mimcap XC1 7 0 -w 10 -l 10]

set ground_ring [devices::ptap_ring VSS [dict get $nfet bbox] 1.0]
set supply_ring [devices::ntap_ring VDD [dict get $pfet bbox] 1.0]

set inside_x -0.45      ;# metal1 between the devices and their rings
set input_x -3.0
set output_x 4.2

# NFET GATE
# Fingers shorter than 0.26 um get their gate contacts alternately below and
# above, so a metal1 loop on the left joins the two.

lassign [dict get $nfet gate] lower upper
lassign [devices::centre $lower] lower_x lower_y
lassign [devices::centre $upper] upper_x upper_y
devices::wire m1 0.23 [list $lower_x $lower_y $inside_x $lower_y \
    $inside_x $upper_y $upper_x $upper_y]
set gate_y [expr {($lower_y + $upper_y) / 2.0}]
devices::via via $inside_x $gate_y
devices::wire m2 0.3 [list $inside_x $gate_y $input_x $gate_y]

# NFET DRAIN AND SOURCE
# Drains join on metal2 above the middle and the source reaches the ring
# on metal2 below it.

lassign [dict get $nfet drain] first_drain second_drain
set drain_y 2.0
foreach column [list $first_drain $second_drain] {
    devices::via via [lindex [devices::centre $column] 0] $drain_y
}
set drain_x [lindex [devices::centre $first_drain] 0]
devices::wire m2 0.3 [list $drain_x $drain_y $output_x $drain_y]

set source_y 0.9
set source_x [lindex [devices::centre [lindex [dict get $nfet source] 0]] 0]
set ring_x [lindex [devices::centre [dict get $ground_ring right]] 0]
devices::via via $source_x $source_y
devices::via via $ring_x $source_y
devices::wire m2 0.3 [list $source_x $source_y $ring_x $source_y]

# PFET
# With no upper gate contact the supply column runs straight up to the ring

lassign [dict get $pfet columns] supply output
set supply_x [lindex [devices::centre $supply] 0]
set supply_top [lindex $supply 3]
set ring_y [lindex [devices::centre [dict get $supply_ring top]] 1]
devices::wire m1 0.23 [list $supply_x [expr {$supply_top - 0.1}] $supply_x $ring_y]

lassign [devices::centre $output] column_x column_y
devices::via via $column_x $column_y
devices::wire m2 0.3 [list $column_x $column_y $output_x $column_y]

lassign [devices::centre [lindex [dict get $pfet gate] 0]] contact_x contact_y
devices::wire m1 0.23 [list $contact_x $contact_y $inside_x $contact_y]
devices::via via $inside_x $contact_y
devices::wire m2 0.3 [list $inside_x $contact_y $input_x $contact_y]

# NETS BETWEEN DEVICES

set input_wire [devices::wire m2 0.3 [list $input_x $gate_y $input_x $contact_y]]
set output_wire [devices::wire m2 0.3 [list $output_x $drain_y $output_x $column_y]]

set plate_y 5.0
set top_x [lindex [dict get $cap top] 0]
devices::stack m2 m4 $output_x $plate_y
devices::wire m4 1.0 [list $output_x $plate_y [expr {$top_x + 0.5}] $plate_y]

# The ground wire on metal3 passes 1.34 um or more below the capacitor
# (capm.11) and joins the bottom plate on its free side.
set ground_x 1.0
set ground_y [lindex [devices::centre [dict get $ground_ring bottom]] 1]
set below_y -2.0
lassign [dict get $cap plate_side] side_x0 side_y0 side_x1
set side_x [expr {($side_x0 + $side_x1) / 2.0}]
devices::stack m1 m3 $ground_x $ground_y
devices::wire m3 0.5 [list $ground_x $ground_y $ground_x $below_y \
    $side_x $below_y $side_x [expr {$side_y0 + 0.5}]]

# PORTS

devices::port IN m2 [lindex $input_wire 0] input signal
devices::port OUT m2 [lindex $output_wire 0] output signal
devices::port VDD m1 [dict get $supply_ring top] inout power
devices::port VSS m1 [dict get $ground_ring bottom] inout ground

# VIEWS

puts "drc errors: [devices::drc_errors]"
devices::write_mag $out
devices::write_gds [file join $out layout_probe.gds]
devices::write_lef [file join $out layout_probe.lef]
quit -noprompt
