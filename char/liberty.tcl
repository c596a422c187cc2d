namespace eval liberty {
    variable input_threshold 0.5
    variable output_threshold 0.5
    variable slew_lower 0.2
    variable slew_upper 0.8
    variable units {
        delay_model : table_lookup;
        capacitive_load_unit (1, pf);
        current_unit : "1uA";
        leakage_power_unit : "1pW";
        pulling_resistance_unit : "1kohm";
        time_unit : "1ns";
        voltage_unit : "1V";
    }
}

# The units and thresholds that the tables are written in
proc liberty::header {} {
    variable units
    variable input_threshold
    variable output_threshold
    variable slew_lower
    variable slew_upper
    set lines [lmap line [split [string trim $units] \n] {string trim $line}]
    foreach edge {fall rise} {
        lappend lines "input_threshold_pct_$edge : [expr {round($input_threshold * 100)}];"
    }
    foreach edge {fall rise} {
        lappend lines "output_threshold_pct_$edge : [expr {round($output_threshold * 100)}];"
    }
    lappend lines "slew_derate_from_library : 1;"
    foreach edge {fall rise} {
        lappend lines "slew_lower_threshold_pct_$edge : [expr {round($slew_lower * 100)}];"
    }
    foreach edge {fall rise} {
        lappend lines "slew_upper_threshold_pct_$edge : [expr {round($slew_upper * 100)}];"
    }
    return $lines
}

# VALUES
proc liberty::number {value what} {
    if {$value eq ""} {
        error "liberty: $what: value missing"
    }
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "liberty: $what: not a number: $value"
    }
    if {$value == 0} {
        return 0
    }
    return [format %.6g $value]
}

proc liberty::index {values what} {
    if {[llength $values] == 0} {
        error "liberty: $what: empty index"
    }
    set previous ""
    set numbers {}
    foreach value $values {
        set number [liberty::number $value $what]
        if {$previous ne "" && $value <= $previous} {
            error "liberty: $what: index not strictly increasing at $value"
        }
        set previous $value
        lappend numbers $number
    }
    return "(\"[join $numbers {, }]\")"
}

# TABLES
# rows holds one list of values for each entry of index_1.
proc liberty::table {group template index1 index2 rows} {
    set lines [list "$group ($template) \{" \
        "  index_1 [liberty::index $index1 "$group index_1"];" \
        "  index_2 [liberty::index $index2 "$group index_2"];"]
    if {[llength $rows] != [llength $index1]} {
        error "liberty: $group: [llength $rows] rows for [llength $index1] index_1 values"
    }
    set quoted {}
    foreach row $rows {
        if {[llength $row] != [llength $index2]} {
            error "liberty: $group: value missing, a row has [llength $row] values for [llength $index2] index_2 values"
        }
        lappend quoted "\"[join [lmap value $row {liberty::number $value "$group values"}] {, }]\""
    }
    lappend lines "  values ([join $quoted ", \\\n    "]);" "\}"
    return $lines
}

# LIBRARY
# A cell is a dict: name, area, leakage (pW), attributes (name value pairs)
# and pg_pins (name type pairs). A shifter adds states (when and the pW of
# each supply), ranges (input and output voltage ranges), main_rail and pins.
# Templates are {kind name index_1 index_2} lists.
proc liberty::library {name corner cells generator {templates {}}} {
    set vdd [liberty::number [dict get $corner vdd] "[dict get $corner name] vdd"]
    if {![dict exists $corner params vddl]} {
        error "liberty: corner [dict get $corner name] has no vddl"
    }
    set vddl [liberty::number [dict get $corner params vddl] "[dict get $corner name] vddl"]
    set temp [liberty::number [dict get $corner temp] "[dict get $corner name] temp"]
    set conditions [dict get $corner name]

    set lines [list "/* Written by $generator */" "library ($name) \{"]
    foreach line [liberty::header] {
        lappend lines "  $line"
    }
    lappend lines \
        "  nom_process : 1;" \
        "  nom_temperature : $temp;" \
        "  nom_voltage : $vdd;" \
        "  operating_conditions ($conditions) \{" \
        "    process : 1;" \
        "    temperature : $temp;" \
        "    voltage : $vdd;" \
        "  \}" \
        "  default_operating_conditions : $conditions;" \
        "  voltage_map (VDD, $vdd);" \
        "  voltage_map (VDDL, $vddl);" \
        "  voltage_map (VSS, 0);"
    # Power templates take input_transition_time, since OpenSTA stops with
    # unsupported table axes on power tables indexed by input_net_transition.
    foreach template $templates {
        lassign $template kind template_name index1 index2
        set slew [expr {$kind eq "power_lut_template" ? "input_transition_time" : "input_net_transition"}]
        lappend lines \
            "  $kind ($template_name) \{" \
            "    variable_1 : $slew;" \
            "    variable_2 : total_output_net_capacitance;" \
            "    index_1 [liberty::index $index1 "$template_name index_1"];" \
            "    index_2 [liberty::index $index2 "$template_name index_2"];" \
            "  \}"
    }
    foreach cell $cells {
        foreach line [liberty::cell $cell] {
            lappend lines "  $line"
        }
    }
    lappend lines "\}"
    return [join $lines \n]\n
}

proc liberty::cell {cell} {
    set name [dict get $cell name]
    set leakage [liberty::number [dict get $cell leakage] "$name leakage"]
    set lines [list "cell ($name) \{" \
        "  area : [liberty::number [dict get $cell area] "$name area"];" \
        "  cell_leakage_power : $leakage;"]
    foreach {attribute value} [dict get $cell attributes] {
        lappend lines "  $attribute : $value;"
    }
    if {[dict exists $cell ranges]} {
        foreach kind {input output} {
            lassign [dict get $cell ranges $kind] low high
            lappend lines "  ${kind}_voltage_range ([liberty::number $low "$name $kind range"], [liberty::number $high "$name $kind range"]);"
        }
    }

    if {[dict exists $cell states]} {
        dict for {when powers} [dict get $cell states] {
            dict for {pg_pin power} $powers {
                lappend lines \
                    "  leakage_power () \{" \
                    "    value : [liberty::number $power "$name leakage when $when"];" \
                    "    when : \"$when\";" \
                    "    related_pg_pin : $pg_pin;" \
                    "  \}"
            }
        }
    } else {
        lappend lines \
            "  leakage_power () \{" \
            "    value : $leakage;" \
            "    related_pg_pin : VDD;" \
            "  \}"
    }

    set main [expr {[dict exists $cell main_rail] ? [dict get $cell main_rail] : ""}]
    foreach {pin type} [dict get $cell pg_pins] {
        lappend lines \
            "  pg_pin ($pin) \{" \
            "    pg_type : $type;" \
            "    voltage_name : $pin;"
        if {$pin eq $main} {
            lappend lines "    std_cell_main_rail : true;"
        }
        lappend lines "  \}"
    }

    if {[dict exists $cell pins]} {
        foreach pin [dict get $cell pins] {
            foreach line [liberty::pin $name $pin] {
                lappend lines "  $line"
            }
        }
    }
    lappend lines "\}"
    return $lines
}

# A pin is a dict: name, attributes (name value pairs, values as written),
# and for an output its timing and power lists. A timing entry holds
# related, sense, template and the four tables; a power entry holds related,
# pg_pin, template and the rise and fall tables. Tables are {index_1 index_2
# rows}.
proc liberty::pin {cell pin} {
    set name [dict get $pin name]
    set lines [list "pin ($name) \{"]
    foreach {attribute value} [dict get $pin attributes] {
        lappend lines "  $attribute : $value;"
    }
    if {[dict exists $pin timing]} {
        foreach arc [dict get $pin timing] {
            set related [dict get $arc related]
            lappend lines \
                "  timing () \{" \
                "    related_pin : \"$related\";" \
                "    timing_sense : [dict get $arc sense];" \
                "    timing_type : combinational;"
            foreach group {cell_rise rise_transition cell_fall fall_transition} {
                if {![dict exists $arc $group]} {
                    error "liberty: $cell $name from $related has no $group"
                }
                lassign [dict get $arc $group] index1 index2 rows
                foreach line [liberty::table $group [dict get $arc template] $index1 $index2 $rows] {
                    lappend lines "    $line"
                }
            }
            lappend lines "  \}"
        }
    }
    if {[dict exists $pin power]} {
        foreach entry [dict get $pin power] {
            lappend lines \
                "  internal_power () \{" \
                "    related_pin : \"[dict get $entry related]\";" \
                "    related_pg_pin : [dict get $entry pg_pin];"
            foreach group {rise_power fall_power} {
                lassign [dict get $entry $group] index1 index2 rows
                foreach line [liberty::table $group [dict get $entry template] $index1 $index2 $rows] {
                    lappend lines "    $line"
                }
            }
            lappend lines "  \}"
        }
    }
    lappend lines "\}"
    return $lines
}

# READER
# An entry is {group TYPE ARGUMENTS BODY}, {simple NAME VALUE} or
# {complex NAME ARGUMENTS}. Quotes are removed from values and arguments.
proc liberty::parse {text what} {
    set tokens [liberty::tokens $text $what]
    set position 0
    set body [liberty::statements $tokens position $what]
    if {$position < [llength $tokens]} {
        error "liberty: $what: unexpected '[lindex $tokens $position 1]'"
    }
    return $body
}

proc liberty::load {path} {
    if {![file isfile $path]} {
        error "liberty: cannot read $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return [liberty::parse $text $path]
}

proc liberty::tokens {text what} {
    set tokens {}
    set index 0
    set length [string length $text]
    while {$index < $length} {
        if {[string range $text $index [expr {$index + 1}]] eq "/*"} {
            set end [string first */ $text $index+2]
            if {$end < 0} {
                error "liberty: $what: unclosed comment"
            }
            set match [string range $text $index $end+1]
        } elseif {[regexp -start $index {\A(\s|\\\n)+} $text match]} {
        } elseif {[regexp -start $index {\A"([^"]*)"} $text match value]} {
            lappend tokens [list word $value]
        } elseif {[regexp -start $index {\A[(){}:;,]} $text match]} {
            lappend tokens [list mark $match]
        } elseif {[regexp -start $index {\A[^\s(){}:;,"/]+} $text match]} {
            lappend tokens [list word $match]
        } else {
            error "liberty: $what: unreadable text near '[string range $text $index [expr {$index + 20}]]'"
        }
        incr index [string length $match]
    }
    return $tokens
}

proc liberty::statements {tokens positionName what} {
    upvar 1 $positionName position
    set body {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne {mark \}}} {
        lassign [lindex $tokens $position] kind name
        if {$kind ne "word"} {
            error "liberty: $what: expected a name, found '$name'"
        }
        incr position
        set mark [lindex $tokens $position 1]
        if {$mark eq ":"} {
            incr position
            lassign [lindex $tokens $position] kind value
            if {$kind ne "word"} {
                error "liberty: $what: $name has no value"
            }
            incr position
            liberty::expect $tokens position ";" $what
            lappend body [list simple $name $value]
        } elseif {$mark eq "("} {
            incr position
            set arguments {}
            while {[lindex $tokens $position] ne {mark )}} {
                lassign [lindex $tokens $position] kind value
                if {$kind eq "word"} {
                    lappend arguments $value
                } elseif {$value ne ","} {
                    error "liberty: $what: unexpected '$value' in the arguments of $name"
                }
                incr position
            }
            incr position
            if {[lindex $tokens $position] eq {mark \{}} {
                incr position
                set inner [liberty::statements $tokens position $what]
                liberty::expect $tokens position "\}" $what
                lappend body [list group $name $arguments $inner]
            } else {
                liberty::expect $tokens position ";" $what
                lappend body [list complex $name $arguments]
            }
        } else {
            error "liberty: $what: unexpected '$mark' after $name"
        }
    }
    return $body
}

proc liberty::expect {tokens positionName mark what} {
    upvar 1 $positionName position
    if {[lindex $tokens $position] ne [list mark $mark]} {
        error "liberty: $what: expected '$mark', found '[lindex $tokens $position 1]'"
    }
    incr position
}

proc liberty::groups {body type} {
    set found {}
    foreach entry $body {
        if {[lindex $entry 0] eq "group" && [lindex $entry 1] eq $type} {
            lappend found $entry
        }
    }
    return $found
}

proc liberty::find_cell {body cell what} {
    foreach library [liberty::groups $body library] {
        foreach group [liberty::groups [lindex $library 3] cell] {
            if {[lindex $group 2] eq [list $cell]} {
                return $group
            }
        }
    }
    error "liberty: $what has no cell $cell"
}
