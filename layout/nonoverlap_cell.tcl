namespace path {::tcl::mathop ::tcl::mathfunc}

# DRAWING HELPERS

proc link {x y0 y1} {
    devices::wire m2 $::link_width [list $x $y0 $x $y1]
}

proc track {y x0 x1} {
    devices::wire m2 $::track_width [list $x0 $y $x1 $y]
}

# Fewest fingers of at most limit um that split the width on the 5 nm grid
proc finger_count {width limit} {
    set count [expr {max(1, int(ceil($width / $limit - 1e-6)))}]
    while {abs([devices::on_grid [/ $width [double $count]]] * $count - $width) > 0.0001} {
        incr count
    }
    return $count
}

# BANKS
# A bank draws one schematic device as single-finger devices side by side.
# Below l = 0.26 um the kit's generator puts the gate contacts of a
# multi-finger device at alternate ends, where they would block the source
# risers, so we keep one contact per finger on the channel side. The left
# column of each finger is its source and the right one its drain.

proc bank_plan {kind name width length} {
    set count [finger_count $width $::finger_limit($kind)]
    set finger [devices::on_grid [/ $width [double $count]]]
    set contact [expr {$kind eq "pfet" ? "-topc" : "-botc"}]
    set options [list -w $finger -l $length $contact 0]
    set shape [devices::mos_shape $kind {*}$options]
    set pitch [+ [dict get $shape width] $::finger_gap($kind)]
    set drain_x [centre_x [lindex [dict get $shape columns] 1]]
    return [dict create kind $kind name $name count $count options $options \
        shape $shape pitch $pitch drain_offset [+ [* [- $count 1] $pitch] $drain_x]]
}

# Pfet banks stand on y and nfet banks hang from it
proc place_bank {plan drain_x y} {
    set kind [dict get $plan kind]
    set count [dict get $plan count]
    set x0 [- $drain_x [dict get $plan drain_offset]]
    if {$kind eq "nfet"} {
        set y [- $y [dict get $plan shape height]]
    }
    set fingers {}
    for {set index 0} {$index < $count} {incr index} {
        set name [dict get $plan name]
        if {$count > 1} {
            append name _[+ $index 1]
        }
        lappend fingers [devices::$kind $name [+ $x0 [* $index [dict get $plan pitch]]] $y \
            {*}[dict get $plan options]]
    }

    set bank [dict create kind $kind fingers $fingers sources {} drains {} pads {} \
        bbox [dict get [lindex $fingers 0] bbox]]
    foreach finger $fingers {
        dict lappend bank sources [lindex [dict get $finger columns] 0]
        dict lappend bank drains [lindex [dict get $finger columns] 1]
        dict lappend bank pads [lindex [dict get $finger gate] 0]
        dict set bank bbox [devices::union [dict get $bank bbox] [dict get $finger bbox]]
    }
    return $bank
}

proc bank_left {bank} {
    return [lindex [dict get $bank bbox] 0]
}

proc bank_right {bank} {
    return [lindex [dict get $bank bbox] 2]
}

proc pad_y {bank} {
    return [centre_y [lindex [dict get $bank pads] 0]]
}

# Via1 on each column of a group, joined on metal2
proc column_vias {bank group {end channel}} {
    set shapes [dict get $bank $group]
    lassign [lindex $shapes 0] x0 y0 x1 y1
    set towards_top [expr {([dict get $bank kind] eq "nfet") == ($end eq "channel")}]
    if {$towards_top} {
        set y [- $y1 $::via_inset]
    } else {
        set y [+ $y0 $::via_inset]
    }
    foreach shape $shapes {
        devices::via via [centre_x $shape] $y
    }
    if {[llength $shapes] > 1} {
        devices::wire m2 $::link_width [list [centre_x [lindex $shapes 0]] $y \
            [centre_x [lindex $shapes end]] $y]
    }
    return $y
}

proc rail_risers {bank} {
    foreach shape [dict get $bank sources] {
        lassign $shape x0 y0 x1 y1
        if {[dict get $bank kind] eq "pfet"} {
            riser [centre_x $shape] [- $y1 0.1] $::vdd_rail_y0
        } else {
            riser [centre_x $shape] [+ $y0 0.1] $::vss_rail_y1
        }
    }
}

# COLUMNS
# A column is a pfet bank over an nfet bank, their last drains in line. The
# gate pads meet on a metal1 spine at the left, where the input lands.

proc draw_column {spine pfet_plan nfet_plan} {
    set drain_x [devices::on_grid [max [+ $spine $::spine_room [dict get $pfet_plan drain_offset]] \
        [+ $spine $::spine_room [dict get $nfet_plan drain_offset]]]]
    set pfet [place_bank $pfet_plan $drain_x $::pfet_bottom]
    set nfet [place_bank $nfet_plan $drain_x $::nfet_top]

    # Gate straps and spine
    foreach bank [list $pfet $nfet] {
        strap [pad_y $bank] $spine [centre_x [lindex [dict get $bank pads] end]]
    }
    riser $spine [pad_y $nfet] [pad_y $pfet]

    return [dict create spine $spine drain_x $drain_x pfet $pfet nfet $nfet \
        right [max [bank_right $pfet] [bank_right $nfet]]]
}

proc next_spine {column} {
    return [devices::on_grid [+ [dict get $column right] $::spine_gap]]
}

# DRAWING
# Magic carries on after a failed script and exits 0. The drawing runs
# inside catch so that a failure ends Magic with status 1 for make.

if {[catch {
    source layout/devices.tcl
    source build/layout/nonoverlap_cell_sizes.tcl
    namespace import devices::centre_x devices::centre_y devices::strap devices::riser
    devices::start nonoverlap_cell

    set length $nonoverlap_cell(length_um)
    set link_width 0.32     ;# metal2 links, as wide as a via1 pad
    set track_width 0.3     ;# metal2 and metal3 tracks in the channel
    set via_inset 0.2       ;# column end to the centre of its via1
    set rail_width 0.8
    set edge_margin 0.3     ;# devices to the cell's left and right edges
    set spine_room 0.3      ;# spine to the banks on its right
    set spine_gap 0.25      ;# column to the next column's spine
    set track_pitch 0.5     ;# IN below the output tracks, room for a via2 pad between
    set wide_space 0.4      ;# metal3 beside the plate, which is wider than 3 um (met3.3d)
    set well_width 0.84     ;# nwell.1
    set tap_inset 0.32      ;# implant 0.125 um past the tap and 0.19 um from the edge (psd.2, nsd.2)

    # Tallest finger of each row
    set finger_limit(pfet) 4.0
    set finger_limit(nfet) 2.0

    # A pfet's box holds 0.18 um of n-well beside its diffusion, while an
    # nfet's box is its diffusion, so only nfets need the diffusion spacing.
    set finger_gap(pfet) 0.0
    set finger_gap(nfet) 0.3

    # PLANS

    set sense_length $nonoverlap_cell(sense_length_um)
    set drive_p_length $nonoverlap_cell(drive_p_length_um)
    set plans [dict create]
    foreach {name key p_length n_length} [list \
            XSENSE sense $sense_length $sense_length \
            XRESTORE restore $length $length \
            XDRIVE drive $drive_p_length $length] {
        dict set plans ${name}_P [bank_plan pfet ${name}_P \
            $nonoverlap_cell(${key}_p_width_um) $p_length]
        dict set plans ${name}_N [bank_plan nfet ${name}_N \
            $nonoverlap_cell(${key}_n_width_um) $n_length]
    }
    foreach {suffix key} {A input B delayed} {
        dict set plans XGATE_P$suffix [bank_plan pfet XGATE_P$suffix \
            $nonoverlap_cell(gate_${key}_p_width_um) $length]
        dict set plans XGATE_N$suffix [bank_plan nfet XGATE_N$suffix \
            $nonoverlap_cell(gate_n_width_um) $length]
    }

    set delay_options [list -w $nonoverlap_cell(delay_cap_side_um) \
        -l $nonoverlap_cell(delay_cap_side_um)]
    set delay_shape [devices::mimcap_shape {*}$delay_options]
    set resistor_options [list -w $nonoverlap_cell(resistor_width_um) \
        -l $nonoverlap_cell(resistor_length_um) -turn 90 -guard 0]
    set resistor_shape [devices::xhigh_po_shape {*}$resistor_options]

    # ROWS

    set vss_rail_y1 $rail_width
    set vss_tap_y [/ $rail_width 2.0]
    set nfet_height 0.0
    set pfet_height 0.0
    dict for {name plan} $plans {
        set height [dict get $plan shape height]
        if {[dict get $plan kind] eq "nfet"} {
            set nfet_height [max $nfet_height $height]
        } else {
            set pfet_height [max $pfet_height $height]
        }
    }
    set nfet_top [devices::on_grid [+ $vss_tap_y [/ $devices::tap_width 2.0] 0.3 $nfet_height]]
    set in_y [devices::on_grid [+ $nfet_top 0.3]]
    set out_y [devices::on_grid [+ $in_y $track_pitch]]
    set pfet_bottom [devices::on_grid [+ $out_y 0.35]]

    set vdd_tap_y [+ $pfet_bottom $pfet_height 0.1 [/ $devices::tap_width 2.0]]

    # DELAY CAPACITOR
    # SLOW leaves the top plate on metal4 over the end of the bottom plate's
    # strip. Its landing on metal3 keeps 1.34 um from the capm (capm.11) and
    # 0.4 um from the plate, and it comes down to the channel on metal2.

    set capm [dict get $delay_shape capacitor]
    set slow_x [devices::on_grid [+ [lindex $capm 2] $devices::plate_clearance 0.25]]

    # The resistor lies along x under the capacitor with its right end under
    # SLOW's drop. A resistor longer than the plate moves both right.
    lassign [lindex [dict get $resistor_shape ends] 1] end_x0 end_y0 end_x1 end_y1
    set slow_via_x [- $end_x1 0.2]
    set shift [max 0.0 [- [+ $edge_margin $slow_via_x] $slow_x]]
    set slow_x [+ $slow_x $shift]
    set delay [devices::mimcap XDELAY $shift 0.0 {*}$delay_options]
    set resistor [devices::xhigh_po XRESISTOR [- $slow_x $slow_via_x] \
        [- $out_y [/ [+ $end_y0 $end_y1] 2.0]] {*}$resistor_options]
    set delay_x1 [lindex [dict get $delay bbox] 2]
    set exit_y [devices::on_grid [+ [lindex [dict get $delay bbox] 3] $wide_space 0.25]]

    set vdd_tap_y [devices::on_grid [max $vdd_tap_y [+ $exit_y 0.25 0.3 [/ $devices::tap_width 2.0]]]]
    set cell_top [devices::on_grid [+ $vdd_tap_y [/ $rail_width 2.0]]]
    set vdd_rail_y0 [- $cell_top $rail_width]

    # COLUMNS

    set in_x [devices::on_grid [+ $delay_x1 $wide_space 0.25]]
    set sense [draw_column [+ $in_x 0.4] [dict get $plans XSENSE_P] [dict get $plans XSENSE_N]]
    set restore [draw_column [next_spine $sense] [dict get $plans XRESTORE_P] \
        [dict get $plans XRESTORE_N]]
    set gate_b [draw_column [next_spine $restore] [dict get $plans XGATE_PB] \
        [dict get $plans XGATE_NB]]
    set gate_a [draw_column [next_spine $gate_b] [dict get $plans XGATE_PA] \
        [dict get $plans XGATE_NA]]
    set drive [draw_column [next_spine $gate_a] [dict get $plans XDRIVE_P] \
        [dict get $plans XDRIVE_N]]
    set cell_right [+ [dict get $drive right] $edge_margin]

    # INVERTERS

    foreach {column next} [list $sense $restore $restore $gate_b $drive {}] {
        set upper [column_vias [dict get $column pfet] drains]
        set lower [column_vias [dict get $column nfet] drains]
        link [dict get $column drain_x] $lower $upper
        rail_risers [dict get $column pfet]
        rail_risers [dict get $column nfet]
        if {$next ne ""} {
            track $out_y [dict get $column drain_x] [dict get $next spine]
            devices::via via [dict get $next spine] $out_y
        }
    }

    # NAND
    # GATE_MID is a metal2 strap low in the nfet row, under XGATE_NB's OUT_BAR
    # vias, so the gate nfets' fingers must leave room for both.
    set stack_b [dict get $gate_b nfet]
    set stack_a [dict get $gate_a nfet]
    set nfet_finger [- [lindex [dict get $stack_b drains] 0 3] [lindex [dict get $stack_b drains] 0 1]]
    if {$nfet_finger < 2 * $via_inset + $link_width + 0.14} {
        error "XGATE_NB's fingers of $nfet_finger um leave no room for both of its straps"
    }
    set middle [concat [dict get $stack_b sources] [dict get $stack_a drains]]
    set middle_y [+ [max {*}[lmap shape $middle {lindex $shape 1}]] $via_inset]
    foreach shape $middle {
        devices::via via [centre_x $shape] $middle_y
    }
    devices::wire m2 $link_width [list [centre_x [lindex $middle 0]] $middle_y \
        [centre_x [lindex $middle end]] $middle_y]
    rail_risers $stack_a

    set upper [column_vias [dict get $gate_b pfet] drains]
    set lower [column_vias $stack_b drains]
    link [dict get $gate_b drain_x] $lower $upper
    rail_risers [dict get $gate_b pfet]

    set upper [column_vias [dict get $gate_a pfet] drains]
    link [dict get $gate_a drain_x] $out_y $upper
    rail_risers [dict get $gate_a pfet]

    track $out_y [dict get $gate_b drain_x] [dict get $drive spine]
    devices::via via [dict get $drive spine] $out_y

    # SLOW
    lassign [dict get $delay top] top_x0 top_y0 top_x1 top_y1
    set plate_x [- $top_x1 0.3]
    devices::wire m4 0.4 [list $plate_x [- $top_y1 0.3] $plate_x $exit_y $slow_x $exit_y]
    devices::stack m2 m4 $slow_x $exit_y
    link $slow_x $out_y $exit_y
    devices::via via $slow_x $out_y
    track $out_y $slow_x [dict get $sense spine]
    devices::via via [dict get $sense spine] $out_y

    # IN
    # Metal2 under the capacitor, then metal3 across three columns
    lassign [lindex [dict get $resistor ends] 0] left_x0
    set left_x [+ $left_x0 0.2]
    riser $left_x $out_y $in_y
    devices::via via $left_x $in_y
    track $in_y [/ $track_width 2.0] $in_x
    devices::via via2 $in_x $in_y
    devices::wire m3 $track_width [list $in_x $in_y [dict get $gate_a spine] $in_y]
    devices::stack m1 m3 [dict get $gate_a spine] $in_y

    # SUPPLIES
    # Each rail is metal1 over a tap strip along the whole cell. The n-well
    # joins the pfets' own wells to the VDD strip. Cells in a row share the
    # rails and the n-well, which reach both edges, while the taps stop short
    # of the edges by half the implant spacing.

    set tap_x0 $tap_inset
    set tap_x1 [- $cell_right $tap_inset]
    devices::ptap_strip $tap_x0 $tap_x1 $vss_tap_y
    set vdd_strip [devices::ntap_strip $tap_x0 $tap_x1 $vdd_tap_y]
    set well_y1 [lindex [dict get $vdd_strip well] 3]
    devices::rect nwell [list 0.0 [- $well_y1 $well_width] $cell_right $well_y1]
    set vss_rail [devices::rect m1 [list 0.0 0.0 $cell_right $vss_rail_y1]]
    set vdd_rail [devices::rect m1 [list 0.0 $vdd_rail_y0 $cell_right $cell_top]]
    set pfets_x0 [bank_left [dict get $sense pfet]]
    set pfets_x1 [bank_right [dict get $drive pfet]]
    devices::rect nwell [list $pfets_x0 $pfet_bottom $pfets_x1 \
        [lindex [dict get $vdd_strip well] 1]]

    # Bottom plate to the VSS rail
    set plate_via_x [+ [lindex [dict get $delay capacitor] 2] 0.5]
    devices::stack m1 m3 $plate_via_x $vss_tap_y

    # PORTS

    devices::port IN m2 [list 0.0 [- $in_y 0.15] [+ $left_x 0.16] [+ $in_y 0.15]] input signal
    track $out_y [dict get $drive drain_x] [- $cell_right [/ $track_width 2.0]]
    devices::port OUT m2 [list [- $cell_right 0.5] [- $out_y 0.15] $cell_right [+ $out_y 0.15]] \
        output signal
    devices::port VDD m1 $vdd_rail inout power
    devices::port VSS m1 $vss_rail inout ground

    # VIEWS
    # The GDS goes out before the full DRC check, which would strip the
    # resistor's URPM implant from it.

    select top cell
    puts "cell box: [devices::get_box]"
    devices::write_gds build/gds/nonoverlap_cell.gds
    devices::write_lef build/lef/nonoverlap_cell.lef
    puts "drc errors: [devices::drc_errors]"

} problem]} {
    puts stderr "nonoverlap_cell: $problem"
    exit 1
}
quit -noprompt
