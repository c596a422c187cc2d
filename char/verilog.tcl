source [file join [file dirname [file normalize [info script]]] liberty.tcl]

proc power_pins {group} {
    return [lmap pin [liberty::groups [lindex $group 3] pg_pin] {lindex $pin 2 0}]
}

proc module_text {source cell} {
    set group [liberty::find_cell [liberty::load $source] $cell $source]
    set power [power_pins $group]
    if {[llength $power] == 0} {
        error "verilog: $cell in $source has no pg_pin"
    }
    set lines [list "// Written by char/verilog.tcl from $source" \
        "`timescale 1ns/10ps" \
        "`celldefine" \
        "module $cell ("]
    lappend lines "`ifdef USE_POWER_PINS"
    foreach pin $power {
        lappend lines "    inout $pin[expr {$pin eq [lindex $power end] ? "" : ","}]"
    }
    lappend lines "`endif" \
        ");" \
        "endmodule" \
        "`endcelldefine"
    return [join $lines \n]\n
}

# COMMAND LINE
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
