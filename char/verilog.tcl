source [file join [file dirname [file normalize [info script]]] liberty.tcl]

# Specify delays are the table entries at the paper's bench conditions, a
# 10 ns input edge (6 ns from 20% to 80%) and a 10 fF load.
set specify_slew 6
set specify_load 0.01

proc attributes {body} {
    set found {}
    foreach entry $body {
        if {[lindex $entry 0] eq "simple"} {
            dict set found [lindex $entry 1] [lindex $entry 2]
        }
    }
    return $found
}

proc power_pins {group} {
    return [lmap pin [liberty::groups [lindex $group 3] pg_pin] {lindex $pin 2 0}]
}

# Liberty's operators as Verilog's. Only !, &, |, ^ and parentheses are read.
# Other forms, such as a postfix ' or two names side by side for AND, are
# refused rather than guessed.
proc verilog_function {function what} {
    if {[string trim $function] eq "" || ![regexp {^[A-Za-z0-9_!&|^() ]+$} $function]
        || [regexp {[A-Za-z0-9_)]\s*[(!]|[A-Za-z0-9_)]\s+[A-Za-z0-9_]} $function]} {
        error "verilog: $what: cannot read the function \"$function\""
    }
    set depth 0
    foreach char [split $function ""] {
        if {$char eq "("} {
            incr depth
        } elseif {$char eq ")" && [incr depth -1] < 0} {
            break
        }
    }
    if {$depth != 0} {
        error "verilog: $what: unbalanced parentheses in \"$function\""
    }
    return [string map {! ~} $function]
}

# The value of a table at an index entry of each axis
proc table_entry {group slew load what} {
    set index1 {}
    set index2 {}
    set values {}
    foreach entry [lindex $group 3] {
        switch -- [lindex $entry 1] {
            index_1 {set index1 [split [string map {" " ""} [lindex $entry 2 0]] ,]}
            index_2 {set index2 [split [string map {" " ""} [lindex $entry 2 0]] ,]}
            values {set values [lmap row [lindex $entry 2] {split [string map {" " ""} $row] ,}]}
        }
    }
    set row [lsearch -real -exact $index1 $slew]
    set column [lsearch -real -exact $index2 $load]
    if {$row < 0 || $column < 0} {
        error "verilog: $what has no entry at slew $slew and load $load"
    }
    set value [lindex $values $row $column]
    if {![string is double -strict $value]} {
        error "verilog: $what has no value at slew $slew and load $load"
    }
    return $value
}

proc specify_lines {cell pin} {
    set lines {}
    foreach timing [liberty::groups [lindex $pin 3] timing] {
        set related [dict get [attributes [lindex $timing 3]] related_pin]
        set delays {}
        foreach kind {cell_rise cell_fall} {
            set groups [liberty::groups [lindex $timing 3] $kind]
            if {[llength $groups] != 1} {
                error "verilog: $cell [lindex $pin 2 0] from $related has no $kind table"
            }
            set value [table_entry [lindex $groups 0] $::specify_slew $::specify_load \
                "$cell $kind from $related"]
            # A Verilog path delay cannot be negative, so an entry where Y
            # switches before the input reaches half its swing is written as 0.
            lappend delays [format %.3f [expr {max(0.0, $value)}]]
        }
        lappend lines "        ($related => [lindex $pin 2 0]) = ([join $delays {, }]);"
    }
    return $lines
}

proc module_text {source cell} {
    set group [liberty::find_cell [liberty::load $source] $cell $source]
    set power [power_pins $group]
    if {[llength $power] == 0} {
        error "verilog: $cell in $source has no pg_pin"
    }

    set ports {}
    set assigns {}
    set specify {}
    foreach pin [liberty::groups [lindex $group 3] pin] {
        set name [lindex $pin 2 0]
        set pin_attributes [attributes [lindex $pin 3]]
        if {![dict exists $pin_attributes direction]} {
            error "verilog: $cell pin $name has no direction"
        }
        set direction [dict get $pin_attributes direction]
        if {$direction ni {input output}} {
            error "verilog: $cell pin $name is $direction, and only inputs and outputs are written"
        }
        lappend ports "$direction $name"
        if {$direction eq "output"} {
            if {![dict exists $pin_attributes function]} {
                error "verilog: $cell output $name has no function"
            }
            lappend assigns "    assign $name = [verilog_function [dict get $pin_attributes function] "$cell $name"];"
            lappend specify {*}[specify_lines $cell $pin]
        }
    }

    set lines [list "// Written by char/verilog.tcl from $source" \
        "`timescale 1ns/10ps" \
        "`celldefine" \
        "module $cell ("]
    foreach port $ports {
        lappend lines "    $port[expr {$port eq [lindex $ports end] ? "" : ","}]"
    }
    lappend lines "`ifdef USE_POWER_PINS"
    if {[llength $ports]} {
        lappend lines "    ,"
    }
    foreach pin $power {
        lappend lines "    inout $pin[expr {$pin eq [lindex $power end] ? "" : ","}]"
    }
    lappend lines "`endif" ");"
    lappend lines {*}$assigns
    if {[llength $specify]} {
        lappend lines "    specify" {*}$specify "    endspecify"
    }
    lappend lines "endmodule" "`endcelldefine"
    return [join $lines \n]\n
}

# COMMAND LINE
# The procedures are also sourced by the tests, which give no arguments.
if {[file normalize [info script]] ne [file normalize $::argv0]} {
    return
}
if {[llength $argv] != 3} {
    puts stderr "usage: tclsh char/verilog.tcl LIBERTY CELL OUTPUT"
    exit 2
}
lassign $argv source cell output
if {[catch {module_text $source $cell} text]} {
    puts stderr $text
    exit 1
}
file mkdir [file dirname $output]
set channel [open $output.part w]
puts -nonewline $channel $text
close $channel
file rename -force $output.part $output
