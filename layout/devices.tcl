namespace eval devices {
    namespace path {::tcl::mathop ::tcl::mathfunc}

    variable library sky130
    variable terminals [dict create]    ;# shapes read from each generated cell

    # Layer stack and the cut above each layer
    variable stack {li m1 m2 m3 m4}
    variable cuts {mcon via via2 via3}

    # Magic's via, via2 and via3 already hold the first enclosure of the cut.
    # Pads are square and no smaller than the layer's minimum area.
    variable via_rules {
        mcon {lower li upper m1 size 0.17 lower_pad 0.25 upper_pad 0.29}
        via  {lower m1 upper m2 size 0.26 lower_pad 0.32 upper_pad 0.32}
        via2 {lower m2 upper m3 size 0.28 lower_pad 0.37 upper_pad 0.49}
        via3 {lower m3 upper m4 size 0.32 lower_pad 0.49 upper_pad 0.49}
    }

    # Tap rings
    variable tap_width 0.41         ;# diffusion, 0.12 beyond the contact each side
    variable tap_contact 0.17
    variable tap_li 0.33
    variable tap_metal 0.29
    variable well_surround 0.18
    variable plate_clearance 1.34   ;# other metal3 to the MiM capacitor (capm.11)

    # The kit draws xhigh_po in five widths, each with its own generator
    variable xhigh_po_widths {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73}

    # Helpers that the cell scripts import by their short names
    namespace export centre_x centre_y strap riser
}

# COORDINATES

proc devices::on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

# Magic reports coordinates in internal units only while the units are
# internal. The body runs that way and the script's own units come back after.
proc devices::in_internal_units {body} {
    set saved [units]
    units internal
    try {
        return [uplevel 1 $body]
    } finally {
        units {*}$saved
    }
}

proc devices::to_microns {values} {
    set scale [cif scale out]
    return [lmap value $values {on_grid [* $value $scale]}]
}

proc devices::set_box {rect} {
    box values {*}[lmap value $rect {string cat [on_grid $value] um}]
}

proc devices::get_box {} {
    return [in_internal_units {to_microns [box values]}]
}

proc devices::grow {rect amount} {
    lassign $rect x0 y0 x1 y1
    return [lmap value [list [- $x0 $amount] [- $y0 $amount] \
        [+ $x1 $amount] [+ $y1 $amount]] {on_grid $value}]
}

proc devices::centre_x {shape} {
    return [lindex [centre $shape] 0]
}

proc devices::centre_y {shape} {
    return [lindex [centre $shape] 1]
}

proc devices::shift {rect x y} {
    lassign $rect x0 y0 x1 y1
    return [lmap value [list [+ $x0 $x] [+ $y0 $y] [+ $x1 $x] [+ $y1 $y]] \
        {on_grid $value}]
}

proc devices::centre {rect} {
    lassign $rect x0 y0 x1 y1
    return [list [on_grid [/ [+ $x0 $x1] 2.0]] [on_grid [/ [+ $y0 $y1] 2.0]]]
}

proc devices::area {rect} {
    lassign $rect x0 y0 x1 y1
    return [expr {($x1 - $x0) * ($y1 - $y0)}]
}

# CELL

proc devices::start {cell} {
    cellname create $cell
    load $cell
    units internal
    drc off
    select clear
    box values 0 0 0 0
}

proc devices::rect {layer rect} {
    set_box $rect
    paint $layer
    return $rect
}

# Square ends fill the corners
proc devices::wire {layer width points} {
    set half [/ $width 2.0]
    set rects {}
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x0 != $x1 && $y0 != $y1} {
            error "wire on $layer leaves the axes between $x0 $y0 and $x1 $y1"
        }
        lappend rects [rect $layer [list [- [min $x0 $x1] $half] \
            [- [min $y0 $y1] $half] [+ [max $x0 $x1] $half] \
            [+ [max $y0 $y1] $half]]]
    }
    return $rects
}

# Minimum-width metal1 along x and along y
proc devices::strap {y x0 x1} {
    wire m1 0.23 [list $x0 $y $x1 $y]
}

proc devices::riser {x y0 y1} {
    wire m1 0.23 [list $x $y0 $x $y1]
}

# Magic's label and port are called by their full names. These procedures
# hide the short names here, and Magic refuses a call to ::label.
proc devices::label {name layer rect} {
    set_box $rect
    ::magic::label $name c $layer
}

# The metal under the label is painted too, so a rect inside a wire adds
# only the port. Supplies take use power or ground for the LEF.
proc devices::port {name layer rect {class inout} {use signal}} {
    set_box $rect
    paint $layer
    ::magic::label $name c $layer
    ::magic::port make
    ::magic::port $name class $class
    ::magic::port $name use $use
    return $rect
}

# VIAS

proc devices::via {kind x y {width 0} {height 0}} {
    variable via_rules
    if {$kind eq "via1"} {set kind via}
    if {![dict exists $via_rules $kind]} {
        error "no via named $kind, only [dict keys $via_rules]"
    }
    set rule [dict get $via_rules $kind]
    set size [dict get $rule size]
    set half_width [/ [max $width $size] 2.0]
    set half_height [/ [max $height $size] 2.0]

    # Cut and pads
    set cut [list [- $x $half_width] [- $y $half_height] \
        [+ $x $half_width] [+ $y $half_height]]
    set lower [grow $cut [/ [- [dict get $rule lower_pad] $size] 2.0]]
    set upper [grow $cut [/ [- [dict get $rule upper_pad] $size] 2.0]]
    rect [dict get $rule lower] $lower
    rect [dict get $rule upper] $upper
    rect $kind $cut
    return [dict create cut [grow $cut 0] lower $lower upper $upper]
}

# Pads by layer name
proc devices::stack {from to x y} {
    variable stack
    variable cuts
    set low [lsearch $stack $from]
    set high [lsearch $stack $to]
    if {$low < 0 || $high < 0} {
        error "a stack runs between two of $stack"
    }
    if {$low > $high} {
        lassign [list $low $high] high low
    }
    set pads [dict create]
    for {set level $low} {$level < $high} {incr level} {
        set placed [via [lindex $cuts $level] $x $y]
        dict set pads [lindex $stack $level] [dict get $placed lower]
        dict set pads [lindex $stack $level+1] [dict get $placed upper]
    }
    return $pads
}

# GENERATED CELLS

proc devices::options {given defaults} {
    set result $defaults
    foreach {key value} $given {
        if {[string index $key 0] ne "-"} {
            error "expected an option, found $key"
        }
        dict set result [string range $key 1 end] $value
    }
    return $result
}

# One cell for each set of parameters, named by the kit's hash
proc devices::generate {device parameters} {
    variable library
    set parameters [magic::gencell_defaults $device $library $parameters]
    set parameters [${library}::${device}_check $parameters]
    set cell ${device}_[magic::get_gencell_hash $parameters]

    # Magic answers 0 for a missing cell and the name for a present one
    if {[cellname list exists $cell] eq "0"} {
        set made [magic::gencell_makecell ${library}::$device {*}$parameters]
        if {$made ne $cell} {
            error "the generator named the cell $made, not $cell"
        }
    }
    return $cell
}

proc devices::cell_box {cell} {
    pushstack $cell
    select top cell
    set rect [get_box]
    select clear
    popstack
    return $rect
}

# Puts the lower left corner of the cell's bounding box at x y, and returns
# where the cell's origin went.
proc devices::place {cell name x y} {
    lassign [cell_box $cell] x0 y0
    set origin_x [on_grid [- $x $x0]]
    set origin_y [on_grid [- $y $y0]]
    getcell $cell child 0 0 parent ${origin_x}um ${origin_y}um
    identify $name
    select clear
    return [list $origin_x $origin_y]
}

# Magic's orientations as getcell names them, each a map from a point in the
# cell to the same point in the parent before the shift
proc devices::turn_point {x y turn} {
    switch -- $turn {
        0 {return [list $x $y]}
        90 {return [list $y [- $x]]}
        180 {return [list [- $x] [- $y]]}
        270 {return [list [- $y] $x]}
        h {return [list [- $x] $y]}
        v {return [list $x [- $y]]}
        default {error "no orientation named $turn, only 0 90 180 270 h v"}
    }
}

proc devices::turn_rect {rect turn} {
    lassign $rect x0 y0 x1 y1
    lassign [turn_point $x0 $y0 $turn] ax ay
    lassign [turn_point $x1 $y1 $turn] bx by
    return [lmap value [list [min $ax $bx] [min $ay $by] [max $ax $bx] [max $ay $by]] \
        {on_grid $value}]
}

# Like place, for a cell in one of Magic's orientations. The lower left
# corner of the turned box goes to x y.
proc devices::place_turned {cell name x y turn} {
    if {$turn eq "0"} {
        return [place $cell $name $x $y]
    }
    lassign [turn_rect [cell_box $cell] $turn] x0 y0
    set origin_x [on_grid [- $x $x0]]
    set origin_y [on_grid [- $y $y0]]
    getcell $cell $turn child 0 0 parent ${origin_x}um ${origin_y}um
    identify $name
    select clear
    return [list $origin_x $origin_y]
}

# The selection is saved as a .mag file and read back. Magic splits metal
# around each contact, so touching pieces are joined again here. Saving the
# selection makes Magic print a harmless error about an out-of-date timestamp.
proc devices::shapes {cell layer} {
    set file [file join [temporary_folder] shapes_[pid]]
    pushstack $cell
    select top cell
    select clear
    select area $layer
    select save $file
    select clear
    popstack

    # Read the saved selection
    set channel [open $file.mag]
    set lines [split [read $channel] \n]
    close $channel
    file delete $file.mag

    # A .mag unit is 0.01 um unless a magscale line says otherwise
    set step 0.01
    set pieces {}
    set section ""
    foreach line $lines {
        switch -glob -- $line {
            "magscale *" {
                set step [expr {0.01 * [lindex $line 1] / double([lindex $line 2])}]
            }
            "<< * >>" {
                set section [lindex $line 1]
            }
            "rect *" {
                if {$section ne "checkpaint"} {
                    lappend pieces [lrange $line 1 4]
                }
            }
        }
    }

    return [lmap group [join_touching $pieces] {
        lmap value $group {on_grid [* $value $step]}
    }]
}

proc devices::temporary_folder {} {
    foreach name {TMPDIR TMP} {
        if {[info exists ::env($name)] && [file isdirectory $::env($name)]} {
            return $::env($name)
        }
    }
    return /tmp
}

proc devices::join_touching {pieces} {
    set groups {}
    foreach piece $pieces {
        set joined $piece
        set changed 1
        while {$changed} {
            set changed 0
            set apart {}
            foreach group $groups {
                if {[touch $group $joined]} {
                    set joined [union $group $joined]
                    set changed 1
                } else {
                    lappend apart $group
                }
            }
            set groups $apart
        }
        lappend groups $joined
    }
    return $groups
}

proc devices::touch {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    return [expr {$ax0 <= $bx1 && $bx0 <= $ax1 && $ay0 <= $by1 && $by0 <= $ay1}]
}

proc devices::union {first second} {
    lassign $first ax0 ay0 ax1 ay1
    lassign $second bx0 by0 bx1 by1
    return [list [min $ax0 $bx0] [min $ay0 $by0] [max $ax1 $bx1] [max $ay1 $by1]]
}

# MOSFETS

# The generator centres the gate on the cell's origin. Metal1 across y = 0
# is a source or drain column and metal1 above or below is a gate contact.
# Columns from the left are drain, source, drain and so on, as the
# generator numbers them. Metal1 near the guard ring belongs to the ring.
proc devices::mos_terminals {cell guard} {
    variable terminals
    if {[dict exists $terminals $cell]} {
        return [dict get $terminals $cell]
    }

    # Ring centre line
    set ring {}
    if {$guard} {
        pushstack $cell
        set ring [to_microns [property FIXED_BBOX]]
        popstack
    }

    # Sort metal1
    set columns {}
    set gates {}
    set ring_metal {}
    foreach shape [shapes $cell m1] {
        lassign $shape x0 y0 x1 y1
        if {$guard && [outside [grow $ring -0.3] [centre $shape]]} {
            lappend ring_metal $shape
        } elseif {$y0 < 0 && $y1 > 0} {
            lappend columns $shape
        } else {
            lappend gates $shape
        }
    }
    set columns [lsort -real -index 0 $columns]
    set gates [lsort -real -index 0 $gates]

    # Name the columns
    set drain {}
    set source {}
    set index 0
    foreach shape $columns {
        if {$index % 2 == 0} {
            lappend drain $shape
        } else {
            lappend source $shape
        }
        incr index
    }

    set result [dict create drain $drain source $source gate $gates \
        columns $columns]
    if {$guard} {
        dict set result ring [list [grow $ring 0.085] [grow $ring -0.085]]
        dict set result ring_metal $ring_metal
    }
    dict set terminals $cell $result
    return $result
}

proc devices::outside {rect point} {
    lassign $rect x0 y0 x1 y1
    lassign $point x y
    return [expr {$x < $x0 || $x > $x1 || $y < $y0 || $y > $y1}]
}

# w is the total width of all fingers, as on the schematic's line, while the
# generator takes the width of one finger. So the generator gets w / nf.
# Options other than -w, -l, -nf and -model go to the generator as they are,
# for example -guard 1 for its own ring or -topc 0 for no upper gate contact.
proc devices::mos_parameters {name options} {
    set total [dict get $options w]
    set fingers [dict get $options nf]
    if {[dict exists $options m] && [dict get $options m] != 1} {
        error "$name: draw rows as separate devices, m must be 1"
    }
    set finger [on_grid [expr {double($total) / $fingers}]]
    if {abs($finger * $fingers - $total) > 0.0001} {
        error "$name: w = $total does not split into $fingers fingers on the 5 nm grid"
    }
    set parameters [dict remove $options model w]
    dict set parameters w $finger
    dict set parameters m 1
    return $parameters
}

proc devices::mos {name x y options} {
    set model [dict get $options model]
    set parameters [mos_parameters $name $options]
    set finger [dict get $parameters w]

    # Place the cell
    set cell [generate $model $parameters]
    lassign [place $cell $name $x $y] origin_x origin_y
    set local [mos_terminals $cell [dict get $parameters guard]]

    # Terminals in the top cell
    set result [dict create name $name cell $cell finger_width $finger \
        bbox [shift [cell_box $cell] $origin_x $origin_y]]
    foreach key {drain source gate columns ring_metal} {
        if {[dict exists $local $key]} {
            dict set result $key [lmap shape [dict get $local $key] {
                shift $shape $origin_x $origin_y
            }]
        }
    }
    if {[dict exists $local ring]} {
        dict set result ring [lmap edge [dict get $local ring] {
            shift $edge $origin_x $origin_y
        }]
    }
    return $result
}

proc devices::nfet {name x y args} {
    return [mos $name $x $y [options $args \
        {model sky130_fd_pr__nfet_01v8 w 0.42 l 0.15 nf 1 guard 0}]]
}

proc devices::pfet {name x y args} {
    return [mos $name $x $y [options $args \
        {model sky130_fd_pr__pfet_01v8 w 0.42 l 0.15 nf 1 guard 0}]]
}

# A device's size and its columns relative to its lower left corner, before
# it is placed, so that rows can line up on their columns
proc devices::mos_shape {kind args} {
    set options [options $args [list model sky130_fd_pr__${kind}_01v8 \
        w 0.42 l 0.15 nf 1 guard 0]]
    set parameters [mos_parameters $kind $options]
    set cell [generate [dict get $options model] $parameters]
    lassign [cell_box $cell] x0 y0 x1 y1
    set local [mos_terminals $cell [dict get $parameters guard]]
    return [dict create width [on_grid [- $x1 $x0]] height [on_grid [- $y1 $y0]] \
        columns [lmap shape [dict get $local columns] {shift $shape [- $x0] [- $y0]}]]
}

# CAPACITORS

# The bottom plate is metal3 and the top plate metal4. The generator brings
# the bottom plate up to a metal4 strip on the right. Other metal3 may join
# the plate only in plate_side, clear of the capacitor.
proc devices::mimcap {name x y args} {
    variable plate_clearance
    set options [options $args {w 10 l 10}]
    set width [dict get $options w]
    set length [dict get $options l]
    if {$width < 2 || $length < 2 || $width > 30 || $length > 30} {
        error "$name: one MiM unit is 2 to 30 um a side, not $width by $length"
    }

    # Place the cell
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [dict merge $options {nx 1 ny 1}]]
    lassign [place $cell $name $x $y] origin_x origin_y

    # Plates
    set upper [lsort -real -decreasing -index 0 [lmap shape [shapes $cell m4] {
        list [area $shape] $shape
    }]]
    set top [lindex $upper 0 1]
    set bottom [lindex $upper 1 1]
    set plate [lindex [shapes $cell m3] 0]
    set capacitor [lindex [shapes $cell mimcap] 0]
    lassign $plate plate_x0 plate_y0 plate_x1 plate_y1
    set plate_side [list [+ [lindex $capacitor 2] $plate_clearance] \
        $plate_y0 $plate_x1 $plate_y1]

    set result [dict create name $name cell $cell \
        bbox [shift [cell_box $cell] $origin_x $origin_y]]
    foreach key {top bottom plate capacitor plate_side} {
        dict set result $key [shift [set $key] $origin_x $origin_y]
    }
    return $result
}

# A capacitor's size and its capm relative to its lower left corner, before
# it is placed
proc devices::mimcap_shape {args} {
    set options [options $args {w 10 l 10}]
    set cell [generate sky130_fd_pr__cap_mim_m3_1 [dict merge $options {nx 1 ny 1}]]
    lassign [cell_box $cell] x0 y0 x1 y1
    set capacitor [lindex [shapes $cell mimcap] 0]
    return [dict create width [on_grid [- $x1 $x0]] height [on_grid [- $y1 $y0]] \
        capacitor [shift $capacitor [- $x0] [- $y0]]]
}

# RESISTORS
# Write the GDS before running drc_errors. After Magic's full check the
# resistor's cell goes out without its URPM implant, and the GDS then reads
# back as a generic poly resistor.

# -turn takes one of Magic's orientations, so 90 lays the body along x.
# Options other than -w, -l and -turn go to the generator as they are, for
# example -guard 0 to leave out its own tap ring.
proc devices::xhigh_po_cell {name options} {
    variable xhigh_po_widths
    set width [dict get $options w]
    set suffix ""
    foreach {kit_width kit_suffix} $xhigh_po_widths {
        if {abs($width - $kit_width) < 0.0005} {
            set suffix $kit_suffix
        }
    }
    if {$suffix eq ""} {
        error "$name: xhigh_po comes only [dict keys $xhigh_po_widths] um wide, not $width"
    }
    return [generate sky130_fd_pr__res_xhigh_po_$suffix [dict remove $options turn]]
}

# The ends are the metal1 over each contact, in the cell's own coordinates
proc devices::xhigh_po_ends {cell turn} {
    set heads [shapes $cell xpc]
    set ends {}
    foreach shape [shapes $cell m1] {
        foreach head $heads {
            if {[touch $shape $head]} {
                lappend ends [turn_rect $shape $turn]
                break
            }
        }
    }
    set axis [expr {$turn in {90 270} ? 0 : 1}]
    return [lsort -real -index $axis $ends]
}

# Returns the ends, first the left or lower one
proc devices::xhigh_po {name x y args} {
    set options [options $args {w 0.35 l 0.5 turn 0}]
    set turn [dict get $options turn]
    set cell [xhigh_po_cell $name $options]
    lassign [place_turned $cell $name $x $y $turn] origin_x origin_y
    set result [dict create name $name cell $cell \
        bbox [shift [turn_rect [cell_box $cell] $turn] $origin_x $origin_y]]
    dict set result ends [lmap shape [xhigh_po_ends $cell $turn] {
        shift $shape $origin_x $origin_y
    }]
    return $result
}

# A resistor's size and its ends relative to its lower left corner, before
# it is placed
proc devices::xhigh_po_shape {args} {
    set options [options $args {w 0.35 l 0.5 turn 0}]
    set turn [dict get $options turn]
    set cell [xhigh_po_cell xhigh_po $options]
    lassign [turn_rect [cell_box $cell] $turn] x0 y0 x1 y1
    return [dict create width [on_grid [- $x1 $x0]] height [on_grid [- $y1 $y0]] \
        ends [lmap shape [xhigh_po_ends $cell $turn] {shift $shape [- $x0] [- $y0]}]]
}

# TAP RINGS

# The ring's inner edge lies space um outside the box. Returns its outer and
# inner edges and the metal1 of each side, where wires and ports land. A ring
# with net "" gets no label, so that a supply's port can be its only label
# and the extracted netlist puts the port where it is drawn.
proc devices::tap_ring {diffusion contact net around space} {
    variable tap_width
    variable tap_contact
    variable tap_li
    variable tap_metal

    set inner [grow $around $space]
    set outer [grow $inner $tap_width]
    set middle [grow $inner [/ $tap_width 2.0]]

    # Diffusion, then contact, li, mcon and metal1 on the centre line
    frame $diffusion $outer $inner
    foreach {layer width} [list $contact $tap_contact li $tap_li \
            mcon $tap_contact m1 $tap_metal] {
        set sides [frame $layer [grow $middle [/ $width 2.0]] \
            [grow $middle [/ $width -2.0]]]
    }
    if {$net ne ""} {
        label $net m1 [lindex $sides 0]
    }

    return [dict create net $net outer $outer inner $inner \
        left [lindex $sides 0] bottom [lindex $sides 1] \
        right [lindex $sides 2] top [lindex $sides 3]]
}

# Sides come back as left, bottom, right and top
proc devices::frame {layer outer inner} {
    lassign $outer ox0 oy0 ox1 oy1
    lassign $inner ix0 iy0 ix1 iy1
    set sides [list \
        [list $ox0 $oy0 $ix0 $oy1] [list $ox0 $oy0 $ox1 $iy0] \
        [list $ix1 $oy0 $ox1 $oy1] [list $ox0 $iy1 $ox1 $oy1]]
    foreach side $sides {
        rect $layer $side
    }
    return $sides
}

proc devices::ptap_ring {net around {space 0.3}} {
    return [tap_ring psd psc $net $around $space]
}

# The n-well covers the ring and all inside it
proc devices::ntap_ring {net around {space 0.3}} {
    variable well_surround
    set ring [tap_ring nsd nsc $net $around $space]
    set well [grow [dict get $ring outer] $well_surround]
    rect nwell $well
    dict set ring well $well
    return $ring
}

# TAP STRIPS

# A straight tap along x from x0 to x1, centred on y, with the layers of a
# ring's side. Returns its diffusion and its metal1.
proc devices::tap_strip {diffusion contact x0 x1 y} {
    variable tap_width
    variable tap_contact
    variable tap_li
    variable tap_metal

    set half [/ $tap_width 2.0]
    set middle [list [+ $x0 $half] $y [- $x1 $half] $y]
    set result [dict create diffusion [rect $diffusion [grow $middle $half]]]
    foreach {layer width} [list $contact $tap_contact li $tap_li \
            mcon $tap_contact m1 $tap_metal] {
        set shape [rect $layer [grow $middle [/ $width 2.0]]]
    }
    dict set result metal $shape
    return $result
}

proc devices::ptap_strip {x0 x1 y} {
    return [tap_strip psd psc $x0 $x1 $y]
}

# The n-well covers the strip
proc devices::ntap_strip {x0 x1 y} {
    variable well_surround
    set strip [tap_strip nsd nsc $x0 $x1 $y]
    dict set strip well [rect nwell [grow [dict get $strip diffusion] $well_surround]]
    return $strip
}

# CHECKS AND VIEWS

# Magic's full rules, which signoff runs beside the KLayout deck. The box
# reaches past the cell because the markers of edge shapes lie outside it.
proc devices::drc_errors {} {
    set style [drc list style]
    drc style drc(full)
    select top cell
    box grow c 10um
    drc check
    drc catchup

    # Each marker
    set count [drc list count total]
    in_internal_units {
        foreach {why boxes} [drc listall why] {
            foreach found $boxes {
                puts stderr "drc: $why at [to_microns $found]"
            }
        }
    }

    drc style $style
    select clear
    return $count
}

proc devices::write_gds {path} {
    file mkdir [file dirname $path]
    select top cell
    gds write $path
    select clear
}

proc devices::write_lef {path args} {
    file mkdir [file dirname $path]
    select top cell
    lef write $path {*}$args
    select clear
}

# Magic writes each cell into the current folder
proc devices::write_mag {folder} {
    file mkdir $folder
    set top [cellname list self]
    set cells [lsort -unique [list $top {*}[descendants $top]]]
    set here [pwd]
    cd $folder
    try {
        writeall force {*}$cells
    } finally {
        cd $here
    }
}

proc devices::descendants {cell} {
    set found {}
    foreach child [cellname list children $cell] {
        lappend found $child {*}[descendants $child]
    }
    return $found
}
