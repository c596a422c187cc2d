package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests front]
file delete -force $scratch
file mkdir $scratch

source [file join $root study sizing front.tcl]

set template [file join $cases sizing_cell.spice]

# A search log with one row a point; vmins holds five corners, sizes moves pull_down_width
proc log {name rows} {
    set point [sizing::point [sizing::read_sizes $::template]]
    set header [list start round candidate variable]
    foreach corner $sizing::corners {
        lappend header vddl_min_v_$corner
    }
    lappend header worst_vddl_min_v fall_ns energy_fj
    foreach corner $sizing::hot {
        lappend header static_pw_$corner
    }
    lappend header {*}[dict keys $point]
    set lines [list [join $header ,]]
    foreach row $rows {
        lassign $row key vmins fall energy width
        set cells [list 1 0 $key -]
        lappend cells {*}$vmins [lindex $vmins end] $fall $energy 1000 20000
        lappend cells {*}[dict values [dict replace $point pull_down_width $width]]
        lappend lines [join $cells ,]
    }
    set path [file join $::scratch $name.csv]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc gaps_rows {vmins} {
    lmap corner $sizing::corners vmin $vmins {dict create corner $corner vddl_min_v $vmin}
}

proc today {vmins} {
    set result [dict create]
    foreach corner $sizing::corners vmin $vmins {
        dict set result vddl_min_v $corner $vmin
    }
    return $result
}

# SEARCH LOG
test front-log {each point is read once with its score} -body {
    set visited [front::read_log [log once {{a {0.2 0.1 0.3 0.3 0.4} 80 60 2} {b {0.2 0.1 0.3 0.3 0.35} 90 60 3} {c {0.2 0.1 0.3 0.3 0.3} 99 60 2}}]]
    list [dict keys $visited] [dict get $visited b score]
} -result {{a b} {0.35 90 60}}

test front-log-columns {a log with other columns fails} -body {
    set path [log columns {{a {0.2 0.1 0.3 0.3 0.4} 80 60 2}}]
    set channel [open $path]
    set text [string map {fall_ns delay_ns} [read $channel]]
    close $channel
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    front::read_log $path
} -returnCodes error -match glob -result {*does not have the columns*}

test front-log-short-row {a row with a field missing fails} -body {
    set path [log short {{a {0.2 0.1 0.3 0.3 0.4} 80 60 2}}]
    set channel [open $path a]
    puts $channel "1,1,b,-,0.2"
    close $channel
    front::read_log $path
} -returnCodes error -match glob -result {*:3: 5 fields*}

test front-log-garbled {a row with a garbled figure fails} -body {
    front::read_log [log garbled {{a {0.2 0.1 0.3 O.3 0.4} 80 60 2}}]
} -returnCodes error -match glob -result {*:2: *not a number*}

test front-log-empty {a log without points fails} -body {
    front::read_log [log empty {}]
} -returnCodes error -match glob -result {*holds no point}

test front-log-absent {a missing log fails} -body {
    front::read_log [file join $scratch absent.csv]
} -returnCodes error -match glob -result {*no search log*}

# CALIBRATION
test front-margin-largest {the margin is the largest gap} -body {
    lindex [front::calibration [today {0.18 0.10 0.29 0.27 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.04

test front-margin-order {the margin does not depend on which corner holds it} -body {
    lindex [front::calibration [today {0.17 0.10 0.29 0.30 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.04

test front-margin-negative {gaps below zero give a margin of zero} -body {
    lindex [front::calibration [today {0.22 0.12 0.30 0.32 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.00

test front-margin-missing {a corner missing from the extracted figures fails} -body {
    front::calibration [today {0.18 0.10 0.29 0.27 0.43}] [lrange [gaps_rows {0.21 0.11 0.29 0.31 0.42}] 0 3]
} -returnCodes error -match glob -result {*no slow_1p08V_n40C}

test front-margin-none {a corner that never converts cannot calibrate} -body {
    front::calibration [today {0.18 0.10 0.29 0.27 0.43}] [gaps_rows {0.21 0.11 0.29 none 0.42}]
} -returnCodes error -match glob -result {*no lowest VDDL at sf_1p20V_n40C*}

# NAMES
test front-short {corner names read as process and temperature} -body {
    lmap corner $sizing::corners {front::short $corner}
} -result {{tt 25 C} {ss 125 C} {tt -40 C} {sf -40 C} {ss -40 C}}

cleanupTests
