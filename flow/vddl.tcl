namespace eval vddl {
    variable site CoreSite2h
    variable tap vddl_tap2h
    variable offsets {R0 1.68 MX 5.88}     ;# strap above the bottom of a double row, um
    variable strap_width 0.20
    variable strap_overhang 0.30           ;# strap beyond the outer Via2, um
    variable via_reach 0.145               ;# Via2 Metal2 landing above and below its centre, um
    variable landing 0.40                  ;# Metal4 pad in a stack, square, um
    variable stripe_width 2.2
    variable pitch_x 0.48                  ;# Metal2 and Metal4 tracks, um
    variable pin_layer Metal2
    variable vias {Via2 Via2_YX Via3 Via3_XY Via4 Via4_XY TopVia1 TopVia1EWNS}
}

# STRAP POSITION
# Rows, boxes and results are in database units. Every double row starts on a
# VSS rail, and a cell flipped in an MX row has its VDDL pin in the upper half.
proc vddl::strap_y {bottom orient units} {
    variable offsets
    if {![dict exists $offsets $orient]} {
        error "vddl: a double row in orientation $orient has no strap position"
    }
    return [expr {$bottom + round([dict get $offsets $orient] * $units)}]
}

# Metal2 box {x1 y1 x2 y2} of a pin that a strap at y crosses with room for a
# Via2 landing, or an empty list
proc vddl::landing {y boxes units} {
    variable via_reach
    set reach [expr {round($via_reach * $units)}]
    foreach box $boxes {
        lassign $box x1 y1 x2 y2
        if {$y - $reach >= $y1 && $y + $reach <= $y2} {
            return $box
        }
    }
    return {}
}

# A master's box {x1 y1 x2 y2} placed at lower left x y in an orientation
proc vddl::place_box {box orient x y width height} {
    lassign $box x1 y1 x2 y2
    switch -- $orient {
        R0 { return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]] }
        MX { return [list [expr {$x + $x1}] [expr {$y + $height - $y2}] [expr {$x + $x2}] [expr {$y + $height - $y1}]] }
        MY { return [list [expr {$x + $width - $x2}] [expr {$y + $y1}] [expr {$x + $width - $x1}] [expr {$y + $y2}]] }
        R180 { return [list [expr {$x + $width - $x2}] [expr {$y + $height - $y2}] [expr {$x + $width - $x1}] [expr {$y + $height - $y1}]] }
        default { error "vddl: orientation $orient is not one of a row cell" }
    }
}

proc vddl::snap {value step} {
    return [expr {round(double($value) / $step) * $step}]
}

# Centre of the widest gap between spans {x1 x2} inside x1 to x2
proc vddl::widest_gap {spans x1 x2} {
    set best {}
    set width -1
    set x $x1
    foreach span [concat [lsort -integer -index 0 $spans] [list [list $x2 $x2]]] {
        lassign $span s1 s2
        set end [expr {min($s1, $x2)}]
        if {$end - $x > $width} {
            set width [expr {$end - $x}]
            set best [expr {($x + $end) / 2}]
        }
        set x [expr {max($x, $s2)}]
    }
    if {$width <= 0} {
        error "vddl: no gap between the stripes from $x1 to $x2"
    }
    return $best
}

# DATABASE
proc vddl::um {value units} {
    return [expr {round($value * $units)}]
}

proc vddl::double_rows {block} {
    variable site
    set rows {}
    foreach row [$block getRows] {
        if {[[$row getSite] getName] ne $site} {
            continue
        }
        set box [$row getBBox]
        lappend rows [list [$row getName] [$row getOrient] [$box xMin] [$box yMin] [$box xMax] [$box yMax]]
    }
    if {![llength $rows]} {
        error "vddl: the block has no $site row"
    }
    return $rows
}

proc vddl::row_of {rows inst} {
    set box [$inst getBBox]
    foreach row $rows {
        lassign $row name orient x1 y1 x2 y2
        if {[$box yMin] == $y1 && [$box yMax] == $y2 && [$box xMin] >= $x1 && [$box xMax] <= $x2} {
            return $row
        }
    }
    error "vddl: [$inst getName] ([[$inst getMaster] getName]) stands in no double row"
}

# Metal2 boxes of an instance's VDDL pin, in block coordinates
proc vddl::pin_boxes {inst} {
    variable pin_layer
    set master [$inst getMaster]
    set location [$inst getLocation]
    set boxes {}
    foreach mpin [[$master findMTerm VDDL] getMPins] {
        foreach shape [$mpin getGeometry] {
            set layer [$shape getTechLayer]
            if {$layer eq "NULL" || [$layer getName] ne $pin_layer} {
                continue
            }
            lappend boxes [place_box [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]] \
                [$inst getOrient] {*}$location [$master getWidth] [$master getHeight]]
        }
    }
    if {![llength $boxes]} {
        error "vddl: [$master getName] has no VDDL shape on $pin_layer"
    }
    return $boxes
}

proc vddl::via {tech name} {
    set via [$tech findVia $name]
    if {$via eq "NULL"} {
        error "vddl: the technology has no via $name"
    }
    return $via
}

proc vddl::layer {tech name} {
    set layer [$tech findLayer $name]
    if {$layer eq "NULL"} {
        error "vddl: the technology has no layer $name"
    }
    return $layer
}

# Metal3 box of the tap's VDDL pin, in master coordinates
proc vddl::tap_pad {master} {
    set pads {}
    foreach mpin [[$master findMTerm VDDL] getMPins] {
        foreach shape [$mpin getGeometry] {
            set layer [$shape getTechLayer]
            if {$layer ne "NULL" && [$layer getName] eq "Metal3"} {
                lappend pads [list [$shape xMin] [$shape yMin] [$shape xMax] [$shape yMax]]
            }
        }
    }
    if {[llength $pads] != 1} {
        error "vddl: [$master getName] has [llength $pads] Metal3 VDDL shapes, not one landing pad"
    }
    return [lindex $pads 0]
}

# TAPS
# One tap in every double row, FIRM, centred under the widest gap that the
# VDD and VSS TopMetal1 stripes and ring leave across the core. It returns the
# taps' left edge.
proc vddl::place_taps {} {
    variable tap
    set block [ord::get_db_block]
    set master [[ord::get_db] findMaster $tap]
    if {$master eq "NULL"} {
        error "vddl: no LEF defines $tap"
    }
    set core [$block getCoreArea]
    set spans {}
    foreach name {VDD VSS} {
        set net [$block findNet $name]
        if {$net eq "NULL"} {
            error "vddl: the block has no net $name, so the grid comes first"
        }
        foreach wire [$net getSWires] {
            foreach box [$wire getWires] {
                if {![$box isVia] && [[$box getTechLayer] getName] eq "TopMetal1" && [$box yMax] > [$core yMin] && [$box yMin] < [$core yMax]} {
                    lappend spans [list [$box xMin] [$box xMax]]
                }
            }
        }
    }
    set rows [double_rows $block]
    set step [[$master getSite] getWidth]
    set column [widest_gap $spans [$core xMin] [$core xMax]]
    set x [expr {[$core xMin] + (($column - [$core xMin] - [$master getWidth] / 2) / $step) * $step}]
    set count 0
    foreach row $rows {
        lassign $row name orient x1 y1
        set inst [odb::dbInst_create $block $master tap_$count]
        $inst setOrient $orient
        $inst setLocation $x $y1
        $inst setPlacementStatus FIRM
        incr count
    }
    return $x
}

# CONNECT
# Draws the VDDL straps, the Via2 on each VDDL pin, a via stack on every tap,
# the TopMetal1 stripes and the block pins, as special wiring of VDDL.
proc vddl::connect {} {
    variable tap
    variable strap_width
    variable strap_overhang
    variable landing
    variable stripe_width
    variable pitch_x
    variable vias

    set block [ord::get_db_block]
    set tech [[ord::get_db] getTech]
    set units [$block getDbUnitsPerMicron]
    set net [$block findNet VDDL]
    if {$net eq "NULL"} {
        error "vddl: the block has no net VDDL"
    }
    foreach {cut name} $vias {
        set via($cut) [via $tech $name]
    }
    set metal3 [layer $tech Metal3]
    set metal4 [layer $tech Metal4]
    set top [layer $tech TopMetal1]

    # PINS ON THE STRAPS
    set rows [double_rows $block]
    set crossings {}
    set stacks {}
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master findMTerm VDDL] eq "NULL"} {
            continue
        }
        lassign [row_of $rows $inst] name orient x1 bottom
        set y [strap_y $bottom $orient $units]
        set box [landing $y [pin_boxes $inst] $units]
        if {![llength $box]} {
            error "vddl: the VDDL pin of [$inst getName] ([$master getName], [$inst getOrient]) misses the strap at y = [format %.3f [expr {double($y) / $units}]] um in $name ($orient)"
        }
        dict lappend crossings $name [list [expr {([lindex $box 0] + [lindex $box 2]) / 2}] $y]

        if {[$master getName] eq $tap} {
            set pad [place_box [tap_pad $master] [$inst getOrient] {*}[$inst getLocation] [$master getWidth] [$master getHeight]]
            lassign $pad px1 py1 px2 py2
            if {$y < $py1 || $y > $py2} {
                error "vddl: the Metal3 pad of [$inst getName] misses the strap at y = [format %.3f [expr {double($y) / $units}]] um"
            }
            set x [snap [expr {($px1 + $px2) / 2}] [um $pitch_x $units]]
            dict lappend stacks $x [list $name $y]
        }
    }
    if {![dict size $crossings]} {
        error "vddl: no cell has a VDDL pin"
    }

    $net setSpecial
    $net setSigType POWER
    set wire [odb::dbSWire_create $net ROUTED]

    # STRAPS AND VIA2
    set half [expr {[um $strap_width $units] / 2}]
    set overhang [um $strap_overhang $units]
    set fed [lsort -unique [lmap stack [concat {*}[dict values $stacks]] {lindex $stack 0}]]
    dict for {name points} $crossings {
        if {$name ni $fed} {
            error "vddl: $name holds VDDL cells but no $tap, so its strap reaches no stripe"
        }
        set xs [lmap point $points {lindex $point 0}]
        set y [lindex $points 0 1]
        odb::dbSBox_create $wire $metal3 [expr {[tcl::mathfunc::min {*}$xs] - $overhang}] [expr {$y - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $overhang}] [expr {$y + $half}] STRIPE
        foreach x $xs {
            odb::dbSBox_create $wire $via(Via2) $x $y STRIPE
        }
    }

    # STACKS AND STRIPES
    # A stripe runs from its lowest stack to the die's top edge, where it is
    # the block pin. It crosses the ring's TopMetal2 side without a via.
    set pad_half [expr {[um $landing $units] / 2}]
    set width [expr {[um $stripe_width $units] / 2}]
    set die [$block getDieArea]
    set term [odb::dbBTerm_create $net VDDL]
    $term setIoType INOUT
    $term setSigType POWER
    dict for {x column} $stacks {
        set ys [lmap stack $column {lindex $stack 1}]
        foreach y $ys {
            odb::dbSBox_create $wire $via(Via3) $x $y STRIPE
            odb::dbSBox_create $wire $metal4 [expr {$x - $pad_half}] [expr {$y - $pad_half}] [expr {$x + $pad_half}] [expr {$y + $pad_half}] STRIPE
            odb::dbSBox_create $wire $via(Via4) $x $y STRIPE
            odb::dbSBox_create $wire $via(TopVia1) $x $y STRIPE
        }
        set low [expr {[tcl::mathfunc::min {*}$ys] - $width}]
        odb::dbSBox_create $wire $top [expr {$x - $width}] $low [expr {$x + $width}] [$die yMax] STRIPE

        set pin [odb::dbBPin_create $term]
        odb::dbBox_create $pin $top [expr {$x - $width}] [expr {[$die yMax] - 2 * $width}] [expr {$x + $width}] [$die yMax]
        $pin setPlacementStatus FIRM
    }
    return [dict size $crossings]
}
