namespace eval cold {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script [file normalize [info script]]
    variable corners_file [file join $root study corners.toml]
    variable config [file join $root signoff peerrail.toml]
}

source [file join $cold::root benches run.tcl]

set cold::bound_v [bench::vddl_bound]

# One deck a job, each at one study corner, with the benches' own periods and
# step. The study reports no sleep power, which the deck withholds where its
# EN sweep does not keep the latch state, as at ss 1.08 V -40 C.
set cold::jobs [list \
    vmin {vmin_mdcvs_x1 {} vddl_min_v} \
    fall [list convert_mdcvs_x1 vddl=1.20 [concat $bench::transient $bench::first sleep_pw]] \
    low [list convert_mdcvs_x1 vddl=$cold::bound_v [concat $bench::transient $bench::first sleep_pw]]]

# POINT
# The decks take the [spice] options of signoff/peerrail.toml ahead of their
# own, as signoff runs them, so that the CI corners repeat signoff's figures.
proc cold::point {job corner netlist folder output} {
    variable jobs
    variable root
    variable corners_file
    variable config
    if {![dict exists $jobs $job]} {
        error "cold: no job $job"
    }
    lassign [dict get $jobs $job] bench overrides optional
    set spice [config::table $config spice $root]
    set values [bench::run [file join $root benches $bench.sp] $corner $netlist $folder \
        $overrides $optional $corners_file $spice]
    measure::write_result $output [dict create job $job corner $corner {*}$values]
}

# REPORT
# results is a list of result files. Each corner needs all three jobs once.
proc cold::gather {paths} {
    set table [dict create]
    foreach path $paths {
        set result [measure::read_result $path]
        foreach key {job corner} {
            if {![dict exists $result $key]} {
                error "cold: $path has no $key"
            }
        }
        set job [dict get $result job]
        set corner [dict get $result corner]
        if {![dict exists $cold::jobs $job]} {
            error "cold: $path holds an unknown job $job"
        }
        if {[dict exists $table $corner $job]} {
            error "cold: $job at $corner is given twice"
        }
        dict set table $corner $job $result
    }
    return $table
}

proc cold::rows {table corners} {
    variable jobs
    foreach corner [dict keys $table] {
        if {$corner ni $corners} {
            error "cold: $corner is not a study corner"
        }
    }
    set rows {}
    foreach corner $corners {
        foreach job [dict keys $jobs] {
            if {![dict exists $table $corner $job]} {
                error "cold: no $job result at $corner"
            }
        }
        set vmin [dict get $table $corner vmin]
        set fall [dict get $table $corner fall]
        set low [dict get $table $corner low]
        foreach {result name} [list $fall fall $low low] {
            foreach figure {converts static_pw} {
                if {![dict exists $result $figure]} {
                    error "cold: the $name result at $corner has no $figure"
                }
            }
        }
        set row [dict create corner $corner]
        dict set row vddl_min_v [bench::figure $vmin vddl_min_v]
        dict set row first_rise_ns [bench::figure $fall first_rise_ns]
        dict set row first_fall_ns [bench::figure $fall first_fall_ns]
        dict set row fall_ns [bench::figure $fall delay_fall_ns]
        dict set row low_first_rise_ns [bench::figure $low first_rise_ns]
        dict set row low_first_fall_ns [bench::figure $low first_fall_ns]
        dict set row energy_fj [bench::figure $low energy_fj]
        dict set row static_pw [dict get $low static_pw]
        dict for {key value} $row {
            if {$key ne "corner" && $value ne "none" && ![measure::finite $value]} {
                error "cold: $key at $corner is not a number: $value"
            }
        }
        lappend rows $row
    }
    return $rows
}

# A corner that converts at no VDDL on the grid is above the bound too.
proc cold::above {row} {
    variable bound_v
    set value [dict get $row vddl_min_v]
    expr {$value eq "none" || $value > $bound_v + 1e-9}
}

# PENDING ROWS
# Every corner above the bound has its row, and no other corner has one.
proc cold::check_pending {rows pending cell} {
    set text [measure::text $pending "cold: no pending list $pending"]
    set listed [dict create]
    foreach line [split $text \n] {
        if {[regexp "^brief:cold:${cell}:(\\S+)\\s" $line -> corner]} {
            dict set listed $corner 1
        }
    }
    set problems {}
    set corners {}
    foreach row $rows {
        set corner [dict get $row corner]
        lappend corners $corner
        set above [cold::above $row]
        if {$above && ![dict exists $listed $corner]} {
            set lowest [dict get $row vddl_min_v]
            set where [expr {$lowest eq "none" ? "at no VDDL up to 1.20 V" : "only at $lowest V"}]
            lappend problems "$corner converts $where and has no row brief:cold:${cell}:$corner"
        }
        if {!$above && [dict exists $listed $corner]} {
            lappend problems "$corner converts at [dict get $row vddl_min_v] V yet has a row brief:cold:${cell}:$corner"
        }
    }
    foreach corner [dict keys $listed] {
        if {$corner ni $corners} {
            lappend problems "the row brief:cold:${cell}:$corner names no study corner"
        }
    }
    if {[llength $problems]} {
        error "cold: [join $problems {; }]"
    }
}

proc cold::write_report {rows path title} {
    set lines [list ".. Generated by study/cold/cold.tcl report" "" $title ""]
    set header {corner "lowest VDDL (V)" "first rise, 1.2 V (ns)" "first fall, 1.2 V (ns)" "fall, 1.2 V (ns)"
        "first rise, 0.30 V (ns)" "first fall, 0.30 V (ns)" "energy, 0.30 V (fJ)" "static, 0.30 V (pW)"}
    set body {}
    foreach row $rows {
        set cells [list [dict get $row corner] \
            [cold::volts [dict get $row vddl_min_v] [expr {[cold::above $row] ? " (above)" : ""}]]]
        foreach key {first_rise_ns first_fall_ns fall_ns low_first_rise_ns low_first_fall_ns energy_fj static_pw} {
            lappend cells [cold::text [dict get $row $key] [expr {[string match *first* $key] ? "missed" : "none"}]]
        }
        lappend body $cells
    }
    lappend lines {*}[cold::table $header $body]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

proc cold::volts {value suffix} {
    if {$value eq "none"} {
        return "none$suffix"
    }
    return "[format %.2f $value]$suffix"
}

proc cold::text {value {blank none}} {
    if {$value eq "none"} {
        return $blank
    }
    return [bench::digits $value]
}

proc cold::table {header body} {
    set widths [lmap cell $header {string length $cell}]
    foreach row $body {
        set widths [lmap width $widths cell $row {expr {max($width, [string length $cell])}}]
    }
    set rule [join [lmap width $widths {string repeat = $width}] "  "]
    set lines [list $rule [cold::line $header $widths] $rule]
    foreach row $body {
        lappend lines [cold::line $row $widths]
    }
    lappend lines $rule
    return $lines
}

proc cold::line {cells widths} {
    string trimright [join [lmap cell $cells width $widths {format %-*s $width $cell}] "  "]
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq $cold::script} {
    set usage "usage: tclsh study/cold/cold.tcl point JOB CORNER NETLIST FOLDER OUTPUT | report TITLE OUTPUT ?-pending PENDING CELL? RESULT..."
    set arguments [lassign $argv command]
    if {[catch {
        switch -- $command {
            point {
                if {[llength $arguments] != 5} {
                    error $usage
                }
                cold::point {*}$arguments
            }
            report {
                set results [lassign $arguments title output]
                set pending ""
                if {[lindex $results 0] eq "-pending"} {
                    set results [lassign $results - pending cell]
                }
                if {![llength $results]} {
                    error $usage
                }
                set corners [lmap corner [config::corners $cold::corners_file $cold::root] {dict get $corner name}]
                set rows [cold::rows [cold::gather $results] $corners]
                if {$pending ne ""} {
                    cold::check_pending $rows $pending $cell
                }
                cold::write_report $rows $output $title
                puts [join [lrange [split [measure::text $output ""] \n] 4 end] \n]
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
