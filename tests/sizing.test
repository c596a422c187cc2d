package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch

source [file join $root study sizing search.tcl]

proc result {vmins {static 1000} {fall 50} {energy 40}} {
    set result [dict create fall_ns $fall energy_fj $energy]
    foreach corner $sizing::corners vmin $vmins {
        dict set result vddl_min_v $corner $vmin
    }
    foreach corner $sizing::hot {
        dict set result static_pw $corner $static
    }
    return $result
}

# SCORE
test sizing-score-worst-cold {the worst corner's VDDL is the score} -body {
    lindex [sizing::score [result {0.21 0.11 0.29 0.31 0.42}]] 0
} -result 0.42

test sizing-score-worst-typical {the worst corner's VDDL is the score, other order} -body {
    lindex [sizing::score [result {0.42 0.11 0.29 0.31 0.21}]] 0
} -result 0.42

test sizing-score-tie-breaks {the fall at 1.2 V and the energy at 0.30 V follow} -body {
    lrange [sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 25 30]] 1 2
} -result {25 30}

test sizing-score-static-at-limit {static power at the limit is feasible} -body {
    llength [sizing::score [result {0.2 0.2 0.2 0.2 0.2} 50000]]
} -result 3

test sizing-score-static-past-limit {static power just past the limit is infeasible} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 0.2} 50001]
} -result {}

test sizing-score-never-converts {a corner without a lowest VDDL is infeasible} -body {
    sizing::score [result {0.2 0.2 0.2 none 0.2}]
} -result {}

test sizing-score-no-fall {a candidate without a fall at 1.2 V is infeasible} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 none]
} -result {}

test sizing-score-no-energy {without a conversion at 0.30 V the energy is none} -body {
    lindex [sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 50 none]] 2
} -result none

test sizing-score-missing-corner {a result without a study corner fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result vddl_min_v sf_1p20V_n40C
    sizing::score $result
} -returnCodes error -match glob -result {*no vddl_min_v at sf_1p20V_n40C}

test sizing-score-missing-static {a result without static power at a hot corner fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result static_pw slow_1p08V_125C
    sizing::score $result
} -returnCodes error -match glob -result {*no static_pw at slow_1p08V_125C}

test sizing-score-missing-fall {a result without a fall fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result fall_ns
    sizing::score $result
} -returnCodes error -match glob -result {*has no fall_ns}

test sizing-score-garbled {a lowest VDDL that is not a number fails} -body {
    sizing::score [result {0.2 0.2 0.2x 0.2 0.2}]
} -returnCodes error -match glob -result {*not a number*}

test sizing-score-nan {a lowest VDDL of nan fails} -body {
    sizing::score [result {0.2 nan 0.2 0.2 0.2}]
} -returnCodes error -match glob -result {*not a number: nan}

test sizing-score-garbled-energy {an energy that is not a number fails} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 50 4O]
} -returnCodes error -match glob -result {*energy_fj is not a number*}

test sizing-better-vmin {a lower VDDL wins} -body {
    list [sizing::better {0.28 90 10} {0.29 20 10}] [sizing::better {0.29 20 10} {0.28 90 10}]
} -result {1 0}

test sizing-better-fall {at equal VDDL the faster fall wins} -body {
    list [sizing::better {0.28 20 90} {0.28 30 10}] [sizing::better {0.28 30 10} {0.28 20 90}]
} -result {1 0}

test sizing-better-fall-tie {falls within 1% go to the energy} -body {
    list [sizing::better {0.28 20.1 9} {0.28 20 10}] [sizing::better {0.28 20 10} {0.28 20.1 9}]
} -result {1 0}

test sizing-better-fall-past-tie {falls just past 1% apart are not a tie} -body {
    list [sizing::better {0.28 20.3 9} {0.28 20 10}] [sizing::better {0.28 20 10} {0.28 20.3 9}]
} -result {0 1}

test sizing-better-energy-none {an energy of none loses the tie} -body {
    list [sizing::better {0.28 20 none} {0.28 20 90}] [sizing::better {0.28 20 90} {0.28 20 none}]
} -result {0 1}

test sizing-better-infeasible {an infeasible candidate always loses} -body {
    list [sizing::better {} {0.5 1e9 1}] [sizing::better {0.5 1e9 1} {}] [sizing::better {} {}]
} -result {0 1 0}

# CHOICE AND FRONT
test sizing-choose-fastest-within {the fastest fall within the bound less the margin is chosen} -body {
    sizing::choose {a {0.27 30 10} b {0.25 50 10} c {0.28 10 10}} 0.03
} -result a

test sizing-choose-order {the choice does not depend on the order} -body {
    sizing::choose {c {0.28 10 10} b {0.25 50 10} a {0.27 30 10}} 0.03
} -result a

test sizing-choose-just-past {a point 10 mV past the bound less the margin is left out} -body {
    sizing::choose {a {0.28 10 10} b {0.27 30 10}} 0.03
} -result b

test sizing-choose-none-within {with no point within, the least VDDL is chosen} -body {
    list [sizing::choose {a {0.33 10 10} b {0.31 50 10}} 0.03] [sizing::choose {b {0.31 50 10} a {0.33 10 10}} 0.03]
} -result {b b}

test sizing-choose-energy-tie {ties go to the energy at 0.30 V} -body {
    list [sizing::choose {a {0.26 30 12} b {0.25 30.1 10}} 0.03] [sizing::choose {b {0.25 30.1 10} a {0.26 30 12}} 0.03]
} -result {b b}

test sizing-choose-infeasible {infeasible points are never chosen} -body {
    sizing::choose {a {} b {0.29 50 10}} 0.03
} -result b

test sizing-choose-empty {no feasible point fails} -body {
    sizing::choose {a {}} 0.03
} -returnCodes error -match glob -result {*no feasible point*}

test sizing-choose-garbled-margin {a margin that is not a number fails} -body {
    sizing::choose {a {0.29 50 10}} 0.O3
} -returnCodes error -match glob -result {*margin is not a number*}

test sizing-front {points beaten in both VDDL and fall leave the front} -body {
    sizing::front {a {0.27 30 10} b {0.25 50 10} c {0.28 40 10} d {} e {0.25 60 1}}
} -result {b a}

# CORNERS AND STARTS
test sizing-corners {the study's corner file holds the five score corners} -body {
    file tail [sizing::check_corners]
} -result corners.toml

test sizing-corners-missing {a corner file without one of the score corners fails} -body {
    sizing::check_corners [file join $cases sizing_corners_missing.toml]
} -returnCodes error -match glob -result {*has no corner sf_1p20V_n40C}

test sizing-corners-garbled {a garbled corner fails} -body {
    sizing::check_corners [file join $cases sizing_corners_garbled.toml]
} -returnCodes error -match glob -result {*temp is not a number*}

test sizing-corners-absent {a missing corner file fails} -body {
    sizing::check_corners [file join $scratch absent.toml]
} -returnCodes error -match glob -result {*cannot read*}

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

test sizing-fingers {the pull-downs take the drawn finger count} -body {
    set point [sizing::point [sizing::read_sizes $template]]
    set counts {}
    foreach width {1 3 8} {
        set path [file join $scratch fingers_$width.spice]
        sizing::write_netlist $template [dict replace $point pull_down_width $width] $path
        set channel [open $path]
        regexp {\nXMn2 [^\n]* ng=(\d+)} [read $channel] -> count
        close $channel
        lappend counts $count
    }
    set counts
} -result {1 4 10}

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

test sizing-starts-first {the first start is the given point} -body {
    set point [sizing::point [sizing::read_sizes $template]]
    expr {[lindex [sizing::starts $point 3] 0] eq $point}
} -result 1

test sizing-starts-seeded {the starts are the same on every call} -body {
    set point [sizing::point [sizing::read_sizes $template]]
    list [llength [sizing::starts $point 4]] [expr {[sizing::starts $point 4] eq [sizing::starts $point 4]}]
} -result {4 1}

test sizing-starts-on-lists {every start lies on the search lists, within two steps} -body {
    set point [sizing::point [sizing::read_sizes $template]]
    set spaces [sizing::spaces]
    set bad {}
    foreach start [lrange [sizing::starts $point 6] 1 end] {
        dict for {variable value} $start {
            set values [lindex [dict get $spaces $variable] 2]
            set steps [expr {abs([lsearch -real $values $value] - [lsearch -real $values [dict get $point $variable]])}]
            if {[lsearch -real $values $value] < 0 || $steps > 2} {
                lappend bad $variable
            }
        }
    }
    set bad
} -result {}

test sizing-starts-empty {an empty start list fails} -body {
    sizing::starts [sizing::point [sizing::read_sizes $template]] 0
} -returnCodes error -match glob -result {*start list is empty*}

test sizing-starts-garbled {a start count that is not a number fails} -body {
    sizing::starts [sizing::point [sizing::read_sizes $template]] two
} -returnCodes error -match glob -result {*start list is empty*}

# LAYOUT CAPACITANCE
test sizing-capacitors {the extracted capacitors on the five nodes are kept} -body {
    set capacitors [sizing::layout_capacitors [file join $cases sizing_extracted.spice]]
    list [llength $capacitors] [lindex $capacitors 0]
} -result {6 {Clayout1 A na 1.8e-16}}

test sizing-capacitors-missing-node {a node without a capacitor fails} -body {
    set path [file join $scratch no_nd.spice]
    set channel [open [file join $cases sizing_extracted.spice]]
    set text [regsub -all -line {^C.* nd .*$} [read $channel] ""]
    close $channel
    set channel [open $path w]
    puts $channel $text
    close $channel
    sizing::layout_capacitors $path
} -returnCodes error -match glob -result {*no capacitor on nd}

test sizing-capacitors-garbled {an unreadable capacitor fails} -body {
    set path [file join $scratch garbled_cap.spice]
    set channel [open [file join $cases sizing_extracted.spice]]
    set text [string map {2.1e-16 2.1f-16} [read $channel]]
    close $channel
    set channel [open $path w]
    puts $channel $text
    close $channel
    sizing::layout_capacitors $path
} -returnCodes error -match glob -result {*unreadable capacitor*}

test sizing-capacitors-absent {a missing extracted netlist fails} -body {
    sizing::layout_capacitors [file join $scratch absent.spice]
} -returnCodes error -match glob -result {*no extracted netlist*}

test sizing-capacitance-round-trip {the written file reads back and lands inside the subcircuit} -body {
    set path [file join $scratch capacitance.spice]
    sizing::write_capacitance [file join $cases sizing_extracted.spice] $path
    set capacitors [sizing::read_capacitance $path]
    set candidate [file join $scratch with_caps.spice]
    sizing::write_netlist $template [sizing::point [sizing::read_sizes $template]] $candidate $capacitors
    set channel [open $candidate]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    list [llength $capacitors] [lindex $lines end-1] [lindex $lines end]
} -result {6 {Clayout6 nc nd 8.1e-16} .ends}

test sizing-capacitance-committed {the committed capacitance file reads} -body {
    expr {[llength [sizing::read_capacitance $sizing::capacitance_file]] > 0}
} -result 1

test sizing-capacitance-empty {a capacitance file without capacitors fails} -body {
    set path [file join $scratch empty_caps.spice]
    set channel [open $path w]
    puts $channel "* nothing"
    close $channel
    sizing::read_capacitance $path
} -returnCodes error -match glob -result {*holds no capacitor}

cleanupTests
