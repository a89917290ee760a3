namespace path {::tcl::mathop ::tcl::mathfunc}

# DRAWING HELPERS

proc column {device index} {
    return [lindex [dict get $device columns] $index]
}

proc column_x {device index} {
    return [centre_x [column $device $index]]
}

proc column_bottom {device index} {
    return [lindex [column $device $index] 1]
}

proc column_top {device index} {
    return [lindex [column $device $index] 3]
}

# Columns counted from the left, the generator's drains and sources
proc even_columns {device} {
    set result {}
    for {set index 0} {$index < [llength [dict get $device columns]]} {incr index 2} {
        lappend result $index
    }
    return $result
}

proc odd_columns {device} {
    set result {}
    for {set index 1} {$index < [llength [dict get $device columns]]} {incr index 2} {
        lappend result $index
    }
    return $result
}

proc gate_pad {device} {
    return [lindex [dict get $device gate] 0]
}

proc ring_x {ring side} {
    return [centre_x [dict get $ring $side]]
}

proc ring_y {ring side} {
    return [centre_y [dict get $ring $side]]
}

proc link {x y0 y1} {
    devices::wire m2 $::link_width [list $x $y0 $x $y1]
}

proc track {y x0 x1} {
    devices::wire m3 $::track_width [list $x0 $y $x1 $y]
}

# Via1 and via2 stacked, from metal1 up to a track
proc land {x y} {
    devices::stack m1 m3 $x $y
}

# A via1 on a device column. A size change that moves the column away from
# the planned height stops the script here rather than in DRC.
proc column_via {device index y} {
    if {$y < [column_bottom $device $index] + 0.1 || $y > [column_top $device $index] - 0.1} {
        error "[dict get $device name] column $index does not reach y = $y"
    }
    devices::via via [column_x $device $index] $y
}

# Two columns of the same side joined on metal2 at one height
proc column_join {first second index y} {
    column_via $first $index $y
    column_via $second $index $y
    devices::wire m2 0.3 [list [column_x $first $index] $y [column_x $second $index] $y]
}

proc column_land {device index y} {
    column_via $device $index $y
    devices::via via2 [column_x $device $index] $y
}

# Metal1 and metal2 over a whole column, joined by one via1 strip
proc column_strap {device index} {
    set shape [column $device $index]
    lassign $shape x0 y0 x1 y1
    devices::via via [centre_x $shape] [centre_y $shape] 0.26 [- $y1 $y0 0.06]
}

# Where a column stops short of a wire's height, a metal2 stub reaches it
proc column_reach {device index y} {
    set low [+ [column_bottom $device $index] 0.25]
    set high [- [column_top $device $index] 0.25]
    set at [min [max $y $low] $high]
    column_via $device $index $at
    link [column_x $device $index] [min $at $y] [max $at $y]
}

proc union_box {devices} {
    set result [dict get [lindex $devices 0] bbox]
    foreach device $devices {
        set result [devices::union $result [dict get $device bbox]]
    }
    return $result
}

proc expand {box left bottom right top} {
    lassign $box x0 y0 x1 y1
    return [list [- $x0 $left] [- $y0 $bottom] [+ $x1 $right] [+ $y1 $top]]
}

# Gates with several fingers have their contacts at alternate ends. Straps
# join each end and a loop beside the device joins the straps. Returns the
# loop's x and the y of its two ends.
proc gate_loop {device side offset} {
    lassign [dict get $device bbox] x0 y0 x1 y1
    set middle [/ [+ $y0 $y1] 2.0]
    set lower {}
    set upper {}
    foreach pad [dict get $device gate] {
        if {[centre_y $pad] < $middle} {
            lappend lower [centre_x $pad]
            set lower_y [centre_y $pad]
        } else {
            lappend upper [centre_x $pad]
            set upper_y [centre_y $pad]
        }
    }
    if {$side eq "left"} {
        set x [- $x0 $offset]
        set lower_end [max {*}$lower]
        set upper_end [max {*}$upper]
    } else {
        set x [+ $x1 $offset]
        set lower_end [min {*}$lower]
        set upper_end [min {*}$upper]
    }
    devices::wire m1 0.23 [list $lower_end $lower_y $x $lower_y \
        $x $upper_y $upper_end $upper_y]
    return [list $x $lower_y $upper_y]
}

# A landing near a loop's end fills the notch between its pad and the strap
proc land_on_loop {loop y} {
    lassign $loop x lower_y upper_y
    land $x $y
    if {$upper_y - $y < 0.6} {
        devices::rect m1 [list [- $x 0.16] $y [+ $x 0.16] $upper_y]
    } elseif {$y - $lower_y < 0.6} {
        devices::rect m1 [list [- $x 0.16] $lower_y [+ $x 0.16] $y]
    }
}

proc strip {y xs} {
    devices::wire m2 0.3 [list [lindex $xs 0] $y [lindex $xs end] $y]
}

# ENABLE COLUMN HELPERS

proc gate_link_x {index} {
    return [lindex $::gate_links $index 0]
}

# A gate link reaches from its pads to the track of its net
proc gate_link {index y} {
    set ends [lrange [lindex $::gate_links $index] 1 end]
    set x [gate_link_x $index]
    link $x [min {*}$ends $y] [max {*}$ends $y]
    devices::via via2 $x $y
}

# Drain links join the drain columns in line and reach the output's track
proc drain_link {index y} {
    set pfet [lindex $::pfets $index]
    set nfet [lindex $::nfets $index]
    set x [column_x $pfet 0]
    set upper [+ [column_bottom $pfet 0] 0.3]
    set lower [centre_y [column $nfet 0]]
    column_via $pfet 0 $upper
    column_via $nfet 0 $lower
    link $x [min $lower $y] [max $upper $y]
    devices::via via2 $x $y
    return $x
}

proc strip_columns {y pairs {ends {}}} {
    set xs {}
    foreach {device indices} $pairs {
        foreach index $indices {
            column_via $device $index $y
            lappend xs [column_x $device $index]
        }
    }
    foreach x $ends {
        devices::via via $x $y
        lappend xs $x
    }
    strip $y $xs
}

# MAIN SWITCH HELPERS
# The cell and the bare switch both draw the main switch with these, so that
# the resistance bench finds the same contacts, straps and buses in each.

# Sizes before placing. left and right run from the device's box to the outer
# edges of the buses or the ring, whichever reach further.
proc switch_plan {} {
    global flip_switch
    set length $flip_switch(length_um)
    set options [list -w $flip_switch(switch_width_um) -l $length \
        -nf $flip_switch(switch_fingers)]
    set track_options [list -w $flip_switch(track_width_um) -l $length -botc 0]
    set shape [devices::mos_shape nfet {*}$options]
    set track_shape [devices::mos_shape nfet {*}$track_options]

    set first_x [lindex [dict get $shape columns] 0 0]
    set last_x [lindex [dict get $shape columns] end 2]
    set ring_room [+ $::loop_offset $::tracker_gap [dict get $track_shape width] \
        0.35 $devices::tap_width]
    set bus_room [- [+ $::strip_reach $::wide_space $::bus_width] $first_x]
    set right_bus [+ [- $last_x [dict get $shape width]] $::strip_reach \
        $::wide_space $::bus_width]
    return [dict create options $options track_options $track_options \
        width [dict get $shape width] track_width [dict get $track_shape width] \
        track_columns [dict get $track_shape columns] \
        left [max $ring_room $bus_room] right [max [+ 0.35 $devices::tap_width] $right_bus]]
}

# Draws the switch with its box's lower left corner at x y. The ring leaves
# room for XTRACK left of the gate loop, and tracked places XTRACK there.
# Drains are OUT and sources CAP. Every column carries metal1 and metal2 over
# its whole length, and strips of metal3 and metal4 cross the device, OUT from
# the bus on the right and CAP from the bus on the left. The buses lie over
# the ring, as close to the strips as metal3 beside wide metal3 may come.
proc draw_switch {plan x y tracked} {
    set switch [devices::nfet XSWITCH $x $y {*}[dict get $plan options]]
    lassign [dict get $switch bbox] sx0 sy0 sx1 sy1
    set column_low [column_bottom $switch 0]
    set column_high [column_top $switch 0]

    # The generator contacts alternate fingers at opposite ends below l =
    # 0.26 um and has no option for both. We keep the gate metal to the two
    # pad straps and one loop, because in the extracted cell GATE capacitance
    # costs more boost than gate resistance costs time.
    set loop [gate_loop $switch left $::loop_offset]
    lassign $loop loop_x lower_y upper_y

    # Metal1 and metal2 over every column, joined by one via1 strip
    for {set index 0} {$index < [llength [dict get $switch columns]]} {incr index} {
        column_strap $switch $index
    }

    # Strips
    set strip_pitch [expr {($column_high - $column_low - 0.06 + $::strip_gap) / $::strip_count}]
    set strip_height [- $strip_pitch $::strip_gap]
    set strip_ys {}
    for {set index 0} {$index < $::strip_count} {incr index} {
        lappend strip_ys [+ $column_low 0.03 [* $index $strip_pitch]]
    }
    set result [dict create switch $switch loop $loop]

    # XTRACK's source column lands on the lowest CAP strip and its gate pad
    # on the gate loop
    set tracker_x [- $loop_x $::tracker_gap [dict get $plan track_width]]
    set cap_strip_y0 [lindex $strip_ys 1]
    if {$tracked} {
        set source [lindex [dict get $plan track_columns] 1]
        set tracker_y [- [+ $cap_strip_y0 [/ $strip_height 2.0]] \
            [/ [+ [lindex $source 1] [lindex $source 3]] 2.0]]
        set tracker [devices::nfet XTRACK $tracker_x $tracker_y \
            {*}[dict get $plan track_options]]
        set pad [gate_pad $tracker]
        strap [centre_y $pad] [centre_x $pad] $loop_x
        dict set result tracker $tracker
    }

    set ring [devices::ptap_ring "" [list [- $tracker_x 0.35] [- $sy0 0.34] \
        [+ $sx1 0.35] [+ $upper_y 0.115 0.3]] 0.0]
    dict set result ring $ring

    # Buses on metal3 and metal4, as tall as the ring
    set first_x [lindex [dict get $switch columns] 0 0]
    set last_x [lindex [dict get $switch columns] end 2]
    set cap_bus_x1 [- $first_x $::strip_reach $::wide_space]
    set out_bus_x0 [+ $last_x $::strip_reach $::wide_space]
    set bus_y0 [lindex [dict get $ring outer] 1]
    set bus_y1 [lindex [dict get $ring outer] 3]
    set cap_bus [list [- $cap_bus_x1 $::bus_width] $bus_y0 $cap_bus_x1 $bus_y1]
    set out_bus [list $out_bus_x0 $bus_y0 [+ $out_bus_x0 $::bus_width] $bus_y1]
    foreach bus [list $cap_bus $out_bus] {
        devices::rect m3 $bus
        devices::rect m4 $bus
        devices::rect via3 [devices::grow $bus -0.1]
    }
    dict set result cap_bus $cap_bus
    dict set result out_bus $out_bus

    # Strips alternate from OUT at the bottom. Each via2 stays inside its
    # column's metal2, which is too narrow for a via2 pad of its own beside
    # the next column.
    set index 0
    foreach y0 $strip_ys {
        set y1 [+ $y0 $strip_height]
        if {$index % 2 == 0} {
            set net_columns [dict get $switch drain]
            set comb [list [- $first_x $::strip_reach] $y0 [lindex $out_bus 2] $y1]
        } else {
            set net_columns [dict get $switch source]
            set comb [list [lindex $cap_bus 0] $y0 [+ $last_x $::strip_reach] $y1]
        }
        devices::rect m3 $comb
        devices::rect m4 $comb
        devices::rect via3 [list [+ $first_x 0.1] [+ $y0 0.1] [- $last_x 0.1] [- $y1 0.1]]
        foreach shape $net_columns {
            set column_x [centre_x $shape]
            devices::rect via2 [list [- $column_x 0.14] [+ $y0 0.05] \
                [+ $column_x 0.14] [- $y1 0.05]]
        }
        incr index
    }

    # XTRACK's drain takes a via1 low down, and its source a via1 and via2
    # strip inside the CAP strip
    if {$tracked} {
        set drain_y [+ [column_bottom $tracker 0] 0.2]
        column_via $tracker 0 $drain_y
        set source_y0 [max [+ $cap_strip_y0 0.17] [+ $drain_y 0.33]]
        set source_y1 [min [+ $cap_strip_y0 $strip_height -0.05] \
            [- [column_top $tracker 1] 0.03]]
        set source_x [column_x $tracker 1]
        devices::via via $source_x [/ [+ $source_y0 $source_y1] 2.0] \
            0.26 [- $source_y1 $source_y0]
        devices::rect via2 [list [- $source_x 0.14] [+ $source_y0 0.05] \
            [+ $source_x 0.14] [- $source_y1 0.05]]
        dict set result tracker_drain_y $drain_y
    }
    return $result
}

# Via1 along the metal1 of a tap ring's side, with metal2 over it. The
# strips stop short of the corners, where two of them would merge into a
# shape that is no via.
proc ring_strap {ring side} {
    lassign [dict get $ring $side] x0 y0 x1 y1
    if {$side in {left right}} {
        devices::via via [centre_x [list $x0 $y0 $x1 $y1]] [/ [+ $y0 $y1] 2.0] \
            0.26 [- $y1 $y0 1.2]
    } else {
        devices::via via [/ [+ $x0 $x1] 2.0] [centre_y [list $x0 $y0 $x1 $y1]] \
            [- $x1 $x0 1.2] 0.26
    }
}

# A via1 strip over part of a column
proc column_span {device index y0 y1} {
    devices::via via [column_x $device $index] [/ [+ $y0 $y1] 2.0] 0.26 [- $y1 $y0]
}

# DRAWING
# Magic carries on after a failed script and exits 0. The drawing runs
# inside catch so that a failure ends Magic with status 1 for make.

if {[catch {
    source layout/devices.tcl
    source build/layout/flip_switch_sizes.tcl
    namespace import devices::centre_x devices::centre_y devices::strap devices::riser
    devices::start flip_switch

    set length $flip_switch(length_um)
    set link_width 0.32     ;# metal2 links, as wide as a via1 pad
    set track_width 0.3     ;# metal3 tracks
    set plate_track 0.6     ;# the upper track, BOOST_BOTTOM from the plates to XHOLD
    set track_pitch 0.8     ;# room for a via2 pad beside a track
    set loop_offset 0.305   ;# switch edge to its gate loop, clear of the column metal
    set tracker_gap 0.27    ;# gate loop to XTRACK's box
    set bus_width 2.0
    set strip_reach 0.1     ;# strips past the outer columns
    set strip_gap 0.3
    set strip_count 4
    set wide_space 0.4      ;# metal3 beside metal3 wider than 3 um (met3.3d)
    set supply_bar 1.0      ;# height of the VDD bar

    # CAPACITOR SHAPES

    set delay_options [list -w $flip_switch(delay_cap_side_um) -l $flip_switch(delay_cap_side_um)]
    set couple_options [list -w $flip_switch(couple_cap_side_um) -l $flip_switch(couple_cap_side_um)]
    set boost_options [list -w $flip_switch(boost_cap_side_um) -l $flip_switch(boost_cap_side_um)]
    set delay_shape [devices::mimcap_shape {*}$delay_options]
    set couple_shape [devices::mimcap_shape {*}$couple_options]
    set boost_shape [devices::mimcap_shape {*}$boost_options]

    # TRACKS
    # Metal3 tracks run left to right below the boost capacitor. The bottom one
    # takes the boost bottom plate out of the enable nfets, the others carry the
    # enable copies, HOLD, GATE and PASS_GATE. Nets that never overlap share a
    # height.

    set bottom_track 0.75
    lassign [lmap level {1 2 3 4 5 6 7} {expr {$bottom_track + $level * $track_pitch}}] \
        pass_y en_y en_bar_y en_slow_y en_bar_short_y en_bar_late_y hold_y
    set en_copy_y $pass_y
    set gate_y $en_y

    # ENABLE COLUMNS
    # Each column is a pfet above an nfet with the drain columns in line, a
    # metal2 drain link on them and a metal2 gate link to their right. Columns 5
    # and 6 make HOLD. Their pfets are the NOR's pull-up, with the series pfet
    # at HOLD in column 5 and the one at VDD in column 6, and below them are
    # XHOLD_ENABLE and XHOLD_RELEASE. Columns 7 and 8 are the pass pfet's gate
    # control, with XON and XFOLLOW below, next to the boost top well so that
    # GATE and PASS_GATE stay short. Column 9 holds XCLEAR alone.

    set pitch 1.5
    set band_x [+ [dict get $delay_shape width] 1.55]
    set nfet_bottom 1.2
    set columns {
        {XBAR_P bar_p XBAR_N bar_n}
        {XCOPY_P copy_p XCOPY_N copy_n}
        {XSHORT_P short_p XSHORT_N short_n}
        {XSLOW_P delay_p XSLOW_N delay_n}
        {XLATE_P late_p XLATE_N late_n}
        {XHOLD_PB hold_p XHOLD_ENABLE hold_enable}
        {XHOLD_PA hold_p XHOLD_RELEASE hold_release}
        {XOFF_ENABLE pass_off XON pass_on}
        {XOFF_LATE pass_off XFOLLOW pass_track}
        {{} {} XCLEAR bottom_clear}
    }

    set pfet_shape [devices::mos_shape pfet -w $flip_switch(pass_off_width_um) -l $length -topc 0]
    set nfet_shape [devices::mos_shape nfet -w $flip_switch(pass_on_width_um) -l $length -botc 0]
    set drain_offset [- [centre_x [lindex [dict get $pfet_shape columns] 0]] \
        [centre_x [lindex [dict get $nfet_shape columns] 0]]]

    set nfets {}
    foreach entry $columns {
        lassign $entry pfet_name pfet_key nfet_name nfet_key
        set x [expr {$band_x + [llength $nfets] * $pitch}]
        lappend nfets [devices::nfet $nfet_name [+ $x $drain_offset] $nfet_bottom \
            -w $flip_switch(${nfet_key}_width_um) -l $length -botc 0]
    }

    # The band is at least as tall as one of XHOLD's fingers drawn as a band
    # nfet. The supply ring above it then clears the boost top well and the
    # upper track, which the VDD bar crosses.
    set hold_finger [/ $flip_switch(bottom_hold_width_um) $flip_switch(bottom_hold_fingers)]
    set band_top [+ $nfet_bottom [dict get [devices::mos_shape nfet -w $hold_finger \
        -l $length -botc 0] height]]
    lassign [union_box $nfets] nfets_x0 nfets_y0 nfets_x1 nfets_y1
    set inverter_ring [devices::ptap_ring "" [expand [list $nfets_x0 $nfets_y0 $nfets_x1 \
        [max $nfets_y1 $band_top]] 0.35 0.79 0.75 0.35] 0.0]

    set pfet_bottom [+ [lindex [dict get $inverter_ring outer] 3] 0.3 \
        $devices::well_surround $devices::tap_width 0.35]
    set pfets {}
    foreach entry $columns {
        lassign $entry pfet_name pfet_key
        if {$pfet_name eq ""} {
            continue
        }
        set x [expr {$band_x + [llength $pfets] * $pitch}]
        set pfet_length $length
        if {$pfet_name in {XCOPY_P XSLOW_P XHOLD_PB}} {
            set pfet_length $flip_switch(off_pfet_length_um)
        }
        lappend pfets [devices::pfet $pfet_name $x $pfet_bottom \
            -w $flip_switch(${pfet_key}_width_um) -l $pfet_length -topc 0]
    }
    set supply_ring [devices::ntap_ring "" \
        [expand [union_box $pfets] 0.35 0.35 0.75 0.35] 0.0]

    # Sources to the rings
    foreach index {0 1 2 3 4} {
        set pfet [lindex $pfets $index]
        set nfet [lindex $nfets $index]
        riser [column_x $pfet 1] [- [column_top $pfet 1] 0.1] [ring_y $supply_ring top]
        riser [column_x $nfet 1] [+ [column_bottom $nfet 1] 0.1] [ring_y $inverter_ring bottom]
    }
    lassign [lrange $pfets 5 8] hold_pb hold_pa off_enable off_late
    lassign [lrange $nfets 5 9] hold_enable hold_release pass_on follow clear
    riser [column_x $off_enable 0] [- [column_top $off_enable 0] 0.1] [ring_y $supply_ring top]
    riser [column_x $hold_pa 0] [- [column_top $hold_pa 0] 0.1] [ring_y $supply_ring top]
    foreach nfet [list $hold_release $clear] {
        riser [column_x $nfet 1] [+ [column_bottom $nfet 1] 0.1] [ring_y $inverter_ring bottom]
    }

    # Gate pads are drawn out sideways to a via clear of the columns
    set gate_links {}
    foreach index {0 1 2 3 4 5 6 7 8 9} {
        set x [expr {$band_x + $index * $pitch + 1.18}]
        set ends {}
        foreach device [list [lindex $pfets $index] [lindex $nfets $index]] {
            if {$device eq "" || $device eq $hold_enable} {
                continue
            }
            set pad [gate_pad $device]
            strap [centre_y $pad] [centre_x $pad] $x
            devices::via via $x [centre_y $pad]
            lappend ends [centre_y $pad]
        }
        lappend gate_links [list $x {*}$ends]
    }

    set en_bar_x [drain_link 0 $en_bar_y]
    set en_copy_x [drain_link 1 $en_copy_y]
    set en_bar_short_x [drain_link 2 $en_bar_short_y]
    drain_link 3 $en_slow_y
    set en_bar_late_x [drain_link 4 $en_bar_late_y]
    set hold_x [drain_link 5 $hold_y]

    gate_link 0 $en_y
    gate_link 1 $en_bar_y
    gate_link 2 $en_copy_y
    gate_link 3 $en_bar_y
    gate_link 4 $en_slow_y
    gate_link 5 $en_bar_y
    gate_link 6 $en_slow_y
    gate_link 7 $en_y
    gate_link 9 $en_bar_y

    # Column 8 has EN_SLOW on the pfet and GATE on the nfet, so its link is cut
    # in two
    lassign [lindex $gate_links 8] late_gate_x late_pad_y follow_pad_y
    if {$follow_pad_y + 0.3 > $en_slow_y - 0.185} {
        error "XFOLLOW's gate pad reaches the EN_SLOW link; column 8 needs its links apart"
    }
    link $late_gate_x $en_slow_y $late_pad_y
    devices::via via2 $late_gate_x $en_slow_y
    link $late_gate_x $gate_y $follow_pad_y
    devices::via via2 $late_gate_x $gate_y

    # PASS_MID joins XOFF_ENABLE's right column to XOFF_LATE's right column on
    # metal2. The left columns of XOFF_LATE and XFOLLOW are PASS_GATE.
    column_join $off_enable $off_late 1 [- [column_top $off_late 1] 0.3]

    set pass_x [column_x $off_late 0]
    set pass_via_y [+ [column_bottom $off_late 0] 0.3]
    column_via $off_late 0 $pass_via_y
    link $pass_x $pass_y $pass_via_y
    column_land $follow 0 $pass_y
    column_land $pass_on 0 $pass_y

    # HOLD_MID joins the right columns of the NOR's pfets in the same way. HOLD
    # joins XHOLD_RELEASE's left column to column 5's drain link at its lower
    # via, which leaves room below for EN.
    column_join $hold_pa $hold_pb 1 [- [column_top $hold_pb 1] 0.3]

    set hold_low_y [centre_y [column $hold_enable 0]]
    column_via $hold_release 0 $hold_low_y
    devices::wire m2 0.3 [list [column_x $hold_enable 0] $hold_low_y \
        [column_x $hold_release 0] $hold_low_y]

    # XHOLD_ENABLE's source takes EN on metal3 from below the HOLD wire, where
    # the drain link leaves room for a via2 pad. Column 5's gate link carries
    # EN_BAR to the pfet, so the nfet's gate pad rises on metal1 above the nfets
    # and reaches column 4's drain link, which is EN_BAR_LATE.
    set enable_x [column_x $hold_enable 1]
    set enable_y [+ [column_bottom $hold_enable 1] 0.27]
    column_land $hold_enable 1 $enable_y
    devices::wire m3 $track_width [list $enable_x $enable_y $enable_x $en_y]

    set enable_pad [gate_pad $hold_enable]
    set late_x [column_x [lindex $nfets 4] 0]
    set over_y [+ [lindex [dict get $hold_enable bbox] 3] 0.45]
    devices::wire m1 0.23 [list [centre_x $enable_pad] [centre_y $enable_pad] \
        [centre_x $enable_pad] $over_y $late_x $over_y]
    devices::via via $late_x $over_y

    # Boost bottom columns reach down to the bottom track
    foreach {device index} [list $pass_on 1 $follow 1 $clear 0] {
        set x [column_x $device $index]
        riser $x [+ [column_bottom $device $index] 0.1] $bottom_track
        land $x $bottom_track
    }

    # DELAY CAPACITOR
    # The top plate leaves on metal4 over the bottom plate's strip and drops to
    # the EN_SLOW track. The bottom plate joins the nfet ring on metal3.

    set delay [devices::mimcap XDELAY 0.0 1.0 {*}$delay_options]
    lassign [dict get $delay top] top_x0 top_y0 top_x1 top_y1
    lassign [dict get $delay plate_side] side_x0 side_y0 side_x1 side_y1
    set drop_x [+ $side_x1 0.75]
    set over_y [+ [lindex [dict get $delay bottom] 3] 0.65]
    devices::wire m4 0.6 [list [/ [+ $top_x0 $top_x1] 2.0] [- $top_y1 0.3] \
        [/ [+ $top_x0 $top_x1] 2.0] $over_y $drop_x $over_y]
    devices::stack m3 m4 $drop_x $over_y
    devices::wire m3 $track_width [list $drop_x $over_y $drop_x $en_slow_y]

    set delay_ground_y [+ $side_y0 0.4]
    set delay_ground_x [ring_x $inverter_ring left]
    devices::wire m3 0.5 [list [/ [+ $side_x0 $side_x1] 2.0] $delay_ground_y \
        $delay_ground_x $delay_ground_y]
    devices::stack m1 m3 $delay_ground_x $delay_ground_y

    # BOOST TOP WELL
    # Even columns of XCHARGE and XPASS are BOOST_TOP, odd ones VDD and GATE.
    # The well keeps 1.27 um from the VDD well (nwell.2a).

    set well_x [+ [max [+ [lindex [dict get $inverter_ring outer] 2] 0.3] \
        [+ [lindex [dict get $supply_ring well] 2] 1.27]] \
        $devices::well_surround $devices::tap_width 0.7]
    set charge [devices::pfet XCHARGE $well_x $nfet_bottom \
        -w $flip_switch(top_charge_width_um) -l $length -nf $flip_switch(top_charge_fingers)]
    set pass [devices::pfet XPASS [+ [lindex [dict get $charge bbox] 2] 1.0] $nfet_bottom \
        -w $flip_switch(top_pass_width_um) -l $flip_switch(off_pfet_length_um) \
        -nf $flip_switch(top_pass_fingers)]
    set top_ring [devices::ntap_ring BOOST_TOP \
        [expand [union_box [list $charge $pass]] 0.7 0.35 0.7 0.35] 0.0]

    set charge_loop [gate_loop $charge left 0.35]
    set pass_loop [gate_loop $pass right 0.35]
    set pass_loop_x [lindex $pass_loop 0]
    land_on_loop $charge_loop $gate_y
    foreach index [odd_columns $pass] {
        column_land $pass $index $gate_y
    }

    # BOOST_TOP crosses the well on metal2 and metal3 between the GATE and
    # EN_BAR_SHORT tracks, where no other track runs, and joins the ring at
    # both sides. The boost capacitor's top plate lands on it from metal4.
    set boost_top_y0 [+ $gate_y 0.245 0.3]
    set boost_top_y1 [- $en_bar_short_y [/ $track_width 2.0] 0.3]
    set boost_top_y [/ [+ $boost_top_y0 $boost_top_y1] 2.0]
    set boost_top_height [- $boost_top_y1 $boost_top_y0]
    set boost_top_strip [list [ring_x $top_ring left] $boost_top_y0 \
        [ring_x $top_ring right] $boost_top_y1]
    devices::rect m2 $boost_top_strip
    devices::rect m3 $boost_top_strip
    devices::rect via2 [devices::grow $boost_top_strip -0.1]
    foreach device [list $charge $pass] {
        foreach index [even_columns $device] {
            devices::via via [column_x $device $index] $boost_top_y 0.26 [- $boost_top_height 0.06]
        }
    }
    foreach side {left right} {
        devices::via via [ring_x $top_ring $side] $boost_top_y 0.26 [- $boost_top_height 0.06]
    }

    # ISLAND
    # The gate pull-down stack and XHOLD share one ring. Metal2 strips join
    # columns across each device and its neighbour: STACK_UPPER on the even
    # columns of XCASCODE and XRELEASE, STACK_LOWER on the odd ones of XRELEASE
    # and XENGAGE, VSS on the even ones of XENGAGE and XHOLD. XCASCODE's odd
    # columns are GATE and XHOLD's are BOOST_BOTTOM.

    set island_x [+ [lindex [dict get $top_ring well] 2] 0.3 $devices::tap_width 0.7]
    set x $island_x
    foreach {name width_key fingers_key} {
        CASCODE stack_width_um stack_fingers
        RELEASE stack_width_um stack_fingers
        ENGAGE stack_width_um stack_fingers
        HOLD bottom_hold_width_um bottom_hold_fingers
    } {
        set device [devices::nfet X$name $x $nfet_bottom -w $flip_switch($width_key) \
            -l $length -nf $flip_switch($fingers_key)]
        set [string tolower $name] $device
        set x [+ [lindex [dict get $device bbox] 2] 1.0]
    }
    set island_ring [devices::ptap_ring "" [expand [union_box [list \
        $cascode $release $engage $hold]] 0.7 0.79 0.35 0.35] 0.0]

    set cascode_loop [gate_loop $cascode left 0.35]
    set release_loop [gate_loop $release left 0.35]
    set engage_loop [gate_loop $engage left 0.35]
    set hold_loop [gate_loop $hold left 0.35]
    land_on_loop $release_loop $en_bar_short_y
    land_on_loop $engage_loop $en_bar_late_y
    land_on_loop $hold_loop $hold_y

    set upper_y [+ $en_bar_y 0.5]
    set lower_y [+ $upper_y 0.6]
    strip_columns $upper_y [list $cascode [even_columns $cascode] $release [even_columns $release]]
    strip_columns $lower_y [list $release [odd_columns $release] $engage [odd_columns $engage]]
    strip_columns $upper_y [list $engage [even_columns $engage] $hold [even_columns $hold]] \
        [list [ring_x $island_ring right]]
    if {[llength [odd_columns $cascode]] > 1} {
        strip_columns $lower_y [list $cascode [odd_columns $cascode]]
    }
    set cascode_gate [lindex [odd_columns $cascode] 0]
    column_land $cascode $cascode_gate $gate_y

    # XHOLD's boost bottom columns reach down to the bottom track and up to the
    # upper one, whose wide part sits clear of the boost top ring
    set upper_track_y [max [+ $hold_y $track_pitch] \
        [+ [lindex [dict get $top_ring outer] 3] $plate_track [/ $track_width -2.0]]]
    set hold_bottom_columns [odd_columns $hold]
    foreach index $hold_bottom_columns {
        set y [+ [column_bottom $hold $index] 0.25]
        column_via $hold $index $y
        link [column_x $hold $index] $bottom_track $y
        devices::via via2 [column_x $hold $index] $bottom_track
        column_reach $hold $index $upper_track_y
        devices::via via2 [column_x $hold $index] $upper_track_y
    }
    set hold_right_x [column_x $hold [lindex $hold_bottom_columns end]]

    # VDD
    # A bar of metal1 and metal2 joined by via1 runs from the supply ring's
    # lower right corner over the boost top well. The VDD port is a pad on the
    # bar between the ring and XCHARGE, so that the bar makes two straps that
    # meet only at the port. The left strap feeds the logic through metal2
    # over the supply ring's top and right sides. The right strap feeds
    # XCHARGE, whose sources rise to it on metal2 from via1 strips above the
    # BOOST_TOP strip. XCHARGE drives current back into VDD while the boost
    # top rises above it, and a shared strap would lift the logic's sources
    # above the port.
    set supply_x0 [lindex [dict get $supply_ring right] 0]
    set supply_x1 [- [lindex [dict get $island_ring left] 0] 0.3]
    set supply_y0 [lindex [dict get $supply_ring bottom] 1]
    set supply_y1 [+ $supply_y0 $supply_bar]
    set supply [list $supply_x0 $supply_y0 $supply_x1 $supply_y1]
    devices::rect m1 $supply
    devices::rect m2 $supply
    devices::via via {*}[devices::centre $supply] [- $supply_x1 $supply_x0 0.06] \
        [- $supply_bar 0.06]
    ring_strap $supply_ring top
    ring_strap $supply_ring right

    # Port pad midway between the ring and XCHARGE's first riser
    set ring_edge [lindex [dict get $supply_ring outer] 2]
    set charge_edge [- [column_x $charge [lindex [odd_columns $charge] 0]] 0.25]
    set pad_x [/ [+ $ring_edge $charge_edge] 2.0]
    if {$charge_edge - $ring_edge < $supply_bar} {
        error "XCHARGE's first riser leaves no room for the VDD port beside the supply ring"
    }
    set vdd_pad [list [- $pad_x [/ $supply_bar 2.0]] $supply_y0 \
        [+ $pad_x [/ $supply_bar 2.0]] $supply_y1]

    set charge_strap_y0 [+ $boost_top_y1 0.3]
    foreach index [odd_columns $charge] {
        set x [column_x $charge $index]
        column_span $charge $index $charge_strap_y0 [- [column_top $charge $index] 0.03]
        devices::wire m2 0.5 [list $x [+ $charge_strap_y0 0.25] $x [+ $supply_y0 0.25]]
    }

    # The cascode's gate takes a plain wire from the bar. It leaves the top of
    # the gate loop on metal2, because the bar can lie above the island ring,
    # where a metal1 riser would short VDD to the ring's VSS.
    set supply_y [+ $supply_y0 0.15]
    lassign $cascode_loop cascode_loop_x cascode_lower_y cascode_upper_y
    devices::via via $cascode_loop_x $cascode_upper_y
    devices::wire m2 0.3 [list [- $supply_x1 0.15] $supply_y $cascode_loop_x $supply_y \
        $cascode_loop_x $cascode_upper_y]

    # COUPLING CAPACITOR
    # It sits above the island, its capm clear of the boost capacitor's bottom
    # plate and of the upper track by the library's plate_clearance (capm.11).
    # A narrow XHOLD leaves the island lower than the track.

    set couple_x [- [+ [dict get $boost_shape width] $devices::plate_clearance] \
        [lindex [dict get $couple_shape capacitor] 0]]
    set couple_y [max [+ [lindex [dict get $island_ring outer] 3] 0.45] \
        [- [+ $upper_track_y [/ $track_width 2.0] $devices::plate_clearance] \
            [lindex [dict get $couple_shape capacitor] 1]]]
    set couple [devices::mimcap XCOUPLE $couple_x $couple_y {*}$couple_options]

    # MAIN SWITCH
    # XTRACK sits left of the gate loop. The OUT bus ends on the island's right
    # edge, unless the CAP bus needs the switch further right to clear the
    # boost capacitor.

    set switch_plan [switch_plan]
    set boost_capm_x1 [lindex [dict get $boost_shape capacitor] 2]
    set cap_bus_low [max [+ $boost_capm_x1 $devices::plate_clearance] \
        [+ [dict get $boost_shape width] $wide_space]]
    set switch_x [max [- [lindex [dict get $island_ring outer] 2] \
        [dict get $switch_plan right] [dict get $switch_plan width]] \
        [+ $cap_bus_low [dict get $switch_plan left]]]
    set switch_y [+ [lindex [dict get $couple capacitor] 3] $devices::plate_clearance \
        $devices::tap_width 0.34]
    set drawn [draw_switch $switch_plan $switch_x $switch_y 1]
    set switch [dict get $drawn switch]
    set tracker [dict get $drawn tracker]
    set tracker_drain_y [dict get $drawn tracker_drain_y]
    set switch_ring [dict get $drawn ring]
    set cap_bus [dict get $drawn cap_bus]
    set out_bus [dict get $drawn out_bus]
    set bus_y1 [lindex $cap_bus 3]
    lassign [dict get $switch bbox] sx0 sy0 sx1 sy1
    lassign [dict get $drawn loop] left_loop_x switch_lower_y switch_upper_y

    # BOOST CAPACITOR
    # It takes the top left corner, as far clear of the upper track

    set boost_capm_y0 [lindex [dict get $boost_shape capacitor] 1]
    set boost_y [max [- [+ $upper_track_y [/ $track_width 2.0] $devices::plate_clearance] \
        $boost_capm_y0] [- $bus_y1 [dict get $boost_shape height]]]
    set boost [devices::mimcap XBOOST 0.0 $boost_y {*}$boost_options]

    # BOOST_TOP
    # Metal4 leaves the top plate downwards, passes under the bottom plate's
    # strip and lands on the strip across the boost top well.
    set boost_top_width 1.5
    set half_top [/ $boost_top_width 2.0]
    lassign [dict get $boost top] top_x0 top_y0 top_x1 top_y1
    lassign [dict get $boost bottom] strip_x0 strip_y0 strip_x1
    lassign [dict get $top_ring top] ring_x0 ring_y0 ring_x1
    set under_y [- $strip_y0 0.3 $half_top]
    set down_x [- $top_x1 $half_top]
    set landing_x [min [max [+ $strip_x1 0.3 $half_top] [+ $ring_x0 $half_top]] \
        [- $ring_x1 $half_top]]
    set boost_top_path [devices::wire m4 $boost_top_width [list $down_x [+ $top_y0 $half_top] \
        $down_x $under_y $landing_x $under_y $landing_x $boost_top_y]]
    devices::rect via3 [list [max [- $landing_x $half_top -0.1] [+ [ring_x $top_ring left] 0.1]] \
        [+ $boost_top_y0 0.1] [+ $landing_x $half_top -0.1] [- $boost_top_y1 0.1]]
    foreach piece $boost_top_path {
        foreach plate [list [dict get $couple top] [dict get $couple bottom]] {
            if {[devices::touch [devices::grow $piece 0.3] $plate]} {
                error "BOOST_TOP meets XCOUPLE on metal4; the boost capacitor is too narrow for this plan"
            }
        }
    }

    # BOOST_BOTTOM
    # Both plates come down on metal3 from their free sides to the upper track.
    # XTRACK's drain reaches the coupling capacitor's plate on metal2.
    lassign [dict get $boost plate_side] side_x0 side_y0 side_x1
    set boost_side_x [/ [+ $side_x0 $side_x1] 2.0]
    devices::wire m3 0.3 [list $boost_side_x [+ $side_y0 0.3] $boost_side_x $upper_track_y]
    lassign [dict get $couple plate_side] side_x0 side_y0 side_x1
    set couple_side_x [/ [+ $side_x0 $side_x1] 2.0]
    devices::wire m3 0.3 [list $couple_side_x [+ $side_y0 0.3] $couple_side_x $upper_track_y]

    # The upper track widens downwards only, so that the boost capacitor keeps
    # its place above it
    set half_track [/ $track_width 2.0]
    devices::rect m3 [list [- $boost_side_x $half_track] [- $upper_track_y $plate_track -$half_track] \
        [+ $hold_right_x $half_track] [+ $upper_track_y $half_track]]

    lassign [dict get $couple capacitor] capm_x0 capm_y0 capm_x1 capm_y1
    set couple_via_x [+ $capm_x1 0.4]
    set couple_via_y [/ [+ $capm_y0 $capm_y1] 2.0]
    set tracker_drain_x [column_x $tracker 0]

    # The wire is as wide as the via2 pad, so it leaves no notch beside it
    devices::wire m2 0.37 [list $tracker_drain_x $tracker_drain_y \
        $tracker_drain_x $couple_via_y $couple_via_x $couple_via_y]
    devices::via via2 $couple_via_x $couple_via_y

    # PASS_GATE
    # Metal4 from the coupling capacitor's top plate, below that capacitor and
    # its bottom plate's strip across to the pass pfet's gate loop, and down.
    lassign [dict get $couple top] top_x0 top_y0 top_x1 top_y1
    set plate_x [min [max $pass_loop_x [+ $top_x0 0.3]] [- $top_x1 0.3]]
    if {$landing_x + $half_top + 0.6 > [min $plate_x $pass_loop_x]} {
        error "BOOST_TOP and PASS_GATE meet on metal4; the boost capacitor is too narrow for this plan"
    }
    set below_y [- [lindex [dict get $couple bbox] 1] 0.65]
    devices::wire m4 0.6 [list $plate_x [+ $top_y0 0.3] $plate_x $below_y \
        $pass_loop_x $below_y $pass_loop_x $pass_y]
    devices::stack m1 m4 $pass_loop_x $pass_y

    # GATE
    # A metal2 trunk rises from the top of the cascode's gate column, clear of
    # the island's strips, straight into the switch's bottom strap. XPASS
    # reaches the same column on the GATE track. The trunk stays 0.3 um wide
    # for the same reason as the gate straps.
    set trunk_width 0.3
    set cascode_gate_x [column_x $cascode $cascode_gate]
    if {$cascode_gate_x < $left_loop_x || $cascode_gate_x > $sx1} {
        error "the GATE trunk misses the switch's bottom strap"
    }
    set trunk_y0 [+ $lower_y 0.45]
    set trunk_y1 [- [column_top $cascode $cascode_gate] 0.03]
    devices::via via $cascode_gate_x [/ [+ $trunk_y0 $trunk_y1] 2.0] 0.26 [- $trunk_y1 $trunk_y0]

    # The via hangs below the strap, because a pad centred on it would come
    # within 0.14 um of the columns above
    set landing_y [- $switch_lower_y 0.045]
    devices::wire m2 $trunk_width [list $cascode_gate_x $trunk_y0 $cascode_gate_x $landing_y]
    devices::via via $cascode_gate_x $landing_y

    # VSS
    # XHOLD's sources carry the boost bottom's current while the gate charges,
    # so the VSS port is a metal3 plate straight over them, fed by via2 strips
    # from metal2 over each source column. A bar of metal1, metal2 and metal3
    # on the island ring's right side joins the plate to a rail under the
    # bottom sides of the inverter and island rings, and climbs to the switch
    # ring. Only the port is labelled VSS.
    set right_edge [max [lindex $out_bus 2] [lindex [dict get $island_ring outer] 2]]
    set plate [list [- [lindex [dict get $hold bbox] 0] 0.1] [+ $bottom_track 0.65] \
        $right_edge [- $hold_y 0.65]]
    lassign $plate plate_x0 plate_y0 plate_x1 plate_y1
    devices::rect m3 $plate

    # The straps stop below the upper track's via pads on the next columns
    foreach index [even_columns $hold] {
        column_span $hold $index [+ [column_bottom $hold $index] 0.03] [- $upper_track_y 0.6]
        set x [column_x $hold $index]
        devices::rect via2 [list [- $x 0.14] [max [+ $plate_y0 0.11] [+ [column_bottom $hold $index] 0.05]] \
            [+ $x 0.14] [min [- $plate_y1 0.11] [- [column_top $hold $index] 0.05]]]
    }

    # The rail reaches down to the edge of the rings' implant, which bounds
    # the cell already, and up to the via2 pads on the bottom track
    set rail_y0 [- [min [lindex [dict get $inverter_ring outer] 1] \
        [lindex [dict get $island_ring outer] 1]] 0.125]
    set rail_m1_y1 [max [lindex [dict get $inverter_ring bottom] 3] \
        [lindex [dict get $island_ring bottom] 3]]
    if {$rail_m1_y1 + 0.14 > [lindex [dict get $top_ring bottom] 1]} {
        error "the VSS rail's metal1 reaches the boost top ring"
    }
    set rail_x0 [lindex [dict get $inverter_ring outer] 0]
    set bar_x0 [+ $hold_right_x 0.35]
    devices::rect m1 [list $rail_x0 $rail_y0 $bar_x0 $rail_m1_y1]
    devices::rect m2 [list $rail_x0 $rail_y0 $bar_x0 [- $bottom_track 0.33]]
    devices::via via [/ [+ $rail_x0 $bar_x0 -0.2] 2.0] [/ [+ $rail_y0 $rail_m1_y1] 2.0] \
        [- $bar_x0 $rail_x0 0.4] [- $rail_m1_y1 $rail_y0 0.06]

    # The bar keeps clear of XHOLD's last BOOST_BOTTOM column and its via2
    # pads, and the switch ring's lower right corner joins it
    set corner_y1 [lindex [dict get $switch_ring bottom] 3]
    set corner [list [lindex [dict get $switch_ring right] 0] \
        [- [lindex [dict get $switch_ring bottom] 1] 0.5] $right_edge $corner_y1]
    set bar [list $bar_x0 $rail_y0 $right_edge $corner_y1]
    foreach piece [list $bar $corner] {
        devices::rect m1 $piece
        devices::rect m2 $piece
        devices::via via {*}[devices::centre $piece] \
            [- [lindex $piece 2] [lindex $piece 0] 0.06] [- [lindex $piece 3] [lindex $piece 1] 0.06]
    }
    set bar_m3 [list [+ $hold_right_x 0.65] $rail_y0 $right_edge \
        [lindex [dict get $island_ring outer] 3]]
    devices::via via2 {*}[devices::centre $bar_m3] \
        [- [lindex $bar_m3 2] [lindex $bar_m3 0] 0.21] [- [lindex $bar_m3 3] [lindex $bar_m3 1] 0.21]

    # TRACKS

    track $bottom_track [column_x $pass_on 1] $hold_right_x
    track $pass_y $en_copy_x [gate_link_x 2]
    track $pass_y [column_x $pass_on 0] $pass_loop_x
    track $en_y [- $band_x 0.6] [gate_link_x 7]
    track $gate_y $late_gate_x $cascode_gate_x
    track $en_bar_y $en_bar_x [gate_link_x 9]
    track $en_slow_y $drop_x $late_gate_x
    track $en_bar_short_y $en_bar_short_x [lindex $release_loop 0]
    track $en_bar_late_y $en_bar_late_x [lindex $engage_loop 0]
    track $hold_y $hold_x [lindex $hold_loop 0]

    # PORTS

    devices::port CAP m3 $cap_bus inout signal
    devices::port OUT m3 $out_bus inout signal
    devices::port EN m3 [list [- $band_x 0.6] [- $en_y 0.15] [+ $band_x 0.4] [+ $en_y 0.15]] \
        input signal
    devices::port VDD m2 $vdd_pad inout power
    devices::port VSS m3 $plate inout ground

    # VIEWS

    puts "drc errors: [devices::drc_errors]"
    select top cell
    puts "cell box: [devices::get_box]"
    devices::write_gds build/gds/flip_switch.gds
    devices::write_lef build/lef/flip_switch.lef

    # BARE SWITCH
    # The resistance bench's reference is the main switch as drawn above, with
    # its strips, buses and ring and a label on the gate loop, and nothing
    # else. D and S are the whole buses, as OUT and CAP are in the cell, so
    # that the two carry the same contact and bus resistance.

    devices::start flip_switch_bare
    set bare [draw_switch $switch_plan [dict get $switch_plan left] \
        [+ 0.34 $devices::tap_width] 0]
    lassign [dict get $bare loop] loop_x loop_y0 loop_y1
    devices::port D m3 [dict get $bare out_bus] inout signal
    devices::port G m1 [list [- $loop_x 0.115] $loop_y0 [+ $loop_x 0.115] $loop_y1] \
        input signal
    devices::port S m3 [dict get $bare cap_bus] inout signal
    devices::port B m1 [dict get $bare ring bottom] inout ground

    puts "drc errors: [devices::drc_errors]"
    select top cell
    puts "cell box: [devices::get_box]"
    devices::write_gds build/gds/flip_switch_bare.gds

} problem]} {
    puts stderr "flip_switch: $problem"
    exit 1
}
quit -noprompt
