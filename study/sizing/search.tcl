namespace eval sizing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script [file normalize [info script]]
    variable corners_file [file join $root study corners.toml]
    variable capacitance_file [file join $root study sizing layout_capacitance.spice]

    # SCORE CORNERS
    # The lowest converting VDDL is taken at every study corner. The fall at
    # 1.2 V and the energy at 0.30 V are taken at the typical one, and static
    # power at the two hot ones, where the pull-downs leak most.
    variable corners {typ_1p20V_25C slow_1p08V_125C typ_1p20V_n40C sf_1p20V_n40C slow_1p08V_n40C}
    variable typical typ_1p20V_25C
    variable hot {typ_1p20V_25C slow_1p08V_125C}

    # SEARCH SPACE
    # Each variable sets one attribute of a group of devices that stay equal,
    # and lists the values (um) that the search may step through.
    variable space {
        pull_down_width    {Mn1 Mn2} w {1 2 3 4 6 8 10}
        pull_down_length   {Mn1 Mn2} l {0.13 0.18 0.25 0.35 0.5 0.8}
        cross_width        {Mp1 Mp2} w {0.15 0.3 0.5}
        cross_length       {Mp1 Mp2} l {0.5 1 1.5 2 3 4 6 8}
        diode_width        {Mp5 Mp6} w {0.15 0.3 0.6 1}
        diode_length       {Mp5 Mp6} l {0.13 0.25 0.5}
        trim_width         {Mp7 Mp8} w {0.5 1 2 4 6 8 12}
        trim_length        {Mp7 Mp8} l {0.13 0.18 0.25 0.5}
        input_pmos_width   {Mp3} w {0.5 1 2 4 6 8}
        input_pmos_length  {Mp3} l {0.13 0.18 0.25 0.35}
        input_nmos_width   {Mn3} w {0.3 0.5 1}
        input_nmos_length  {Mn3} l {0.13 0.25 0.35 0.5 0.8}
        footer_width       {Mn5 Mn6} w {0.5 1 2}
        output_pmos_width  {Mp4} w {0.3 0.5 1}
        output_nmos_width  {Mn4 Mn8} w {0.3 0.5 1}
    }

    # NAMED STARTS
    # The second sizing's point, drawn today with Mn4 and Mn8 at 0.96 um, the
    # first sizing's point, and the strong pull-up point that began start 2 of
    # the second search.
    variable second [dict create \
        pull_down_width 8 pull_down_length 0.8 cross_width 0.15 cross_length 6 \
        diode_width 0.15 diode_length 0.13 trim_width 4 trim_length 0.13 \
        input_pmos_width 4 input_pmos_length 0.13 input_nmos_width 1 input_nmos_length 0.13 \
        footer_width 2 output_pmos_width 0.3 output_nmos_width 1]
    variable named [list second $second first [dict replace $second \
            pull_down_length 0.5 trim_width 2 input_pmos_width 6 input_nmos_width 0.5 \
            input_nmos_length 0.25 output_nmos_width 0.5] \
        strong_pull_up [dict replace $second \
            pull_down_width 6 pull_down_length 0.5 cross_width 0.5 cross_length 3 trim_width 1 \
            input_pmos_width 8 input_pmos_length 0.18 input_nmos_width 0.3 input_nmos_length 0.35 \
            footer_width 0.5 output_nmos_width 0.3]]

    # The two held starts, by the level of A times VDDL
    variable held {low 0 high 1}

    variable jobs 7

    # The screen takes a 2 ns step where the benches take 1 ns, to run twice
    # as fast. The chosen sizes are measured again with the benches as they are.
    variable screen {step=2n}

    # Two falls within 1% count as equal, so that the energy can decide.
    variable fall_tie 0.01

    variable nodes {nA nB nC nD A_N}

    # The layout draws Mn1 and Mn2 as fingers of about 0.80 um, and the kit's
    # model takes a single finger's junctions as more than twice those drawn,
    # which doubles the static power at ss 125 C (doc/results.rst). The
    # candidate gives them the drawn finger count.
    variable fingers {Mn1 0.8 Mn2 0.8}
}

source [file join $sizing::root benches run.tcl]

# BOUNDS
# Static power at the bound is held to half the specification's limit, to
# leave room for the layout.
set sizing::bound_v [bench::vddl_bound]
set sizing::static_limit_pw [expr {[config::spec_bound $bench::config mdcvs_x1_static_bound max $sizing::root] / 2.0}]

# CORNERS
# Every score corner must be in the study's corner file, whole.
proc sizing::check_corners {{path ""}} {
    variable corners
    variable corners_file
    variable root
    if {$path eq ""} {
        set path $corners_file
    }
    foreach name $corners {
        config::corner $path $name $root
    }
    return $path
}

# SIZES
proc sizing::read_sizes {netlist} {
    if {![file isfile $netlist]} {
        error "sizing: no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel

    set sizes [dict create]
    foreach line [split $text \n] {
        if {[regexp {^X(M[np]\d+)\s.*\sw=([\d.]+)u\s+l=([\d.]+)u} $line -> device width length]} {
            dict set sizes $device w $width
            dict set sizes $device l $length
        }
    }
    return $sizes
}

proc sizing::point {sizes} {
    variable space
    set point [dict create]
    foreach {variable devices attribute values} $space {
        set first [lindex $devices 0]
        if {![dict exists $sizes $first $attribute]} {
            error "sizing: the netlist has no $attribute of $first"
        }
        set value [dict get $sizes $first $attribute]
        foreach device $devices {
            if {[dict get $sizes $device $attribute] != $value} {
                error "sizing: $devices differ in $attribute"
            }
        }
        if {[lsearch -real $values $value] < 0} {
            error "sizing: $variable = $value is not among $values"
        }
        dict set point $variable $value
    }
    return $point
}

# The candidate is the template at the point's sizes, with the layout's
# capacitors added inside the subcircuit.
proc sizing::write_netlist {template point path {capacitors {}}} {
    variable space
    set channel [open $template]
    set text [read $channel]
    close $channel

    foreach {variable devices attribute values} $space {
        set value [dict get $point $variable]
        foreach device $devices {
            set pattern "(\\nX$device\\s\[^\\n\]*\\s$attribute=)\[\\d.\]+u"
            if {![regsub $pattern $text "\\1${value}u" text]} {
                error "sizing: $template has no $attribute on X$device"
            }
        }
    }
    dict for {device finger} $sizing::fingers {
        set width [dict get $point [sizing::variable_of $device w]]
        set count [expr {max(1, round($width / $finger))}]
        if {![regsub "(\\nX$device\\s\[^\\n\]*\\sng=)\\d+" $text "\\1$count" text]} {
            error "sizing: $template has no ng on X$device"
        }
    }
    if {[llength $capacitors]} {
        if {[regexp -all -nocase -line {^\.ends\M} $text] != 1} {
            error "sizing: $template does not hold exactly one subcircuit"
        }
        regsub -nocase -line {^\.ends\M} $text "[join $capacitors \n]\n.ends" text
    }
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc sizing::variable_of {device attribute} {
    variable space
    foreach {variable devices kind values} $space {
        if {$device in $devices && $kind eq $attribute} {
            return $variable
        }
    }
    error "sizing: no variable sets $attribute of $device"
}

# LAYOUT CAPACITANCE
# The extracted cell's capacitors that touch the latch nodes and A_N, renamed
# and kept between the same two nets. Net names match the schematic's, since
# SPICE reads them without case.
proc sizing::layout_capacitors {extracted} {
    variable nodes
    set text [measure::text $extracted "sizing: no extracted netlist $extracted"]
    set wanted [lmap node $nodes {string tolower $node}]
    set found [dict create]
    set capacitors {}
    foreach line [split $text \n] {
        if {![regexp -nocase {^C} $line]} {
            continue
        }
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> first second value]
                || ![measure::finite $value]} {
            error "sizing: $extracted: unreadable capacitor: $line"
        }
        set touched 0
        foreach end [list [string tolower $first] [string tolower $second]] {
            if {$end in $wanted} {
                dict incr found $end
                set touched 1
            }
        }
        if {!$touched} {
            continue
        }
        lappend capacitors "Clayout[expr {[llength $capacitors] + 1}] $first $second $value"
    }
    foreach node $wanted {
        if {![dict exists $found $node]} {
            error "sizing: $extracted has no capacitor on $node"
        }
    }
    return $capacitors
}

proc sizing::write_capacitance {extracted path} {
    set capacitors [sizing::layout_capacitors $extracted]
    set channel [open $path w]
    puts $channel "* Generated by study/sizing/search.tcl capacitance from $extracted"
    puts $channel [join $capacitors \n]
    close $channel
}

proc sizing::read_capacitance {path} {
    set text [measure::text $path "sizing: no layout capacitance $path"]
    set capacitors {}
    foreach line [split $text \n] {
        if {[regexp {^\s*(\*.*)?$} $line]} {
            continue
        }
        if {![regexp {^Clayout\d+\s+\S+\s+\S+\s+(\S+)$} $line -> value] || ![measure::finite $value]} {
            error "sizing: $path: unreadable capacitor: $line"
        }
        lappend capacitors $line
    }
    if {![llength $capacitors]} {
        error "sizing: $path holds no capacitor"
    }
    return $capacitors
}

# CANDIDATE
# The screen runs the specification's decks with fewer periods. The vmin
# deck bisects each held start on its own, so that a start that never
# converts shows in the result.
proc sizing::evaluate {folder netlist periods} {
    variable root
    variable corners
    variable typical
    variable hot
    variable held
    variable bound_v
    variable screen
    set config [sizing::check_corners]
    set vmin [file join $root benches vmin_mdcvs_x1.sp]
    set convert [file join $root benches convert_mdcvs_x1.sp]
    set optional [concat $bench::transient $bench::first]

    set result [dict create]
    foreach corner $corners {
        dict for {start level} $held {
            set values [bench::run $vmin $corner $netlist [file join $folder vmin_${corner}_$start] \
                [list periods=$periods only_start=$level {*}$screen] vddl_min_v $config]
            dict set result vddl_min_v $corner $start [bench::figure $values vddl_min_v]
        }
    }

    # A fall is only given where the cell converts from both starts.
    set values [bench::run $convert $typical $netlist [file join $folder fall] \
        [list vddl=1.20 periods=$periods {*}$screen] $optional $config]
    set converts [dict get $values converts]
    dict set result first_fall_ns [expr {$converts ? [bench::figure $values first_fall_ns] : "none"}]
    dict set result fall_ns [bench::figure $values delay_fall_ns]

    foreach corner $hot {
        set values [bench::run $convert $corner $netlist [file join $folder low_$corner] \
            [list vddl=$bound_v periods=$periods {*}$screen] $optional $config]
        dict set result static_pw $corner [dict get $values static_pw]
        if {$corner eq $typical} {
            dict set result energy_fj [bench::figure $values energy_fj]
        }
    }
    return $result
}

# SCORE
# A corner's lowest VDDL is the higher of its two starts', and a corner where
# either start never converts has none. A candidate is feasible when it
# converts at 1.2 V at the typical corner and meets the static power limit at
# 0.30 V at both hot corners. Its score counts the corners that never convert,
# then takes the worst lowest VDDL of the others, the first fall at 1.2 V, and
# the energy at 0.30 V, which is none where the typical corner does not
# convert at 0.30 V. Only a score without such corners goes on the front.
proc sizing::corner_vmin {result corner} {
    variable held
    if {![dict exists $result vddl_min_v $corner]} {
        error "sizing: the result has no vddl_min_v at $corner"
    }
    set worst ""
    foreach start [dict keys $held] {
        if {![dict exists $result vddl_min_v $corner $start]} {
            error "sizing: the result has no vddl_min_v at $corner from A held $start"
        }
        set value [dict get $result vddl_min_v $corner $start]
        if {$value eq "none"} {
            set worst none
        } elseif {![measure::finite $value]} {
            error "sizing: vddl_min_v at $corner from A held $start is not a number: $value"
        } elseif {$worst ne "none" && ($worst eq "" || $value > $worst)} {
            set worst $value
        }
    }
    return $worst
}

proc sizing::score {result} {
    variable corners
    variable hot
    variable static_limit_pw
    foreach key {vddl_min_v first_fall_ns energy_fj static_pw} {
        if {![dict exists $result $key]} {
            error "sizing: the result has no $key"
        }
    }

    set feasible 1
    set missing 0
    set worst 0
    foreach corner $corners {
        set value [sizing::corner_vmin $result $corner]
        if {$value eq "none"} {
            incr missing
        } else {
            set worst [expr {max($worst, $value)}]
        }
    }
    foreach corner $hot {
        if {![dict exists $result static_pw $corner]} {
            error "sizing: the result has no static_pw at $corner"
        }
        set value [dict get $result static_pw $corner]
        if {![measure::finite $value]} {
            error "sizing: static_pw at $corner is not a number: $value"
        }
        if {$value > $static_limit_pw} {
            set feasible 0
        }
    }
    foreach key {first_fall_ns energy_fj} {
        set value [dict get $result $key]
        if {$value ne "none" && ![measure::finite $value]} {
            error "sizing: $key is not a number: $value"
        }
    }
    if {!$feasible || [dict get $result first_fall_ns] eq "none" || $missing == [llength $corners]} {
        return {}
    }
    return [list $missing $worst [dict get $result first_fall_ns] [dict get $result energy_fj]]
}

# An empty score is infeasible and loses to every feasible one.
proc sizing::better {score other} {
    variable fall_tie
    if {![llength $score]} {
        return 0
    }
    if {![llength $other]} {
        return 1
    }
    lassign $score missing vmin fall energy
    lassign $other other_missing other_vmin other_fall other_energy
    if {$missing != $other_missing} {
        return [expr {$missing < $other_missing}]
    }
    if {abs($vmin - $other_vmin) > 0.005} {
        return [expr {$vmin < $other_vmin}]
    }
    if {abs($fall - $other_fall) > $fall_tie * min($fall, $other_fall)} {
        return [expr {$fall < $other_fall}]
    }
    return [sizing::less_energy $energy $other_energy]
}

proc sizing::less_energy {energy other} {
    if {$energy eq "none"} {
        return 0
    }
    if {$other eq "none"} {
        return 1
    }
    return [expr {$energy < $other}]
}

# A score that converts at every corner
proc sizing::complete {score} {
    expr {[llength $score] && [lindex $score 0] == 0}
}

# CHOICE
# The rule of the study, over points that convert at every corner: the least
# first fall among points whose worst corner converts at the bound less the
# margin. Without one, the least worst-corner VDDL, and the least first fall
# among points within 10 mV of it. Falls within 1% and VDDLs on the same step
# go to the energy at 0.30 V. points is a dict of key and score.
proc sizing::choose {points margin} {
    variable bound_v
    variable fall_tie
    if {![measure::finite $margin]} {
        error "sizing: the margin is not a number: $margin"
    }
    set limit [expr {$bound_v - $margin + 1e-9}]
    set complete [dict filter $points script {key score} {sizing::complete $score}]
    if {![dict size $complete]} {
        error "sizing: no point converts at every corner, so there is none to choose"
    }
    set within [dict filter $complete script {key score} {expr {[lindex $score 1] <= $limit}}]
    if {![dict size $within]} {
        set least [lindex [dict get $complete [sizing::least $complete 1 0 0.005]] 1]
        set within [dict filter $complete script {key score} {expr {[lindex $score 1] <= $least + 0.01 + 1e-9}}]
    }
    return [sizing::least $within 2 $fall_tie 0]
}

# The key of the least score element at index. Values closer than the
# relative or absolute tie go to the energy at 0.30 V.
proc sizing::least {points index relative absolute} {
    set chosen ""
    dict for {key score} $points {
        if {$chosen eq ""} {
            set chosen $key
            continue
        }
        set best [dict get $points $chosen]
        set value [lindex $score $index]
        set best_value [lindex $best $index]
        if {abs($value - $best_value) > max($absolute, $relative * min($value, $best_value))} {
            set take [expr {$value < $best_value}]
        } else {
            set take [sizing::less_energy [lindex $score 3] [lindex $best 3]]
        }
        if {$take} {
            set chosen $key
        }
    }
    return $chosen
}

# The points that convert at every corner and that no other such point beats
# in both the worst-corner VDDL and the first fall, in order of VDDL
proc sizing::front {points} {
    set complete [dict filter $points script {key score} {sizing::complete $score}]
    set front {}
    dict for {key score} $complete {
        lassign $score missing vmin fall
        set beaten 0
        dict for {other other_score} $complete {
            lassign $other_score other_missing other_vmin other_fall
            if {$other_vmin <= $vmin && $other_fall <= $fall && ($other_vmin < $vmin || $other_fall < $fall)} {
                set beaten 1
                break
            }
        }
        if {!$beaten} {
            lappend front [list $key $vmin $fall]
        }
    }
    return [lmap entry [lsort -real -index 1 [lsort -real -index 2 $front]] {lindex $entry 0}]
}

# NEIGHBOURS AND STARTS
proc sizing::neighbours {point} {
    variable space
    set found {}
    foreach {variable devices attribute values} $space {
        set index [lsearch -real $values [dict get $point $variable]]
        foreach step {-1 1} {
            set next [expr {$index + $step}]
            if {$next >= 0 && $next < [llength $values]} {
                lappend found $variable [dict replace $point $variable [lindex $values $next]]
            }
        }
    }
    return $found
}

# The named starts come first, each checked against the search space. Seeded
# start k moves every variable of the second sizing's point by -2 to +2
# steps, drawn with seed k + 1, and stops at the ends of the lists.
proc sizing::starts {seeded} {
    variable space
    variable named
    variable second
    if {![string is integer -strict $seeded] || $seeded < 0} {
        error "sizing: the count of seeded starts is not a count: '$seeded'"
    }
    set starts {}
    dict for {name point} $named {
        sizing::check_point $point $name
        lappend starts $name $point
    }
    for {set number 1} {$number <= $seeded} {incr number} {
        expr {srand($number + 1)}
        set moved $second
        foreach {variable devices attribute values} $space {
            set index [lsearch -real $values [dict get $second $variable]]
            set index [expr {min([llength $values] - 1, max(0, $index + int(rand() * 5) - 2))}]
            dict set moved $variable [lindex $values $index]
        }
        lappend starts seeded_$number $moved
    }
    return $starts
}

proc sizing::check_point {point name} {
    variable space
    set variables {}
    foreach {variable devices attribute values} $space {
        lappend variables $variable
        if {![dict exists $point $variable]} {
            error "sizing: start $name has no $variable"
        }
        if {[lsearch -real $values [dict get $point $variable]] < 0} {
            error "sizing: start $name has $variable = [dict get $point $variable], which is not among $values"
        }
    }
    if {[dict keys $point] ne $variables} {
        error "sizing: start $name does not list the variables of the search space in its order"
    }
}

proc sizing::spaces {} {
    variable space
    set found [dict create]
    foreach {variable devices attribute values} $space {
        dict set found $variable [list $devices $attribute $values]
    }
    return $found
}

# JOB POOL
# Candidates are evaluated by child tclsh processes, a few at a time, each
# with its own run folders and one ngspice thread.
proc sizing::evaluate_all {tasks periods} {
    variable pool
    variable output
    array unset output
    set pool [dict create waiting $tasks running 0 results {} failed {}]
    sizing::start_jobs $periods
    while {[dict get $pool running] > 0} {
        vwait sizing::pool
    }
    if {[llength [dict get $pool failed]]} {
        error "sizing: [join [dict get $pool failed] {; }]"
    }
    return [dict get $pool results]
}

proc sizing::start_jobs {periods} {
    variable jobs
    variable script
    variable pool
    while {[dict get $pool running] < $jobs && [llength [dict get $pool waiting]]} {
        set waiting [lassign [dict get $pool waiting] key folder netlist]
        dict set pool waiting $waiting
        set channel [open |[list [info nameofexecutable] $script evaluate $folder $netlist $periods 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list sizing::collect $channel $key $periods]
        dict incr pool running
    }
}

proc sizing::collect {channel key periods} {
    variable pool
    variable output
    append output($key) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set text $output($key)
    if {[catch {close $channel} message]} {
        dict lappend pool failed "$key: [string trim $text] $message"
    } elseif {[catch {dict create {*}[string trim $text]} result]} {
        dict lappend pool failed "$key: unreadable result: $text"
    } else {
        dict set pool results $key $result
    }
    dict incr pool running -1
    sizing::start_jobs $periods
}

# SEARCH
# Coordinate descent from each start in turn: each round evaluates every
# one-step neighbour of the best point and moves to the best of them if it
# beats the current one. A point met before is not simulated again.
proc sizing::search {template folder periods rounds seeded} {
    sizing::check_corners
    set capacitors [sizing::read_capacitance $sizing::capacitance_file]
    set starts [sizing::starts $seeded]
    file delete -force $folder
    file mkdir $folder
    sizing::write_commit [file join $folder commit.txt]
    set log [open [file join $folder search.csv] w]
    puts $log [join [sizing::columns] ,]

    # The start points run together, keyed s<number>r0c1.
    set seen [dict create]
    set tasks {}
    set number 0
    foreach {name start} $starts {
        incr number
        if {![dict exists $seen $start]} {
            dict set seen $start {}
            lappend tasks {*}[sizing::tasks $template $folder s${number}r0 [list - $start] $capacitors {}]
        }
    }
    set results [sizing::evaluate_all $tasks $periods]
    set number 0
    foreach {name start} $starts {
        incr number
        if {[dict exists $results s${number}r0c1]} {
            dict set seen $start [dict get $results s${number}r0c1]
        }
    }

    set found {}
    set number 0
    foreach {name start} $starts {
        incr number
        lassign [sizing::descend $template $folder $periods $rounds $number $name $start $seen $log] entry seen
        lappend found $entry
    }
    close $log
    return $found
}

# Rounds of one start, logged under its number. The start point must be in
# seen, and seen comes back with the points met on the way.
proc sizing::descend {template folder periods rounds number name start seen log} {
    set capacitors [sizing::read_capacitance $sizing::capacitance_file]
    set best $start
    set best_score [sizing::score [dict get $seen $best]]
    sizing::log $log $number 0 s${number}r0c1 $name [dict get $seen $best] $best
    flush $log

    for {set round 1} {$round <= $rounds} {incr round} {
        set candidates [sizing::neighbours $best]
        set tasks [sizing::tasks $template $folder s${number}r$round $candidates $capacitors $seen]
        set results [sizing::evaluate_all $tasks $periods]

        set moved 0
        set index 0
        foreach {variable point} $candidates {
            set key s${number}r${round}c[incr index]
            if {[dict exists $results $key]} {
                dict set seen $point [dict get $results $key]
            }
            set result [dict get $seen $point]
            sizing::log $log $number $round $key $variable $result $point
            set score [sizing::score $result]
            if {[sizing::better $score $best_score]} {
                set best $point
                set best_score $score
                set moved 1
            }
        }
        flush $log
        puts "start $number ($name) round $round: best $best_score"
        if {!$moved} {
            break
        }
    }
    return [list [list $number $name $best $best_score] $seen]
}

# LOG READER
# The rows of a search log in order, each with its point and its result
# rebuilt so that sizing::score can judge it again.
proc sizing::read_log {path} {
    variable corners
    variable hot
    variable held
    set text [measure::text $path "sizing: no search log $path"]
    set lines [split [string trim $text] \n]
    set header [split [lindex $lines 0] ,]
    if {$header ne [sizing::columns]} {
        error "sizing: $path does not have the columns of this search"
    }
    if {[llength $lines] < 2} {
        error "sizing: $path holds no point"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set cells [split $line ,]
        if {[llength $cells] != [llength $header]} {
            error "sizing: $path:$number: [llength $cells] fields, not [llength $header]"
        }
        set row [dict create]
        foreach name $header cell $cells {
            dict set row $name $cell
        }
        set point [dict create]
        foreach variable [dict keys [sizing::spaces]] {
            dict set point $variable [dict get $row $variable]
        }
        set result [dict create]
        foreach key {first_fall_ns fall_ns energy_fj} {
            dict set result $key [dict get $row $key]
        }
        foreach corner $corners {
            foreach start [dict keys $held] {
                dict set result vddl_min_v $corner $start [dict get $row vddl_min_v_${corner}_$start]
            }
        }
        foreach corner $hot {
            dict set result static_pw $corner [dict get $row static_pw_$corner]
        }
        if {[catch {sizing::score $result} score]} {
            error "sizing: $path:$number: $score"
        }
        lappend rows [dict create start [dict get $row start] round [dict get $row round] \
            candidate [dict get $row candidate] variable [dict get $row variable] point $point result $result]
    }
    return $rows
}

# RESUME
# A further descent from the best point of a finished search, as one more
# start. Every point in the log counts as met, and the rows go on the same log.
proc sizing::resume {template folder periods rounds} {
    set path [file join $folder search.csv]
    set rows [sizing::read_log $path]
    set seen [dict create]
    set best ""
    set best_score {}
    set number 0
    foreach row $rows {
        set point [dict get $row point]
        set number [expr {max($number, [dict get $row start])}]
        if {[dict exists $seen $point]} {
            continue
        }
        dict set seen $point [dict get $row result]
        set score [sizing::score [dict get $row result]]
        if {$best eq "" || [sizing::better $score $best_score]} {
            set best $point
            set best_score $score
            set best_key [dict get $row candidate]
        }
    }
    if {![sizing::complete $best_score]} {
        error "sizing: no point of $path converts at every corner, so there is nothing to resume from"
    }
    sizing::write_commit [file join $folder commit.txt] resumed
    set log [open $path a]
    set entry [lindex [sizing::descend $template $folder $periods $rounds [incr number] resumed_$best_key $best $seen $log] 0]
    close $log
    return [list $entry]
}

# The commit that the search ran at, so that the front can name its run
proc sizing::write_commit {path {how ran}} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
        append commit " with local changes"
    }
    set channel [open $path [expr {$how eq "ran" ? "w" : "a"}]]
    puts $channel "$how at $commit"
    close $channel
}

# One task a point not met before, keyed as PREFIXcINDEX
proc sizing::tasks {template folder prefix candidates capacitors seen} {
    set tasks {}
    set index 0
    foreach {variable point} $candidates {
        set key ${prefix}c[incr index]
        if {[dict exists $seen $point]} {
            continue
        }
        set netlist [file join $folder $key cell.spice]
        sizing::write_netlist $template $point $netlist $capacitors
        lappend tasks $key [file join $folder $key] $netlist
    }
    return $tasks
}

# LOG
# The variable column names the start in each start's first row.
proc sizing::columns {} {
    variable corners
    variable hot
    variable held
    set columns [list start round candidate variable]
    foreach corner $corners {
        foreach start [dict keys $held] {
            lappend columns vddl_min_v_${corner}_$start
        }
    }
    lappend columns missing_corners worst_vddl_min_v first_fall_ns fall_ns energy_fj
    foreach corner $hot {
        lappend columns static_pw_$corner
    }
    return [concat $columns [dict keys [sizing::spaces]]]
}

proc sizing::log {log start round key variable result point} {
    variable corners
    variable hot
    variable held
    set score [sizing::score $result]
    set row [list $start $round $key $variable]
    foreach corner $corners {
        foreach held_start [dict keys $held] {
            lappend row [dict get $result vddl_min_v $corner $held_start]
        }
    }
    if {[llength $score]} {
        lappend row {*}[lrange $score 0 1]
    } else {
        lappend row infeasible infeasible
    }
    lappend row [dict get $result first_fall_ns] [dict get $result fall_ns] [dict get $result energy_fj]
    foreach corner $hot {
        lappend row [dict get $result static_pw $corner]
    }
    puts $log [join [concat $row [dict values $point]] ,]
}

# The best point of each start, as the command line prints it
proc sizing::print_found {found} {
    foreach entry $found {
        lassign $entry number name best score
        puts "start $number ($name): best score $score"
        foreach {variable value} $best {
            puts [format "    %-20s %s" $variable $value]
        }
    }
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq $sizing::script} {
    set usage "usage: tclsh study/sizing/search.tcl search TEMPLATE FOLDER PERIODS ROUNDS SEEDED | resume TEMPLATE FOLDER PERIODS ROUNDS | evaluate FOLDER NETLIST PERIODS | candidate TEMPLATE START NETLIST | capacitance EXTRACTED OUTPUT"
    set arguments [lassign $argv command]
    set counts [dict create search 5 resume 4 evaluate 3 candidate 3 capacitance 2]
    if {![dict exists $counts $command] || [llength $arguments] != [dict get $counts $command]} {
        puts stderr $usage
        exit 2
    }
    switch -- $command {
        search {
            lassign $arguments template folder periods rounds seeded
            if {![string is integer -strict $periods] || ![string is integer -strict $rounds]} {
                puts stderr $usage
                exit 2
            }
            if {[catch {sizing::search $template $folder $periods $rounds $seeded} found]} {
                puts stderr $found
                exit 1
            }
            sizing::print_found $found
        }
        resume {
            lassign $arguments template folder periods rounds
            if {![string is integer -strict $periods] || ![string is integer -strict $rounds]} {
                puts stderr $usage
                exit 2
            }
            if {[catch {sizing::resume $template $folder $periods $rounds} found]} {
                puts stderr $found
                exit 1
            }
            sizing::print_found $found
        }
        evaluate {
            lassign $arguments folder netlist periods
            if {[catch {sizing::evaluate $folder $netlist $periods} result]} {
                puts stderr $result
                exit 1
            }
            puts $result
        }
        candidate {
            lassign $arguments template name netlist
            if {[catch {
                set capacitors [sizing::read_capacitance $sizing::capacitance_file]
                set starts [sizing::starts 0]
                if {![dict exists $starts $name]} {
                    error "sizing: no named start $name among [dict keys $starts]"
                }
                sizing::write_netlist $template [dict get $starts $name] $netlist $capacitors
            } message]} {
                puts stderr $message
                exit 1
            }
        }
        capacitance {
            if {[catch {sizing::write_capacitance {*}$arguments} message]} {
                puts stderr $message
                exit 1
            }
        }
    }
}
