namespace eval sizing {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable script [file normalize [info script]]
    variable corners {typ_1p20V_25C_vddl1p20 slow_1p08V_125C_vddl1p20}

    # SEARCH SPACE
    # Each variable sets one attribute of a group of devices that stay equal,
    # and lists the values (um) that the search may step through. The upper
    # ends keep every device drawable in a cell of about 20 sites.
    variable space {
        pull_down_width    {Mn1 Mn2} w {1 2 3 4 6 8 10}
        pull_down_length   {Mn1 Mn2} l {0.13 0.18 0.25 0.35 0.5 0.8}
        cross_width        {Mp1 Mp2} w {0.15 0.3 0.5}
        cross_length       {Mp1 Mp2} l {0.5 1 2 4 6 8}
        diode_width        {Mp5 Mp6} w {0.15 0.3 0.6 1}
        diode_length       {Mp5 Mp6} l {0.13 0.25 0.5}
        trim_width         {Mp7 Mp8} w {0.5 1 2 4 6 8 12}
        input_pmos_width   {Mp3} w {0.5 1 2 4 6 8}
        input_nmos_width   {Mn3} w {0.3 0.5 1}
        input_nmos_length  {Mn3} l {0.13 0.25 0.35 0.5}
        footer_width       {Mn5 Mn6} w {0.5 1 2}
        input_footer_width {Mn7} w {0.5 1}
        output_pmos_width  {Mp4} w {0.3 0.5 1}
        output_nmos_width  {Mn4 Mn8} w {0.3 0.5 1}
    }

    # Static power at 0.30 V is held to half the specification's bound of
    # 100 nW, to leave room for the layout.
    variable static_limit_pw 50000
    variable jobs 7

    # The screen takes a 2 ns step where the benches take 1 ns, to run twice
    # as fast. The chosen sizes are measured again with the benches as they are.
    variable screen {step=2n}
}

source [file join $sizing::root benches run.tcl]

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

proc sizing::write_netlist {template point path} {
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
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# CANDIDATE
# The screen runs the specification's decks with fewer periods.
proc sizing::evaluate {folder netlist periods} {
    variable root
    variable corners
    set vmin [file join $root benches vmin_mdcvs_x1.sp]
    set convert [file join $root benches convert_mdcvs_x1.sp]
    set optional {delay_rise_ns delay_fall_ns energy_fj}

    set result [dict create]
    foreach corner $corners {
        set values [bench::run $vmin $corner $netlist [file join $folder vmin_$corner] \
            [list periods=$periods {*}$sizing::screen] vddl_min_v]
        dict set result $corner vddl_min_v [expr {[dict exists $values vddl_min_v] ? [dict get $values vddl_min_v] : "none"}]
        foreach vddl {0.30 0.40} {
            set values [bench::run $convert $corner $netlist [file join $folder convert_${corner}_$vddl] \
                [list vddl=$vddl periods=$periods {*}$sizing::screen] $optional]
            dict for {name value} $values {
                dict set result $corner $vddl $name $value
            }
        }
    }
    return $result
}

# RANKING
# A candidate is feasible when it converts somewhere on the grid at both
# corners and meets the static power limit at 0.30 V at both. Among feasible
# ones the worse corner's lowest VDDL decides, then the worse corner's
# energy-delay product at 0.40 V.
proc sizing::score {result} {
    variable corners
    variable static_limit_pw
    set vmin 0
    set product 0
    foreach corner $corners {
        foreach key [list vddl_min_v [list 0.30 static_pw] [list 0.40 converts]] {
            if {![dict exists $result $corner {*}$key]} {
                error "sizing: the result of $corner has no [join $key { }]"
            }
        }
        set value [dict get $result $corner vddl_min_v]
        if {$value eq "none"} {
            return {}
        }
        if {![measure::finite $value]} {
            error "sizing: vddl_min_v at $corner is not a number: $value"
        }
        if {[dict get $result $corner 0.30 static_pw] > $static_limit_pw} {
            return {}
        }
        if {[dict get $result $corner 0.40 converts] != 1} {
            return {}
        }
        set vmin [expr {max($vmin, $value)}]
        set rise [dict get $result $corner 0.40 delay_rise_ns]
        set fall [dict get $result $corner 0.40 delay_fall_ns]
        set energy [dict get $result $corner 0.40 energy_fj]
        set product [expr {max($product, max($rise, $fall) * $energy)}]
    }
    return [list $vmin $product]
}

# An empty score is infeasible and loses to every feasible one.
proc sizing::better {score other} {
    if {![llength $score]} {
        return 0
    }
    if {![llength $other]} {
        return 1
    }
    lassign $score vmin product
    lassign $other other_vmin other_product
    if {abs($vmin - $other_vmin) > 0.005} {
        return [expr {$vmin < $other_vmin}]
    }
    return [expr {$product < $other_product}]
}

# NEIGHBOURS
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

# JOB POOL
# Candidates are evaluated by child tclsh processes, a few at a time, each
# with its own run folders and one ngspice thread.
proc sizing::evaluate_all {tasks periods} {
    variable jobs
    variable script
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
# Coordinate descent: each round evaluates every one-step neighbour of the
# best point and moves to the best of them if it beats the current one.
proc sizing::search {template folder periods rounds {start {}}} {
    set best [sizing::start_point $template $start]
    file delete -force $folder
    file mkdir $folder
    set log [open [file join $folder search.csv] w]
    puts $log "round,candidate,variable,score_vddl_min_v,score_energy_delay,[join [dict keys $best] ,]"
    set netlist [file join $folder start cell.spice]
    sizing::write_netlist $template $best $netlist
    set results [sizing::evaluate_all [list start [file join $folder start] $netlist] $periods]
    set best_score [sizing::score [dict get $results start]]
    sizing::log $log 0 start - $best_score $best

    for {set round 1} {$round <= $rounds} {incr round} {
        set tasks {}
        set candidates [dict create]
        set index 0
        foreach {variable point} [sizing::neighbours $best] {
            set key r${round}c[incr index]
            set netlist [file join $folder $key cell.spice]
            sizing::write_netlist $template $point $netlist
            lappend tasks $key [file join $folder $key] $netlist
            dict set candidates $key [list $variable $point]
        }
        set results [sizing::evaluate_all $tasks $periods]

        set moved 0
        dict for {key entry} $candidates {
            lassign $entry variable point
            set score [sizing::score [dict get $results $key]]
            sizing::log $log $round $key $variable $score $point
            if {[sizing::better $score $best_score]} {
                set best $point
                set best_score $score
                set moved 1
            }
        }
        flush $log
        puts "round $round: best $best_score"
        if {!$moved} {
            break
        }
    }
    close $log
    return [list $best $best_score]
}

# The template's sizes, with some variables moved to another start
proc sizing::start_point {template pairs} {
    set point [sizing::point [sizing::read_sizes $template]]
    foreach pair $pairs {
        if {![regexp {^(\w+)=([\d.]+)$} $pair -> variable value] || ![dict exists $point $variable]} {
            error "sizing: '$pair' is not variable=value of a searched variable"
        }
        set values [lindex [dict get [sizing::spaces] $variable] 2]
        if {[lsearch -real $values $value] < 0} {
            error "sizing: $variable = $value is not among $values"
        }
        dict set point $variable $value
    }
    return $point
}

proc sizing::spaces {} {
    variable space
    set found [dict create]
    foreach {variable devices attribute values} $space {
        dict set found $variable [list $devices $attribute $values]
    }
    return $found
}

proc sizing::log {log round key variable score point} {
    lassign [expr {[llength $score] ? $score : {infeasible infeasible}}] vmin product
    puts $log "$round,$key,$variable,$vmin,$product,[join [dict values $point] ,]"
}

# COMMAND LINE
if {[info exists argv0] && [file normalize $argv0] eq $sizing::script} {
    set usage "usage: tclsh study/sizing/search.tcl search TEMPLATE FOLDER PERIODS ROUNDS ?VARIABLE=VALUE ...? | evaluate FOLDER NETLIST PERIODS"
    set start [lassign $argv command first second periods rounds]
    if {$periods eq "" || ![string is integer -strict $periods]} {
        puts stderr $usage
        exit 2
    }
    switch -- $command {
        search {
            if {![string is integer -strict $rounds]} {
                puts stderr $usage
                exit 2
            }
            if {[catch {sizing::search $first $second $periods $rounds $start} found]} {
                puts stderr $found
                exit 1
            }
            lassign $found best score
            puts "best score $score"
            foreach {variable value} $best {
                puts [format "%-20s %s" $variable $value]
            }
        }
        evaluate {
            if {[catch {sizing::evaluate $first $second $periods} result]} {
                puts stderr $result
                exit 1
            }
            puts $result
        }
        default {
            puts stderr $usage
            exit 2
        }
    }
}
