package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set scratch [file join $root build tests sizing]
file delete -force $scratch
file mkdir $scratch

source [file join $root study sizing search.tcl]

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# A result whose corners take the given lowest VDDLs. A corner given as one
# value has it from both held starts, and a pair gives low, then high.
proc result {vmins {static 1000} {fall 50} {energy 40}} {
    set result [dict create first_fall_ns $fall fall_ns 45 energy_fj $energy]
    foreach corner $sizing::corners vmin $vmins {
        if {[llength $vmin] == 1} {
            lappend vmin $vmin
        }
        dict set result vddl_min_v $corner [dict create low [lindex $vmin 0] high [lindex $vmin 1]]
    }
    foreach corner $sizing::hot {
        dict set result static_pw $corner $static
    }
    return $result
}

# SCORE
test sizing-score-worst-cold {the worst corner's VDDL is the score} -body {
    lrange [sizing::score [result {0.21 0.11 0.29 0.31 0.42}]] 0 1
} -result {0 0.42}

test sizing-score-worst-typical {the worst corner's VDDL is the score, other order} -body {
    lrange [sizing::score [result {0.42 0.11 0.29 0.31 0.21}]] 0 1
} -result {0 0.42}

test sizing-score-higher-start {a corner takes the higher of its two starts, in both orders} -body {
    list [lindex [sizing::score [result {0.2 0.2 0.2 0.2 {0.25 0.31}}]] 1] \
        [lindex [sizing::score [result {0.2 0.2 0.2 0.2 {0.31 0.25}}]] 1]
} -result {0.31 0.31}

test sizing-score-starts-disagree {a corner where one start converts and the other never does has none} -body {
    list [sizing::corner_vmin [result {0.2 0.2 0.2 0.2 {0.30 none}}] slow_1p08V_n40C] \
        [sizing::corner_vmin [result {0.2 0.2 0.2 0.2 {none 0.30}}] slow_1p08V_n40C] \
        [sizing::score [result {0.2 0.2 0.2 0.2 {0.30 none}}]]
} -result {none none {1 0.2 50 40}}

test sizing-score-tie-breaks {the first fall at 1.2 V and the energy at 0.30 V follow} -body {
    lrange [sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 25 30]] 2 3
} -result {25 30}

test sizing-score-static-at-limit {static power at the limit is feasible} -body {
    llength [sizing::score [result {0.2 0.2 0.2 0.2 0.2} 50000]]
} -result 4

test sizing-score-static-past-limit {static power just past the limit is infeasible} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 0.2} 50001]
} -result {}

test sizing-score-never-converts {a corner without a lowest VDDL is counted} -body {
    sizing::score [result {0.2 0.2 0.2 none 0.3}]
} -result {1 0.3 50 40}

test sizing-score-no-corner-converts {a candidate that converts at no corner is infeasible} -body {
    sizing::score [result {none none none none none}]
} -result {}

test sizing-score-no-fall {a candidate without a first fall at 1.2 V is infeasible} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 none]
} -result {}

test sizing-score-no-energy {without a conversion at 0.30 V the energy is none} -body {
    lindex [sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 50 none]] 3
} -result none

test sizing-score-missing-corner {a result without a study corner fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result vddl_min_v sf_1p20V_n40C
    sizing::score $result
} -returnCodes error -match glob -result {*no vddl_min_v at sf_1p20V_n40C}

test sizing-score-missing-start {a result without one held start fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result vddl_min_v typ_1p20V_n40C high
    sizing::score $result
} -returnCodes error -match glob -result {*no vddl_min_v at typ_1p20V_n40C from A held high}

test sizing-score-missing-static {a result without static power at a hot corner fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result static_pw slow_1p08V_125C
    sizing::score $result
} -returnCodes error -match glob -result {*no static_pw at slow_1p08V_125C}

test sizing-score-missing-fall {a result without a first fall fails} -body {
    set result [result {0.2 0.2 0.2 0.2 0.2}]
    dict unset result first_fall_ns
    sizing::score $result
} -returnCodes error -match glob -result {*has no first_fall_ns}

test sizing-score-garbled {a lowest VDDL that is not a number fails} -body {
    sizing::score [result {0.2 0.2 0.2x 0.2 0.2}]
} -returnCodes error -match glob -result {*not a number*}

test sizing-score-nan {a lowest VDDL of nan fails} -body {
    sizing::score [result {0.2 nan 0.2 0.2 0.2}]
} -returnCodes error -match glob -result {*not a number: nan}

test sizing-score-garbled-start {a garbled start beside one that never converts still fails} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 {none 0.3O}}]
} -returnCodes error -match glob -result {*from A held high is not a number: 0.3O}

test sizing-score-garbled-energy {an energy that is not a number fails} -body {
    sizing::score [result {0.2 0.2 0.2 0.2 0.2} 1000 50 4O]
} -returnCodes error -match glob -result {*energy_fj is not a number*}

test sizing-better-missing {fewer corners without conversion win over a lower VDDL} -body {
    list [sizing::better {0 0.45 90 10} {1 0.25 20 10}] [sizing::better {1 0.25 20 10} {0 0.45 90 10}]
} -result {1 0}

test sizing-better-vmin {a lower VDDL wins} -body {
    list [sizing::better {0 0.28 90 10} {0 0.29 20 10}] [sizing::better {0 0.29 20 10} {0 0.28 90 10}]
} -result {1 0}

test sizing-better-fall {at equal VDDL the faster fall wins} -body {
    list [sizing::better {0 0.28 20 90} {0 0.28 30 10}] [sizing::better {0 0.28 30 10} {0 0.28 20 90}]
} -result {1 0}

test sizing-better-fall-tie {falls within 1% go to the energy} -body {
    list [sizing::better {0 0.28 20.1 9} {0 0.28 20 10}] [sizing::better {0 0.28 20 10} {0 0.28 20.1 9}]
} -result {1 0}

test sizing-better-fall-past-tie {falls just past 1% apart are not a tie} -body {
    list [sizing::better {0 0.28 20.3 9} {0 0.28 20 10}] [sizing::better {0 0.28 20 10} {0 0.28 20.3 9}]
} -result {0 1}

test sizing-better-energy-none {an energy of none loses the tie} -body {
    list [sizing::better {0 0.28 20 none} {0 0.28 20 90}] [sizing::better {0 0.28 20 90} {0 0.28 20 none}]
} -result {0 1}

test sizing-better-infeasible {an infeasible candidate always loses} -body {
    list [sizing::better {} {4 0.5 1e9 1}] [sizing::better {4 0.5 1e9 1} {}] [sizing::better {} {}]
} -result {0 1 0}

# CHOICE AND FRONT
test sizing-choose-fastest-within {the fastest fall within the bound less the margin is chosen} -body {
    sizing::choose {a {0 0.27 30 10} b {0 0.25 50 10} c {0 0.28 10 10}} 0.03
} -result a

test sizing-choose-order {the choice does not depend on the order} -body {
    sizing::choose {c {0 0.28 10 10} b {0 0.25 50 10} a {0 0.27 30 10}} 0.03
} -result a

test sizing-choose-just-past {a point 10 mV past the bound less the margin is left out} -body {
    sizing::choose {a {0 0.28 10 10} b {0 0.27 30 10}} 0.03
} -result b

test sizing-choose-none-within {with no point within, the fastest fall within 10 mV of the least VDDL is chosen} -body {
    list [sizing::choose {a {0 0.33 10 10} b {0 0.31 50 10} c {0 0.32 40 10}} 0.03] \
        [sizing::choose {c {0 0.32 40 10} b {0 0.31 50 10} a {0 0.33 10 10}} 0.03]
} -result {c c}

test sizing-choose-none-within-past {a point 20 mV above the least VDDL is left out however fast} -body {
    list [sizing::choose {a {0 0.33 10 10} b {0 0.31 50 10}} 0.03] [sizing::choose {b {0 0.31 50 10} a {0 0.33 10 10}} 0.03]
} -result {b b}

test sizing-choose-energy-tie {ties go to the energy at 0.30 V} -body {
    list [sizing::choose {a {0 0.26 30 12} b {0 0.25 30.1 10}} 0.03] [sizing::choose {b {0 0.25 30.1 10} a {0 0.26 30 12}} 0.03]
} -result {b b}

test sizing-choose-infeasible {infeasible points and points with a corner that never converts are never chosen} -body {
    sizing::choose {a {} b {0 0.29 50 10} c {1 0.2 10 10}} 0.03
} -result b

test sizing-choose-empty {no point that converts at every corner fails} -body {
    sizing::choose {a {} b {1 0.2 10 10}} 0.03
} -returnCodes error -match glob -result {*no point converts at every corner*}

test sizing-choose-garbled-margin {a margin that is not a number fails} -body {
    sizing::choose {a {0 0.29 50 10}} 0.O3
} -returnCodes error -match glob -result {*margin is not a number*}

test sizing-front {points beaten in both VDDL and fall leave the front} -body {
    sizing::front {a {0 0.27 30 10} b {0 0.25 50 10} c {0 0.28 40 10} d {} e {0 0.25 60 1} f {1 0.2 10 1}}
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

test sizing-starts-named {the named starts come first, the second sizing's point ahead} -body {
    set starts [sizing::starts 2]
    list [dict keys $starts] [expr {[dict get $starts second] eq $sizing::second}]
} -result {{second first strong_pull_up seeded_1 seeded_2} 1}

test sizing-starts-second-drawn {the second start is the point of the study's copy of the second sizing} -body {
    expr {[sizing::point [sizing::read_sizes [file join $cases ls_mdcvs_en_x1_second_sizing.spice]]] eq $sizing::second}
} -result 1

test sizing-starts-seeded {the starts are the same on every call} -body {
    expr {[sizing::starts 3] eq [sizing::starts 3]}
} -result 1

test sizing-starts-on-lists {every seeded start lies on the search lists, within two steps} -body {
    set spaces [sizing::spaces]
    set bad {}
    dict for {name start} [lrange [sizing::starts 6] 6 end] {
        dict for {variable value} $start {
            set values [lindex [dict get $spaces $variable] 2]
            set steps [expr {abs([lsearch -real $values $value] - [lsearch -real $values [dict get $sizing::second $variable]])}]
            if {[lsearch -real $values $value] < 0 || $steps > 2} {
                lappend bad $variable
            }
        }
    }
    set bad
} -result {}

test sizing-starts-none-seeded {without seeded starts only the named ones run} -body {
    dict size [sizing::starts 0]
} -result 3

test sizing-starts-garbled {a count of seeded starts that is not a count fails} -body {
    list [catch {sizing::starts two} one] [catch {sizing::starts -1} other] $one
} -result {1 1 {sizing: the count of seeded starts is not a count: 'two'}}

test sizing-start-off-list {a named start with a size off the search lists fails} -body {
    sizing::check_point [dict replace $sizing::second cross_width 0.4] probe
} -returnCodes error -match glob -result {*start probe has cross_width = 0.4, which is not among*}

test sizing-start-missing-variable {a named start without a variable fails} -body {
    sizing::check_point [dict remove $sizing::second trim_length] probe
} -returnCodes error -match glob -result {*start probe has no trim_length}

# RESUME
# A stand-in for the job pool. Mp1 narrower than 0.3 um never converts at
# ss -40 C from A held high, and a shorter Mp1 lowers that corner's VDDL, so
# the descent has a way to go. It counts the points that it simulates.
proc fake_pool {tasks periods} {
    set results {}
    foreach {key folder netlist} $tasks {
        incr ::simulated
        set sizes [sizing::read_sizes $netlist]
        set high [expr {[dict get $sizes Mp1 w] < 0.3 ? "none" : 0.2 + 0.02 * [dict get $sizes Mp1 l]}]
        dict set results $key [result [list 0.2 0.2 0.2 0.2 [list 0.2 $high]]]
    }
    return $results
}

proc with_fake_pool {script} {
    rename sizing::evaluate_all real_pool
    rename fake_pool sizing::evaluate_all
    try {
        uplevel 1 $script
    } finally {
        rename sizing::evaluate_all fake_pool
        rename real_pool sizing::evaluate_all
    }
}

test sizing-resume {a resumed descent starts at the best point of the log and simulates no point twice} -body {
    set folder [file join $scratch resume]
    with_fake_pool {
        sizing::search $template $folder 4 1 0
        set before [sizing::read_log [file join $folder search.csv]]
        set ::simulated 0
        set found [lindex [sizing::resume $template $folder 4 2] 0]
    }
    set after [sizing::read_log [file join $folder search.csv]]
    set complete [lmap row $before {
        if {[dict get $row point cross_width] < 0.3} continue
        list [dict get $row candidate] [dict get $row point cross_length]
    }]
    set best [lindex [lsort -real -index 1 $complete] 0]
    set known [lmap row $before {dict get $row point}]
    set added [lrange $after [llength $before] end]
    set new [lsort -unique [lmap row $added {
        if {[dict get $row point] in $known} continue
        dict get $row point
    }]]
    list [expr {[lindex $found 1] eq "resumed_[lindex $best 0]"}] [lindex $best 1] [dict get [lindex $found 2] cross_length] \
        [expr {[dict get [lindex $added 0] variable] eq [lindex $found 1]}] [expr {$::simulated == [llength $new]}] \
        [llength [split [string trim [read_text [file join $folder commit.txt]]] \n]]
} -result {1 2 1 1 1 2}

test sizing-resume-nothing {a log without a point that converts everywhere cannot be resumed} -body {
    set folder [file join $scratch resume_nothing]
    file mkdir $folder
    set channel [open [file join $folder search.csv] w]
    puts $channel [join [sizing::columns] ,]
    puts $channel [join [concat {1 0 s1r0c1 second} 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.2 0.3 none 1 0.2 50 45 40 1000 1000 \
        [dict values $sizing::second]] ,]
    close $channel
    sizing::resume $template $folder 4 2
} -returnCodes error -match glob -result {*no point of * converts at every corner*}

test sizing-resume-no-log {resuming without a log fails} -body {
    sizing::resume $template [file join $scratch resume_absent] 4 2
} -returnCodes error -match glob -result {*no search log*}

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
