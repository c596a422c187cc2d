namespace eval fill {
    variable decap decap2h_8
    variable filler fill2h_1
}

# SPANS
# Free spans {x1 x2} of a row from x1 to x2, on its site grid, around busy
# spans in any order. Busy spans may overlap and reach past the row's ends.
proc fill::free_spans {busy x1 x2 step} {
    set free {}
    set x $x1
    foreach span [lsort -integer -index 0 $busy] {
        lassign $span b1 b2
        if {$b2 <= $x} {
            continue
        }
        set end [expr {$x1 + (($b1 - $x1) / $step) * $step}]
        if {$end > $x} {
            lappend free [list $x [expr {min($end, $x2)}]]
        }
        set x [expr {max($x, $x1 + (($b2 - $x1 + $step - 1) / $step) * $step)}]
        if {$x >= $x2} {
            return $free
        }
    }
    if {$x < $x2} {
        lappend free [list $x $x2]
    }
    return $free
}

# Masters that fill a span of whole sites, widest first
proc fill::pieces {sites decap_sites} {
    if {$sites < 0 || $decap_sites < 1} {
        error "fill: cannot fill $sites sites with $decap_sites-site decaps"
    }
    variable decap
    variable filler
    return [concat [lrepeat [expr {$sites / $decap_sites}] $decap] [lrepeat [expr {$sites % $decap_sites}] $filler]]
}

# DOUBLE ROWS
# Fills every span where both halves of a double row are free with decaps and
# fillers, before routing. Spans beside a single-height cell are left to the
# kit's fillers. The rows come from flow/vddl.tcl.
proc fill::double_rows {} {
    variable decap
    variable filler
    set block [ord::get_db_block]
    set db [ord::get_db]
    foreach name [list $decap $filler] {
        if {[set master($name) [$db findMaster $name]] eq "NULL"} {
            error "fill: no LEF defines $name"
        }
    }
    set site_width [[$master($filler) getSite] getWidth]
    set decap_sites [expr {[$master($decap) getWidth] / $site_width}]
    set count 0
    foreach row [vddl::double_rows $block] {
        lassign $row name orient x1 y1 x2 y2
        set busy {}
        foreach inst [$block getInsts] {
            set bbox [$inst getBBox]
            if {[$bbox yMin] < $y2 && [$bbox yMax] > $y1 && [$bbox xMax] > $x1 && [$bbox xMin] < $x2} {
                lappend busy [list [$bbox xMin] [$bbox xMax]]
            }
        }
        foreach span [free_spans $busy $x1 $x2 $site_width] {
            lassign $span x end
            foreach piece [pieces [expr {($end - $x) / $site_width}] $decap_sites] {
                set inst [odb::dbInst_create $block $master($piece) [format "double_fill_%d" $count]]
                $inst setOrient $orient
                $inst setLocation $x $y1
                $inst setPlacementStatus PLACED
                incr x [$master($piece) getWidth]
                incr count
            }
        }
    }
    return $count
}
