package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests front]
file delete -force $scratch
file mkdir $scratch

source [file join $root study sizing front.tcl]

# A search log with one row a point. vmins holds five corners, each one value
# for both starts or a pair of low and high, and width moves pull_down_width.
proc log {name rows} {
    set lines [list [join [sizing::columns] ,]]
    foreach row $rows {
        lassign $row key vmins fall energy width start
        set round [expr {$start eq "" ? 1 : 0}]
        set cells [list 1 $round $key [expr {$start eq "" ? "pull_down_width" : $start}]]
        foreach vmin $vmins {
            lappend cells [lindex $vmin 0] [lindex $vmin end]
        }
        lappend cells 0 [lindex $vmins end] $fall 100 $energy 1000 20000
        lappend cells {*}[dict values [dict replace $sizing::second pull_down_width $width]]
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

proc second {vmins} {
    set result [dict create]
    foreach corner $sizing::corners vmin $vmins {
        dict set result vddl_min_v $corner [dict create low [lindex $vmin 0] high [lindex $vmin end]]
    }
    return $result
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# SEARCH LOG
test front-log {each point is read once with its score} -body {
    set visited [front::read_log [log once {{a {0.2 0.1 0.3 0.3 0.4} 80 60 2} {b {0.2 0.1 0.3 0.3 0.35} 90 60 3} {c {0.2 0.1 0.3 0.3 0.3} 99 60 2}}]]
    list [dict keys $visited] [dict get $visited b score]
} -result {{a b} {0 0.35 90 60}}

test front-log-starts {a log keeps both held starts and the names of the starts} -body {
    set visited [front::read_log [log starts {{a {0.2 0.1 0.3 0.3 {0.3 none}} 80 60 8 second} {b {0.2 0.1 0.3 0.3 0.35} 90 60 3}}]]
    list [front::start_key $visited second] [dict get $visited a result vddl_min_v slow_1p08V_n40C] [dict get $visited a score]
} -result {a {low 0.3 high none} {1 0.3 80 60}}

test front-log-no-start {a log without the named start fails} -body {
    front::start_key [front::read_log [log no_start {{a {0.2 0.1 0.3 0.3 0.4} 80 60 2}}]] second
} -returnCodes error -match glob -result {*has no start second}

test front-log-columns {a log with other columns fails} -body {
    set path [log columns {{a {0.2 0.1 0.3 0.3 0.4} 80 60 2}}]
    write_text $path [string map {first_fall_ns delay_ns} [read_text $path]]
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
    lindex [front::calibration [second {0.18 0.10 0.29 0.27 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.04

test front-margin-order {the margin does not depend on which corner holds it} -body {
    lindex [front::calibration [second {0.17 0.10 0.29 0.30 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.04

test front-margin-higher-start {the screen takes the higher of its two starts} -body {
    lindex [front::calibration [second {0.21 0.11 0.29 {0.31 0.27} 0.42}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.00

test front-margin-negative {gaps below zero give a margin of zero} -body {
    lindex [front::calibration [second {0.22 0.12 0.30 0.32 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.00

test front-margin-missing {a corner missing from the extracted figures fails} -body {
    front::calibration [second {0.18 0.10 0.29 0.27 0.43}] [lrange [gaps_rows {0.21 0.11 0.29 0.31 0.42}] 0 3]
} -returnCodes error -match glob -result {*no slow_1p08V_n40C}

test front-margin-one-none {a corner where only one side converts cannot calibrate} -body {
    list [catch {front::calibration [second {0.18 0.10 0.29 0.27 0.43}] [gaps_rows {0.21 0.11 0.29 none 0.42}]} one] \
        [catch {front::calibration [second {0.18 0.10 0.29 {0.27 none} 0.43}] [gaps_rows {0.21 0.11 0.29 0.31 0.42}]} other] \
        [string match "*at sf_1p20V_n40C only one*" $one] [string match "*at sf_1p20V_n40C only one*" $other]
} -result {1 1 1 1}

test front-margin-both-none {a corner where neither side converts adds no gap} -body {
    lassign [front::calibration [second {0.18 0.10 0.29 0.31 {0.3 none}}] [gaps_rows {0.21 0.11 0.29 0.31 none}]] margin gaps
    list $margin [dict get $gaps slow_1p08V_n40C]
} -result {0.03 {none none none}}

test front-margin-all-none {no corner on both sides gives no margin} -body {
    front::calibration [second {none none none none none}] [gaps_rows {none none none none none}]
} -returnCodes error -match glob -result {*no corner converts on both*}

# TRANSITION OF Y
# The stand-in's hand figures are R C ln 4 for 100 kOhm up and 200 kOhm down.
set stub [file join $cases sizing_stub_rc.spice]

test front-transition-hand {the 20% to 80% times match R C ln 4, each edge on its own side} -body {
    set values [front::transition $stub typ_1p20V_25C 0.30 [file join $scratch rc]]
    list [expr {abs([dict get $values transition_rise_ns] / (1e5 * 10e-15 * log(4) * 1e9) - 1) < 0.02}] \
        [expr {abs([dict get $values transition_fall_ns] / (2e5 * 10e-15 * log(4) * 1e9) - 1) < 0.02}]
} -result {1 1}

test front-transition-stuck {a Y that never switches fails} -body {
    set path [file join $scratch stuck.spice]
    write_text $path [string map {"stub_stuck = 0" "stub_stuck = 1"} [read_text $stub]]
    front::transition $path typ_1p20V_25C 0.30 [file join $scratch stuck]
} -returnCodes error -match glob -result {*ngspice failed*measure*rise_low*out of interval*}

test front-transition-corner {an unknown corner fails} -body {
    front::transition $stub nokit_corner 0.30 [file join $scratch nokit]
} -returnCodes error -match glob -result {*no corner nokit_corner*}

# SHORTED DIODES
set chosen_cell [file join $cases ls_mdcvs_en_x1_second_sizing.spice]

test front-short-diodes {the copy shorts Mp5 and Mp6 inside the subcircuit and keeps every device} -body {
    set path [file join $scratch shorted.spice]
    front::short_diodes $chosen_cell $path
    set text [read_text $path]
    list [regexp -all -line {^X} $text] [regexp -line {^Vshort5 nA nC 0\nVshort6 nB nD 0\n\.ends} $text]
} -result {17 1}

test front-short-diodes-missing {a netlist without the diode Mp6 fails} -body {
    set path [file join $scratch no_diode.spice]
    write_text $path [regsub -line {^XMp6 .*$} [read_text $chosen_cell] ""]
    front::short_diodes $path [file join $scratch no_diode_shorted.spice]
} -returnCodes error -match glob -result {*no diode XMp6 from nD to nB}

test front-short-diodes-absent {a missing netlist fails} -body {
    front::short_diodes [file join $scratch absent.spice] [file join $scratch absent_shorted.spice]
} -returnCodes error -match glob -result {*no netlist*}

# NAMES
test front-short {corner names read as process and temperature} -body {
    lmap corner $sizing::corners {front::short $corner}
} -result {{tt 25 C} {ss 125 C} {tt -40 C} {sf -40 C} {ss -40 C}}

cleanupTests
