namespace eval study {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable holds {1e-6 2e-6 5e-6 10e-6 20e-6}
    variable hold_slew 6e-9
    variable hold_load 10e-15
    variable hold_points 2000

    # A delay or slew is compared against at least 200 ps, so that 2 ps, the
    # arcs bar's own floor, counts 1% on an entry near zero.
    variable floor 200e-12
    variable energy_floor 1e-15
}

foreach file {config measure liberty cells shifter} {
    source [file join $study::root char $file.tcl]
}

# TIME STEP
# The fine run halves the characteriser's step limit and divides reltol by
# 8, which halves the steps that the truncation error of second-order Gear
# integration allows.
proc study::finer {spice} {
    if {![dict exists $spice options]
        || ![regexp {(^|\s)reltol=(\S+)} [dict get $spice options] -> before reltol]
        || ![string is double -strict $reltol]} {
        error "study: the \[spice\] options set no reltol"
    }
    dict set spice options [regsub {(^|\s)reltol=\S+} [dict get $spice options] "\\1reltol=[expr {$reltol / 8}]"]
    return $spice
}

# The largest change between two results of one arc, as a share of the
# second one's entry but never of less than floor, with where it lies.
proc study::worst {first second kinds floor} {
    set worst -1
    set where ""
    foreach edge {rise fall} {
        foreach kind $kinds {
            foreach result [list $first $second] name {first second} {
                if {![dict exists $result $edge $kind]} {
                    error "study: the $name result has no $edge $kind table"
                }
            }
            set rows_first [dict get $first $edge $kind]
            set rows_second [dict get $second $edge $kind]
            if {[llength $rows_first] != [llength $rows_second]} {
                error "study: the $edge $kind tables differ in size"
            }
            for {set s 0} {$s < [llength $rows_second]} {incr s} {
                set row_first [lindex $rows_first $s]
                set row_second [lindex $rows_second $s]
                if {[llength $row_first] != [llength $row_second]} {
                    error "study: the $edge $kind tables differ in size"
                }
                for {set l 0} {$l < [llength $row_second]} {incr l} {
                    set a [lindex $row_first $l]
                    set b [lindex $row_second $l]
                    if {![measure::finite $a] || ![measure::finite $b]} {
                        error "study: $edge $kind at slew $s load $l is not a number"
                    }
                    set change [expr {abs($a - $b) / max(abs($b), $floor)}]
                    if {$change > $worst} {
                        set worst $change
                        set where [list $edge $kind $s $l $a $b]
                    }
                }
            }
        }
    }
    return [list $worst $where]
}

proc study::step {config cornerName cell pin folder output} {
    set corner [config::corner $config $cornerName]
    set spice [config::table $config spice]
    set netlist [file join $study::root build extracted $cell.spice]
    set coarse [shifter::arc [file join $folder coarse] $corner $netlist $cell $pin $spice]
    set fine [shifter::arc [file join $folder fine] $corner $netlist $cell $pin \
        [study::finer $spice] [expr {2 * $cells::points}]]
    set result [dict create cell $cell corner $cornerName pin $pin \
        timing [study::worst $coarse $fine {delay transition} $study::floor] \
        energy [study::worst $coarse $fine {internal_vdd internal_vddl} $study::energy_floor]]
    measure::write_result $output $result
}

# HOLD
# Each trial holds A at the level before the edge for a while after an
# opposite edge, and a trial from the operating point stands for a hold
# without end. The runs take a fine step limit of their own, since they
# compare holds and not step sizes.
proc study::hold_deck {corner netlist cell spice} {
    variable holds
    set arc [dict get [cells::shifter $cell] arcs A]
    set swing [dict get [shifter::swings $corner $cell] A]
    set vdd [dict get $corner vdd]
    set ramp [shifter::ramp $study::hold_slew]
    set window [dict get [cells::shifter $cell] window]

    # A moves from a_held to a_from between 1 and 1.1 ns and ramps to a_to
    # from a_begin to a_end. The trial from the operating point holds a_from
    # throughout, with its edge 1 ns after that move.
    set lines [shifter::circuit $corner $netlist $cell $spice]
    set source [lsearch -glob $lines "vA *"]
    if {$source < 0} {
        error "study: the deck of $cell has no source vA"
    }
    set lines [lreplace $lines $source $source \
        ".param a_held=0 a_begin=1.5e-9" \
        "vA a 0 pwl(0 {a_held} 1e-9 {a_held} 1.1e-9 {a_from} {a_begin} {a_from} {a_end} {a_to})"]

    lappend lines .control "set num_threads=1" "alterparam cload = $study::hold_load"
    dict for {side level} [dict get $arc side] {
        set volts [expr {$level ? [dict get [shifter::swings $corner $cell] $side] : 0}]
        lappend lines {*}[shifter::drive $side $volts $volts]
    }
    foreach edge {rise fall} {
        set after [expr {$edge eq "rise" ? $swing : 0}]
        set before [expr {$edge eq "rise" ? 0 : $swing}]
        foreach hold [concat 0 $holds] {
            if {$hold == 0} {
                set held $before
                set begin [expr {1.1e-9 + $shifter::start}]
            } else {
                set held $after
                set begin [expr {1.1e-9 + $hold}]
            }
            set stop [expr {$begin + $ramp + $window}]
            set step [expr {$stop / $study::hold_points}]
            set name ${edge}_[expr {round($hold * 1e6)}]
            lappend lines \
                "alterparam a_held = $held" \
                "alterparam a_begin = [format %.9g $begin]" \
                {*}[shifter::drive A $before $after [format %.9g [expr {$begin + $ramp}]]] \
                reset \
                "tran [format %.6g $step] [format %.9g $stop] 0 [format %.6g $step]" \
                "meas tran cross_$name when v(y)=[expr {$vdd / 2}] $edge=1 td=[format %.9g $begin]" \
                "let delay_$name = cross_$name - [format %.9g [expr {$begin + $ramp / 2}]]" \
                "print delay_$name" \
                "destroy all"
        }
    }
    lappend lines .endc .end
    return $lines
}

proc study::hold {config cornerName cell folder output} {
    variable holds
    set corner [config::corner $config $cornerName]
    set spice [config::table $config spice]
    set netlist [file join $study::root build extracted $cell.spice]
    set figures {}
    foreach edge {rise fall} {
        foreach hold [concat 0 $holds] {
            lappend figures delay_${edge}_[expr {round($hold * 1e6)}]
        }
    }
    set values [measure::run_converged "$cell hold at $cornerName" $folder \
        [study::hold_deck $corner $netlist $cell $spice] $figures]
    measure::write_result $output [dict create cell $cell corner $cornerName holds $holds delays $values]
}

# REPORT
proc study::percent {share} {
    format %.2f%% [expr {$share * 100}]
}

proc study::report {output paths} {
    set steps {}
    set holds {}
    foreach path $paths {
        set result [measure::read_result $path]
        if {[dict exists $result timing]} {
            lappend steps $result
        } elseif {[dict exists $result delays]} {
            lappend holds $result
        } else {
            error "study: $path holds neither a step nor a hold result"
        }
    }
    if {![llength $steps] || ![llength $holds]} {
        error "study: the report needs step and hold results"
    }

    set lines [list ".. Written by study/characterisation/study.tcl from the runs of make study-characterisation" ""]
    lappend lines "Time step" "---------" "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - cell" "     - corner" "     - arc" "     - largest change of a delay or slew" \
        "     - where (edge, table, slew, load)" "     - largest change of an energy"
    foreach result $steps {
        lassign [dict get $result timing] change where
        lassign $where edge kind s l
        lappend lines \
            "   * - [dict get $result cell]" "     - [dict get $result corner]" \
            "     - [dict get $result pin] to Y" "     - [study::percent $change]" \
            "     - $edge $kind, [lindex $cells::slews $s] s, [lindex $cells::loads $l] F" \
            "     - [study::percent [lindex [dict get $result energy] 0]]"
    }

    lappend lines "" "Hold before the edge" "--------------------" "" \
        ".. list-table::" "   :header-rows: 1" "" \
        "   * - corner" "     - edge of Y" "     - delay from the operating point (ns)"
    foreach hold [dict get [lindex $holds 0] holds] {
        lappend lines "     - after [expr {round($hold * 1e6)}] us"
    }
    foreach result $holds {
        foreach edge {rise fall} {
            set settled [dict get $result delays delay_${edge}_0]
            lappend lines "   * - [dict get $result corner]" "     - $edge" \
                "     - [format %.2f [expr {$settled * 1e9}]]"
            foreach hold [dict get $result holds] {
                set delay [dict get $result delays delay_${edge}_[expr {round($hold * 1e6)}]]
                lappend lines "     - [format %+.1f%% [expr {($delay / $settled - 1) * 100}]]"
            }
        }
    }

    file mkdir [file dirname $output]
    set channel [open $output.part w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $output.part $output
}

# COMMAND LINE
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
set usage "usage: tclsh study/characterisation/study.tcl step CONFIG CORNER CELL PIN FOLDER OUTPUT
       tclsh study/characterisation/study.tcl hold CONFIG CORNER CELL FOLDER OUTPUT
       tclsh study/characterisation/study.tcl report OUTPUT RESULT..."
set arguments [lassign $argv command]
switch -- $command {
    step {set count 6}
    hold {set count 5}
    report {set count -1}
    default {set count 0}
}
if {$count == 0 || ($count > 0 && [llength $arguments] != $count) || ($count < 0 && [llength $arguments] < 2)} {
    puts stderr $usage
    exit 2
}
if {$command eq "report"} {
    set failed [catch {study::report [lindex $arguments 0] [lrange $arguments 1 end]} message]
} else {
    set failed [catch {study::$command {*}$arguments} message]
}
if {$failed} {
    puts stderr $message
    exit 1
}
