namespace eval shifter {
    variable output Y
    variable start 1e-9        ;# the input edge begins
    variable enable_step 1e-3  ;# of the EN sweep into sleep, in V
    variable latch_bound 0.1   ;# of the latch check, over VDD
}

# LEVELS
proc shifter::supply {corner name} {
    switch -- $name {
        VDD {
            return [dict get $corner vdd]
        }
        VDDL {
            if {![dict exists $corner params vddl]} {
                error "shifter: corner [dict get $corner name] has no vddl"
            }
            return [dict get $corner params vddl]
        }
    }
    error "shifter: $name is not a supply of the shifters"
}

# The high level of each input, from the supply that sets its swing
proc shifter::swings {corner cell} {
    set swings [dict create]
    dict for {pin supply} [dict get [cells::shifter $cell] inputs] {
        dict set swings $pin [shifter::supply $corner $supply]
    }
    return $swings
}

# The supply sources whose power the decks read
proc shifter::supplies {cell} {
    expr {"VDDL" in [dict values [dict get [cells::shifter $cell] inputs]] ? {vdd vddl} : {vdd}}
}

proc shifter::node {port} {
    expr {$port eq "VSS" ? 0 : [string tolower $port]}
}

# The ramp of an input edge, from the library's slew thresholds
proc shifter::ramp {slew} {
    expr {$slew / ($liberty::slew_upper - $liberty::slew_lower)}
}

# DECK
# The cell sits between ideal supplies with a load on Y, and every port of
# the netlist is named. Each input ramps once, A from a_from at the edge's
# start to a_to at a_end, and the trials set these and cload by alterparam.
# An alter would not do, since the reset before each analysis undoes it.
proc shifter::circuit {corner netlist cell spice} {
    set ports [measure::ports $netlist $cell]
    set inputs [dict get [cells::shifter $cell] inputs]
    foreach port $ports {
        if {$port ni [list {*}[dict keys $inputs] $shifter::output VDD VDDL VSS]} {
            error "shifter: $cell has a port $port that the characteriser does not drive"
        }
    }
    foreach port [list {*}[dict keys $inputs] $shifter::output VDD VSS] {
        if {$port ni $ports} {
            error "shifter: $netlist has no port $port on $cell"
        }
    }

    set lines [measure::header "$cell at [dict get $corner name]" $corner $netlist $spice]
    foreach supply {VDD VDDL} {
        if {$supply in $ports} {
            lappend lines "v$supply [shifter::node $supply] 0 [shifter::supply $corner $supply]"
        }
    }
    # An input that a run holds keeps its ramp's end at 1 s, past every run,
    # so that its source adds no time point to those of the edge.
    dict for {pin supply} $inputs {
        set from [shifter::parameter $pin from]
        set to [shifter::parameter $pin to]
        set end [shifter::parameter $pin end]
        lappend lines ".param $from=0 $to=0 $end=1" \
            "v$pin [shifter::node $pin] 0 pwl(0 {$from} $shifter::start {$from} {$end} {$to})"
    }
    lappend lines ".param cload=[lindex $cells::loads 0]" \
        "cload [shifter::node $shifter::output] 0 {cload}" \
        "xcell [join [lmap port $ports {shifter::node $port}]] $cell"
    return $lines
}

proc shifter::parameter {pin part} {
    return [string tolower $pin]_$part
}

# The lines that set an input's ramp for the next reset
proc shifter::drive {pin from to {end ""}} {
    set lines [list \
        "alterparam [shifter::parameter $pin from] = $from" \
        "alterparam [shifter::parameter $pin to] = $to"]
    if {$end ne ""} {
        lappend lines "alterparam [shifter::parameter $pin end] = $end"
    }
    return $lines
}

# TRIALS
# A trial starts from the operating point of the state before the edge, as
# signoff's does after a long hold (doc/characterisation.rst). The related
# input then ramps once, and the run goes on for the cell's window. Every
# analysis follows a reset, so that none starts from the state that the one
# before it left, such as the end of a transient op that ngspice fell back to.
proc shifter::trials {} {
    set trials {}
    foreach edge {rise fall} {
        for {set s 0} {$s < [llength $cells::slews]} {incr s} {
            for {set l 0} {$l < [llength $cells::loads]} {incr l} {
                lappend trials [list $edge $s $l]
            }
        }
    }
    return $trials
}

# The edge of the related input that makes the output edge
proc shifter::input_edge {sense edge} {
    switch -- $sense {
        positive_unate {return $edge}
        negative_unate {return [expr {$edge eq "rise" ? "fall" : "rise"}]}
    }
    error "shifter: unknown timing sense $sense"
}

proc shifter::arc_deck {corner netlist cell pin spice {points ""}} {
    if {$points eq ""} {
        set points $cells::points
    }
    set description [cells::shifter $cell]
    if {![dict exists $description arcs $pin]} {
        error "shifter: $cell has no arc from $pin"
    }
    set arc [dict get $description arcs $pin]
    set swings [shifter::swings $corner $cell]
    set vdd [dict get $corner vdd]
    set window [dict get $description window]
    set output [shifter::node $shifter::output]

    set lines [shifter::circuit $corner $netlist $cell $spice]
    lappend lines .control "set num_threads=1"
    dict for {side level} [dict get $arc side] {
        set volts [expr {$level ? [dict get $swings $side] : 0}]
        lappend lines {*}[shifter::drive $side $volts $volts]
    }

    set start $shifter::start
    set index 0
    foreach trial [shifter::trials] {
        lassign $trial edge s l
        set slew [lindex $cells::slews $s]
        set load [lindex $cells::loads $l]
        set ramp [shifter::ramp $slew]
        set stop [expr {$start + $ramp + $window}]
        set step [expr {$stop / $points}]
        set swing [dict get $swings $pin]
        if {[shifter::input_edge [dict get $arc sense] $edge] eq "rise"} {
            set from 0
            set to $swing
        } else {
            set from $swing
            set to 0
        }
        set name trial_$index
        set first [expr {$edge eq "rise" ? $liberty::slew_lower : $liberty::slew_upper}]
        set second [expr {$edge eq "rise" ? $liberty::slew_upper : $liberty::slew_lower}]
        lappend lines "alterparam cload = $load" {*}[shifter::drive $pin $from $to [expr {$start + $ramp}]] \
            reset \
            "tran [format %.6g $step] [format %.9g $stop] 0 [format %.6g $step]" \
            "meas tran ${name}_cross when v($output)=[expr {$vdd * $liberty::output_threshold}] $edge=1" \
            "meas tran ${name}_last when v($output)=[expr {$vdd * $liberty::output_threshold}] $edge=last" \
            "meas tran ${name}_first when v($output)=[expr {$vdd * $first}] $edge=1" \
            "meas tran ${name}_second when v($output)=[expr {$vdd * $second}] $edge=1" \
            "let ${name}_begin = v($output)\[0\]" \
            "let ${name}_end = v($output)\[length(v($output)) - 1\]" \
            "let power_vdd = -v(vdd) * i(vvdd)" \
            "let excess_vdd = power_vdd - power_vdd\[length(power_vdd) - 1\]" \
            "meas tran ${name}_energy_vdd integ excess_vdd from=0 to=[format %.9g $stop]"
        if {"vddl" in [shifter::supplies $cell]} {
            lappend lines \
                "let power_vddl = -v(vddl) * i(vvddl)" \
                "let excess_vddl = power_vddl - power_vddl\[length(power_vddl) - 1\]" \
                "meas tran ${name}_energy_vddl integ excess_vddl from=0 to=[format %.9g $stop]"
        } else {
            lappend lines "let ${name}_energy_vddl = 0"
        }
        lappend lines \
            "let current_$pin = i(v$pin) - i(v$pin)\[length(i(v$pin)) - 1\]" \
            "meas tran ${name}_charge integ current_$pin from=0 to=[format %.9g $stop]" \
            "print [join [shifter::trial_figures $index]]" \
            "destroy all"
        incr index
    }
    lappend lines .endc .end
    return $lines
}

# The figures of one trial that the deck prints
proc shifter::trial_figures {index} {
    lmap field {cross last first second begin end energy_vdd energy_vddl charge} {
        set field trial_${index}_$field
    }
}

# ARC
# Tables are lists of rows, one row a slew and one column a load.
proc shifter::arc {folder corner netlist cell pin spice {points ""}} {
    set description [cells::shifter $cell]
    set arc [dict get $description arcs $pin]
    set swings [shifter::swings $corner $cell]
    set vdd [dict get $corner vdd]
    set deck [shifter::arc_deck $corner $netlist $cell $pin $spice $points]
    set trials [shifter::trials]

    set figures {}
    for {set index 0} {$index < [llength $trials]} {incr index} {
        lappend figures {*}[shifter::trial_figures $index]
    }
    set values [measure::run_converged "$cell $pin at [dict get $corner name]" $folder $deck $figures]

    set start $shifter::start
    set tables [dict create]
    set index 0
    foreach trial $trials {
        lassign $trial edge s l
        set ramp [shifter::ramp [lindex $cells::slews $s]]
        set load [lindex $cells::loads $l]
        foreach field {cross last first second begin end energy_vdd energy_vddl charge} {
            set $field [dict get $values trial_${index}_$field]
        }
        set where "$cell $pin trial $index ($edge, slew [lindex $cells::slews $s], load $load)"

        set before [expr {$edge eq "rise" ? 0 : $vdd}]
        set after [expr {$edge eq "rise" ? $vdd : 0}]
        if {abs($begin - $before) > 0.01 * $vdd} {
            error "shifter: $where: Y starts at $begin V, not at $before V"
        }
        if {abs($end - $after) > 0.01 * $vdd} {
            error "shifter: $where: Y ends at $end V, so the window is too short"
        }
        # Two crossings within 0.1% of the time since the edge began, such as
        # a solver's wiggle on a slow edge, count as one.
        if {abs($last - $cross) > 0.001 * max($cross - $start, 1e-12)} {
            error "shifter: $where: Y crosses 50% more than once"
        }

        set threshold $liberty::input_threshold
        if {[shifter::input_edge [dict get $arc sense] $edge] eq "fall"} {
            set threshold [expr {1 - $threshold}]
        }
        set delay [expr {$cross - $start - $ramp * $threshold}]
        set transition [expr {abs($second - $first)}]
        set load_energy [expr {$edge eq "rise" ? $load * $vdd * $vdd : 0}]
        set capacitance [expr {abs($charge) / [dict get $swings $pin]}]
        foreach {name value} [list delay $delay transition $transition \
                internal_vdd [expr {$energy_vdd - $load_energy}] internal_vddl $energy_vddl \
                capacitance $capacitance] {
            dict lappend tables $edge,$name $value
        }
        incr index
    }

    set result [dict create cell $cell corner [dict get $corner name] pin $pin \
        sense [dict get $arc sense] slews $cells::slews loads $cells::loads]
    set columns [llength $cells::loads]
    dict for {key values} $tables {
        lassign [split $key ,] edge name
        set rows {}
        for {set s 0} {$s < [llength $cells::slews]} {incr s} {
            lappend rows [lrange $values [expr {$s * $columns}] [expr {($s + 1) * $columns - 1}]]
        }
        dict set result $edge $name $rows
    }
    return $result
}

# STATES
# Every input state at DC, with the power from each supply. With the enable
# low the latch keeps the state that it had, and an operating point may find
# either one, so the enable is swept down from VDD in 1 mV steps with the
# other inputs held. Coarser steps can land the last point in the other
# latch state while Y stays at VDD, so the latch nodes are checked, not Y.
proc shifter::states {cell} {
    set pins [dict keys [dict get [cells::shifter $cell] inputs]]
    set states {{}}
    foreach pin $pins {
        set next {}
        foreach state $states {
            lappend next [concat $state [list $pin 1]] [concat $state [list $pin 0]]
        }
        set states $next
    }
    return $states
}

proc shifter::when {state} {
    set terms {}
    dict for {pin level} $state {
        lappend terms [expr {$level ? $pin : "!$pin"}]
    }
    join $terms " & "
}

# The output level that the function gives, for the functions of the shifters
proc shifter::expected {cell state} {
    set function [dict get [cells::shifter $cell] function]
    set expression [string map {! "!" & "&&" | "||"} $function]
    dict for {pin level} $state {
        set expression [regsub -all "\\m$pin\\M" $expression $level]
    }
    expr $expression
}

# A state with the enable low, which the sweep reaches
proc shifter::swept {cell state} {
    set description [cells::shifter $cell]
    expr {[dict exists $description enable] && ![dict get $state [dict get $description enable]]}
}

# The figures that the states deck prints for one state
proc shifter::state_figures {cell state index} {
    set fields [concat [shifter::supplies $cell] output]
    if {[shifter::swept $cell $state]} {
        lappend fields latch_start latch_end latch_step
    }
    lmap field $fields {set field state_${index}_$field}
}

proc shifter::states_deck {corner netlist cell spice} {
    set description [cells::shifter $cell]
    set swings [shifter::swings $corner $cell]
    set vdd [dict get $corner vdd]
    set output [shifter::node $shifter::output]
    set enable [expr {[dict exists $description enable] ? [dict get $description enable] : ""}]
    set supplies [shifter::supplies $cell]

    set lines [shifter::circuit $corner $netlist $cell $spice]
    lappend lines .control "set num_threads=1"
    set index 0
    foreach state [shifter::states $cell] {
        set sweep [shifter::swept $cell $state]
        set levels $state
        if {$sweep} {
            dict set levels $enable 1
        }
        dict for {pin level} $levels {
            set volts [expr {$level ? [dict get $swings $pin] : 0}]
            lappend lines {*}[shifter::drive $pin $volts $volts]
        }
        lappend lines reset
        set name state_$index
        if {$sweep} {
            set swing [dict get $swings $enable]
            set points [expr {round($swing / $shifter::enable_step)}]
            lappend lines "dc v$enable $swing 0 [format %.6g [expr {-$swing / $points}]]"
            set last "\[length(v($output)) - 1\]"
            lappend lines {*}[shifter::latch_lines $cell $name]
        } else {
            lappend lines op
            set last ""
        }
        foreach supply $supplies {
            lappend lines "let ${name}_$supply = (-v($supply) * i(v$supply))$last"
        }
        lappend lines \
            "let ${name}_output = v($output)$last" \
            "print [join [shifter::state_figures $cell $state $index]]" \
            "destroy all"
        incr index
    }
    lappend lines .endc .end
    return $lines
}

# The two latch nodes as the sweep leaves them, and the largest move of
# either node between two points of the sweep
proc shifter::latch_lines {cell name} {
    set description [cells::shifter $cell]
    if {![dict exists $description latch]} {
        error "shifter: $cell has an enable but names no latch nodes"
    }
    lassign [lmap node [dict get $description latch] {string tolower xcell.$node}] first second
    set last "length(v([shifter::node $shifter::output])) - 1"
    return [list \
        "let ${name}_latch_start = v($second)\[0\] - v($first)\[0\]" \
        "let ${name}_latch_end = v($second)\[$last\] - v($first)\[$last\]" \
        "let first_moves = abs(v($first)\[1,$last\] - v($first)\[0,$last - 1\])" \
        "let second_moves = abs(v($second)\[1,$last\] - v($second)\[0,$last - 1\])" \
        "let ${name}_latch_step = max(maximum(first_moves), maximum(second_moves))"]
}

# The latch fails the check when it ends the sweep resolved the other way,
# its nodes further apart than the bound in the order opposite to the one
# with the enable high, or when either node moves by more than the bound in
# one step, which means that the sweep left the branch of its state. In sleep
# at ss 125 C the latch nodes leak to within millivolts of each other, and
# such a latch passes whichever way it leans.
proc shifter::latch_kept {cell state vdd start end step} {
    variable latch_bound
    set where "$cell in state [shifter::when $state]"
    foreach value [list $start $end $step] {
        if {![measure::finite $value]} {
            error "shifter: $where: the latch figure '$value' is not a number"
        }
    }
    set bound [format %.4g [expr {$latch_bound * $vdd}]]
    if {$start * $end < 0 && abs($end) > $bound} {
        error "shifter: $where ends the enable sweep with its latch nodes $end V apart, against $start V with the enable high, so the latch took the other state"
    }
    if {$step > $bound} {
        error "shifter: $where moves a latch node by $step V in one step of the enable sweep, more than $bound V, so the sweep left the latch state"
    }
}

proc shifter::leakage {folder corner netlist cell spice} {
    set supplies [shifter::supplies $cell]
    set states [shifter::states $cell]
    set figures {}
    set index 0
    foreach state $states {
        lappend figures {*}[shifter::state_figures $cell $state $index]
        incr index
    }
    set values [measure::run_converged "$cell states at [dict get $corner name]" $folder \
        [shifter::states_deck $corner $netlist $cell $spice] $figures]

    set vdd [dict get $corner vdd]
    set result [dict create cell $cell corner [dict get $corner name] states {}]
    set index 0
    foreach state $states {
        set level [dict get $values state_${index}_output]
        set wanted [expr {[shifter::expected $cell $state] ? $vdd : 0}]
        if {abs($level - $wanted) > 0.1 * $vdd} {
            error "shifter: $cell in state [shifter::when $state] holds Y at $level V, not at $wanted V"
        }
        if {[shifter::swept $cell $state]} {
            shifter::latch_kept $cell $state $vdd {*}[lmap field {start end step} {
                dict get $values state_${index}_latch_$field
            }]
        }
        set powers [dict create VDD [dict get $values state_${index}_vdd] VDDL 0]
        if {"vddl" in $supplies} {
            dict set powers VDDL [dict get $values state_${index}_vddl]
        }
        dict set result states [shifter::when $state] $powers
        incr index
    }
    return $result
}
