package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch

source [file join $root study sizing search.tcl]

proc result {vmin_typ vmin_slow {static 1000} {converts 1} {delay 50} {energy 40}} {
    set result [dict create]
    foreach corner $sizing::corners vmin [list $vmin_typ $vmin_slow] {
        dict set result $corner vddl_min_v $vmin
        dict set result $corner 0.30 static_pw $static
        dict set result $corner 0.40 converts $converts
        dict set result $corner 0.40 delay_rise_ns 5
        dict set result $corner 0.40 delay_fall_ns $delay
        dict set result $corner 0.40 energy_fj $energy
    }
    return $result
}

# RANKING
test sizing-score-worse-corner-typ {the worse corner's VDDL is the score} -body {
    lindex [sizing::score [result 0.22 0.12]] 0
} -result 0.22

test sizing-score-worse-corner-slow {the worse corner's VDDL is the score, other order} -body {
    lindex [sizing::score [result 0.12 0.22]] 0
} -result 0.22

test sizing-score-product {the tie-break is the slower edge times the energy} -body {
    lindex [sizing::score [result 0.2 0.2 1000 1 50 40]] 1
} -result 2000

test sizing-score-static-at-limit {static power at the limit is feasible} -body {
    llength [sizing::score [result 0.2 0.2 50000]]
} -result 2

test sizing-score-static-past-limit {static power just past the limit is infeasible} -body {
    sizing::score [result 0.2 0.2 50001]
} -result {}

test sizing-score-never-converts {a corner without a lowest VDDL is infeasible} -body {
    sizing::score [result none 0.2]
} -result {}

test sizing-score-no-conversion-at-0p40 {a candidate that fails at 0.40 V is infeasible} -body {
    sizing::score [result 0.2 0.2 1000 0]
} -result {}

test sizing-score-missing {a result without a figure fails} -body {
    set result [result 0.2 0.2]
    dict unset result slow_1p08V_125C_vddl1p20 0.30
    sizing::score $result
} -returnCodes error -match glob -result {*has no 0.30 static_pw}

test sizing-score-garbled {a lowest VDDL that is not a number fails} -body {
    sizing::score [result 0.2x 0.2]
} -returnCodes error -match glob -result {*not a number*}

test sizing-score-nan {a lowest VDDL of nan fails} -body {
    sizing::score [result nan 0.2]
} -returnCodes error -match glob -result {*not a number: nan}

test sizing-better-vmin {a lower VDDL wins} -body {
    list [sizing::better {0.18 5000} {0.19 100}] [sizing::better {0.19 100} {0.18 5000}]
} -result {1 0}

test sizing-better-product {at equal VDDL the lower product wins} -body {
    list [sizing::better {0.18 100} {0.18 200}] [sizing::better {0.18 200} {0.18 100}]
} -result {1 0}

test sizing-better-infeasible {an infeasible candidate always loses} -body {
    list [sizing::better {} {0.5 1e9}] [sizing::better {0.5 1e9} {}] [sizing::better {} {}]
} -result {0 1 0}

# NETLISTS
set template [file join $cases sizing_cell.spice]

test sizing-point {the start point is read from the netlist} -body {
    dict get [sizing::point [sizing::read_sizes $template]] pull_down_length
} -result 0.35

test sizing-round-trip {a written candidate reads back as the same point} -body {
    set point [sizing::point [sizing::read_sizes $template]]
    set point [dict replace $point cross_length 8 pull_down_width 6]
    set path [file join $scratch candidate.spice]
    sizing::write_netlist $template $point $path
    expr {[sizing::point [sizing::read_sizes $path]] eq $point}
} -result 1

test sizing-neighbours-ends {a variable at the end of its list steps one way only} -body {
    set point [sizing::point [sizing::read_sizes $template]]
    llength [lsearch -all [sizing::neighbours $point] cross_width]
} -result 1

test sizing-unequal-pair {a pair with different sizes fails} -body {
    set sizes [sizing::read_sizes $template]
    dict set sizes Mn2 w 3
    sizing::point $sizes
} -returnCodes error -match glob -result {*differ in w*}

test sizing-value-off-list {a size that is not in the search space fails} -body {
    set sizes [sizing::read_sizes $template]
    dict set sizes Mn1 w 2.5
    dict set sizes Mn2 w 2.5
    sizing::point $sizes
} -returnCodes error -match glob -result {*not among*}

test sizing-missing-device {a netlist without a searched device fails} -body {
    set channel [open $template]
    set text [string map {XMp7 XQp7} [read $channel]]
    close $channel
    set path [file join $scratch no_trim.spice]
    set channel [open $path w]
    puts $channel $text
    close $channel
    sizing::point [sizing::read_sizes $path]
} -returnCodes error -match glob -result {*has no w of Mp7*}

test sizing-missing-netlist {a missing netlist fails} -body {
    sizing::read_sizes [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*no netlist*}

test sizing-start-moved {a start pair moves one variable} -body {
    set point [sizing::start_point $template {pull_down_width=8 cross_length=8}]
    list [dict get $point pull_down_width] [dict get $point cross_length] [dict get $point trim_width]
} -result {8 8 2}

test sizing-start-unknown {a start pair of an unknown variable fails} -body {
    sizing::start_point $template {pull_up_width=8}
} -returnCodes error -match glob -result {*not variable=value*}

test sizing-start-off-list {a start value off the variable's list fails} -body {
    sizing::start_point $template {pull_down_width=7}
} -returnCodes error -match glob -result {*not among*}

test sizing-start-garbled {a garbled start pair fails} -body {
    sizing::start_point $template {pull_down_width:8}
} -returnCodes error -match glob -result {*not variable=value*}

cleanupTests
