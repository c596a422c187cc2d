namespace eval sweep {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable cells {ls_mdcvs_en_x1 {deck mdcvs_x1 label MDCVS} ls_dcvs_x1 {deck dcvs_x1 label DCVS}}
    variable titles {
        converts "Conversion"
        delay_rise_ns "Rise delay, A to Y (ns)"
        delay_fall_ns "Fall delay, A to Y (ns)"
        energy_fj "Energy per transition (fJ)"
        static_pw "Static power, EN high (pW)"
        sleep_pw "Sleep power, EN low (pW)"
        enable_pw "Power into EN, EN high (pW)"
    }
}

source [file join $sweep::root benches run.tcl]

proc sweep::cell {cell} {
    variable cells
    if {![dict exists $cells $cell]} {
        error "sweep: no bench for cell $cell"
    }
    return [dict get $cells $cell]
}

proc sweep::deck {kind cell} {
    variable root
    file join $root benches ${kind}_[dict get [sweep::cell $cell] deck].sp
}

# POINTS
# A point is CELL/CORNER/VDDL, or CELL/CORNER/vmin for the search. Its run
# folder holds figures.txt, one "name = value" line a figure, with "none"
# where the deck printed no number. Below the lowest converting VDDL the EN
# sweep may leave the latch state, so sleep power may be none there as well,
# and the report refuses a converting point without it.
proc sweep::point {config point out} {
    variable root
    if {[llength [file split $point]] != 3} {
        error "sweep: point $point is not CELL/CORNER/VDDL or CELL/CORNER/vmin"
    }
    lassign [file split $point] cell corner level
    set netlist [file join $root build netlist $cell.spice]
    if {$level eq "vmin"} {
        set deck [sweep::deck vmin $cell]
        set overrides {}
        set optional vddl_min_v
    } elseif {[string is double -strict $level] && $level > 0} {
        set deck [sweep::deck convert $cell]
        set overrides [list vddl=$level]
        set optional [concat $bench::transient $bench::first]
        if {"sleep_pw" in [bench::figures [measure::deck_lines $deck]]} {
            lappend optional sleep_pw
        }
    } else {
        error "sweep: point $point has no VDDL"
    }

    set values [bench::run $deck $corner $netlist [file dirname $out] $overrides $optional $config]
    set lines {}
    foreach figure [bench::figures [measure::deck_lines $deck]] {
        lappend lines "$figure = [expr {[dict exists $values $figure] ? [dict get $values $figure] : "none"}]"
    }
    set channel [open $out w]
    puts $channel [join $lines \n]
    close $channel
}

proc sweep::read_point {path figures} {
    set text [measure::text $path "sweep: no point $path"]
    set values [dict create]
    foreach line [split [string trim $text] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            error "sweep: $path: unreadable line '$line'"
        }
        if {$value ne "none" && ![measure::finite $value]} {
            error "sweep: $path: $name is not a number: $value"
        }
        if {[dict exists $values $name]} {
            error "sweep: $path: $name twice"
        }
        dict set values $name $value
    }
    foreach figure $figures {
        if {![dict exists $values $figure]} {
            error "sweep: $path has no $figure"
        }
    }
    if {[dict exists $values converts]} {
        set converts [dict get $values converts]
        if {$converts eq "none" || ($converts != 0 && $converts != 1)} {
            error "sweep: $path: converts is $converts"
        }
    }
    return $values
}

# REPORT
# Every cell and corner must hold the same VDDL points and one search.
proc sweep::collect {paths} {
    set found [dict create]
    foreach path $paths {
        set parts [file split $path]
        if {[lindex $parts end] ne "figures.txt" || [llength $parts] < 4} {
            error "sweep: $path is not CELL/CORNER/POINT/figures.txt"
        }
        lassign [lrange $parts end-3 end-1] cell corner level
        set kind [expr {$level eq "vmin" ? "vmin" : "convert"}]
        set figures [bench::figures [measure::deck_lines [sweep::deck $kind $cell]]]
        if {$kind eq "convert"} {
            set level [format %.2f $level]
        }
        if {[dict exists $found $cell $corner $level]} {
            error "sweep: two points for $cell $corner $level"
        }
        dict set found $cell $corner $level [sweep::read_point $path $figures]
    }
    if {![dict size $found]} {
        error "sweep: no points"
    }

    set levels {}
    dict for {cell corners} $found {
        dict for {corner points} $corners {
            lappend levels {*}[dict keys $points]
        }
    }
    set levels [lsort -real -unique [lsearch -all -inline -not $levels vmin]]
    set corners [lsort -unique [concat {*}[lmap cell [dict keys $found] {dict keys [dict get $found $cell]}]]]
    foreach cell [dict keys $found] {
        foreach corner $corners {
            if {![dict exists $found $cell $corner]} {
                error "sweep: $cell has no point at $corner"
            }
            set points [dict get $found $cell $corner]
            foreach level [list {*}$levels vmin] {
                if {![dict exists $points $level]} {
                    error "sweep: $cell at $corner has no point [expr {$level eq "vmin" ? "for the search" : "at $level V"}]"
                }
            }
        }
    }
    return [list $found $levels]
}

# The search assumes that conversion is monotonic in VDDL. A sweep point that
# converts below the search's result, or fails at or above it, says otherwise.
proc sweep::contradictions {found levels cells corners} {
    set notes {}
    foreach cell $cells {
        foreach corner $corners {
            set lowest [dict get $found $cell $corner vmin vddl_min_v]
            foreach level $levels {
                set converts [expr {[dict get $found $cell $corner $level converts] == 1}]
                set expected [expr {$lowest ne "none" && $level >= $lowest - 0.001}]
                if {$converts != $expected} {
                    lappend notes "Note that $cell at $corner [expr {$converts ? "converts" : "does not convert"}]\
                        at $level V, against the lowest converting VDDL of the search. Its conversion is then not\
                        monotonic in VDDL there, or the point lies within numerical noise of the edge."
                }
            }
        }
    }
    return $notes
}

proc sweep::revision {} {
    variable root
    if {[catch {exec git -C $root describe --always --dirty} revision]} {
        error "sweep: git gives no commit: $revision"
    }
    return $revision
}

proc sweep::report {config out paths} {
    variable cells
    variable titles
    lassign [sweep::collect $paths] found levels
    set corners {}
    dict for {cell by_corner} $found {
        foreach corner [dict keys $by_corner] {
            if {$corner ni $corners} {
                lappend corners $corner
            }
        }
    }
    set used {}
    set printed [dict create]
    foreach cell [dict keys $cells] {
        if {[dict exists $found $cell]} {
            lappend used $cell
            dict set printed $cell [bench::figures [measure::deck_lines [sweep::deck convert $cell]]]
        }
    }
    set labels [dict create]
    foreach corner $corners {
        set values [config::corner $config $corner $sweep::root]
        dict set labels $corner "[dict get $values process] [dict get $values temp] C"
    }

    set lines [list \
        ".. Generated by benches/sweep.tcl (make sweep) from schematic-level simulations; do not edit." \
        "" \
        "The tables below were made by ``make sweep`` at commit [sweep::revision], on the schematic netlists\
        in build/netlist, so they hold no layout parasitics. Each point is one run of the cell's convert\
        bench at 500 kHz into 10 fF. A blank entry is a point at which the cell does not convert.\
        The corners are [join [lmap corner $corners {expr {"$corner ([dict get $labels $corner])"}}] " and "]." \
        ""]

    # LOWEST CONVERTING VDDL
    lappend lines ".. list-table:: Lowest converting VDDL (V), from the vmin benches" "   :header-rows: 1" "" "   * - cell"
    foreach corner $corners {
        lappend lines "     - [dict get $labels $corner]"
    }
    foreach cell $used {
        lappend lines "   * - $cell"
        foreach corner $corners {
            set value [dict get $found $cell $corner vmin vddl_min_v]
            if {$value ne "none"} {
                set value [format %.2f $value]
            } else {
                set value "none up to 1.20"
            }
            lappend lines "     - $value"
        }
    }
    lappend lines ""
    foreach note [sweep::contradictions $found $levels $used $corners] {
        lappend lines $note ""
    }

    # ONE TABLE A FIGURE
    dict for {figure title} $titles {
        set columns {}
        foreach corner $corners {
            foreach cell $used {
                if {$figure in [dict get $printed $cell]} {
                    lappend columns [list $cell $corner]
                }
            }
        }
        if {![llength $columns]} {
            continue
        }
        lappend lines ".. list-table:: $title" "   :header-rows: 1" "" "   * - VDDL (V)"
        foreach column $columns {
            lassign $column cell corner
            lappend lines "     - [dict get [sweep::cell $cell] label], [dict get $labels $corner]"
        }
        foreach level $levels {
            lappend lines "   * - $level"
            foreach column $columns {
                lassign $column cell corner
                set point [dict get $found $cell $corner $level]
                set converts [expr {[dict get $point converts] == 1}]
                if {$figure eq "converts"} {
                    set entry [expr {$converts ? "yes" : "no"}]
                } elseif {$converts} {
                    set value [dict get $point $figure]
                    if {$value eq "none"} {
                        error "sweep: $cell at $corner converts at $level V but gives no $figure"
                    }
                    set entry [bench::digits $value]
                } else {
                    set entry ""
                }
                lappend lines [string trimright "     - $entry"]
            }
        }
        lappend lines ""
    }

    set channel [open $out w]
    puts -nonewline $channel [join $lines \n]
    close $channel
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh benches/sweep.tcl point CONFIG CELL/CORNER/POINT OUT | report CONFIG OUT FIGURES ..."
    set arguments [lassign $argv command config]
    if {[catch {
        switch -- $command {
            point {
                if {[llength $arguments] != 2} {
                    error $usage
                }
                sweep::point $config {*}$arguments
            }
            report {
                if {[llength $arguments] < 2} {
                    error $usage
                }
                sweep::report $config [lindex $arguments 0] [lrange $arguments 1 end]
            }
            default {
                error $usage
            }
        }
    } message]} {
        puts stderr $message
        exit 1
    }
}
