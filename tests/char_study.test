package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set scratch [file join $root build tests char_study]
file delete -force $scratch
file mkdir $scratch

source [file join $root study characterisation study.tcl]

# An arc result with rise and fall tables of two slews and two loads, each
# entry 1 ns unless the changes say otherwise.
proc result {changes} {
    set result [dict create]
    foreach edge {rise fall} {
        foreach kind {delay transition} {
            dict set result $edge $kind {{1e-9 1e-9} {1e-9 1e-9}}
        }
    }
    foreach {edge kind s l value} $changes {
        set rows [dict get $result $edge $kind]
        lset rows $s $l $value
        dict set result $edge $kind $rows
    }
    return $result
}

proc worst {first second} {
    lassign [study::worst $first $second {delay transition} $study::floor] change where
    list [format %.4f $change] [lrange $where 0 3]
}

# WORST CHANGE
test study-worst-1 {the larger of two changes wins when it comes last} -body {
    worst [result {rise delay 0 0 1.03e-9 fall transition 1 1 1.05e-9}] [result {}]
} -result {0.0500 {fall transition 1 1}}

test study-worst-2 {the larger of two changes wins when it comes first} -body {
    worst [result {rise delay 0 0 1.05e-9 fall transition 1 1 1.03e-9}] [result {}]
} -result {0.0500 {rise delay 0 0}}

test study-worst-3 {a change is taken against the second result} -body {
    worst [result {}] [result {rise delay 1 0 0.5e-9}]
} -result {1.0000 {rise delay 1 0}}

test study-worst-4 {an entry near zero is taken against 200 ps} -body {
    worst [result {fall delay 0 1 -17e-12}] [result {fall delay 0 1 -15e-12}]
} -result {0.0100 {fall delay 0 1}}

test study-worst-5 {a value that is no number fails} -body {
    study::worst [result {rise transition 1 1 nan}] [result {}] {delay transition} $study::floor
} -returnCodes error -result {study: rise transition at slew 1 load 1 is not a number}

test study-worst-6 {a missing table fails} -body {
    study::worst [dict remove [result {}] fall] [result {}] {delay transition} $study::floor
} -returnCodes error -result {study: the first result has no fall delay table}

test study-worst-7 {tables of different sizes fail} -body {
    set short [result {}]
    dict set short rise delay {{1e-9 1e-9}}
    study::worst $short [result {}] {delay transition} $study::floor
} -returnCodes error -result {study: the rise delay tables differ in size}

# FINER STEP
test study-finer-1 {reltol is divided by 8 and the other options stay} -body {
    study::finer {options {method=gear reltol=1e-5 chgtol=1e-16}}
} -result {options {method=gear reltol=1.25e-6 chgtol=1e-16}}

test study-finer-2 {options without reltol fail} -body {
    study::finer {options {method=gear}}
} -returnCodes error -result {study: the [spice] options set no reltol}

# HOLD DECK
source [file join $root tests reset_rule.tcl]

proc hold_deck {} {
    set config [file join $::root signoff peerrail.toml]
    study::hold_deck [config::corner $config typ_1p20V_25C_vddl1p20 $::root] \
        [file join $::root tests cases char_stub_enable.spice] ls_mdcvs_en_x1 [config::table $config spice $::root]
}

test study-hold-deck-1 {the hold deck keeps the reset rule} -body {
    reset_faults [hold_deck]
} -result {}

test study-hold-deck-2 {held trials start A at the level after the edge, and the trial from the operating point at the level before it} -body {
    lmap line [lsearch -all -inline -glob [hold_deck] "alterparam a_held = *"] {lindex $line end}
} -result {0 1.2 1.2 1.2 1.2 1.2 1.2 0 0 0 0 0}

# The stand-in keeps no state, so every hold gives R C ln 2 into 10 fF. The
# deck prints each crossing to seven digits, 10 ps at 20 us.
test study-hold-deck-3 {the hold deck on an ls_mdcvs_en_x1 stand-in gives R C ln 2 after every hold} -body {
    set figures {}
    foreach edge {rise fall} {
        foreach hold [concat 0 $study::holds] {
            lappend figures delay_${edge}_[expr {round($hold * 1e6)}]
        }
    }
    set values [measure::run_converged "stand-in hold" [file join $scratch hold] [hold_deck] $figures]
    set expected [expr {50e3 * $study::hold_load * log(2)}]
    dict filter $values script {name delay} {expr {abs($delay / $expected - 1) > 0.02}}
} -result {}

# REPORT
test study-report-1 {a missing result fails the report} -body {
    study::report [file join $scratch report.rst] [list [file join $scratch absent.txt]]
} -returnCodes error -match glob -result {measure: no result *absent.txt}

test study-report-2 {a result of neither kind fails the report} -body {
    set path [file join $scratch neither.txt]
    measure::write_result $path {cell ls_dcvs_x1 corner typ}
    study::report [file join $scratch report.rst] [list $path]
} -returnCodes error -match glob -result {study: *neither.txt holds neither a step nor a hold result}

test study-report-3 {a report without hold results fails} -body {
    set path [file join $scratch step.txt]
    measure::write_result $path {cell ls_dcvs_x1 corner typ pin A timing {0.001 {rise delay 0 0 1 1}} energy {0.002 {}}}
    study::report [file join $scratch report.rst] [list $path]
} -returnCodes error -result {study: the report needs step and hold results}

test study-report-4 {a garbled result fails the report} -body {
    set path [file join $scratch garbled.txt]
    set channel [open $path w]
    puts $channel "cell \{ls_dcvs_x1"
    close $channel
    study::report [file join $scratch report.rst] [list $path]
} -returnCodes error -match glob -result {measure: *garbled.txt is not a result}

cleanupTests
